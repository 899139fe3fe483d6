phase driver edges and the comparator delay
.include $ROOT/benches/cosim/adc_logic.spice

vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 2.5n 100p 100p 2.4n 5n)
rclk clks clk 50
vrst rst_n 0 pwl(0 0 3n 0 3.1n {vdd})
vcal cal 0 0
rt t1 t7 1k
vt t1 0 {vdd}
rtl t8 t14 1k
vtl t8 0 0
rt2 t2 t1 1
rt3 t3 t1 1
rt4 t4 t1 1
rt5 t5 t1 1
rt6 t6 t1 1
rt9 t9 t8 1
rt10 t10 t8 1
rt11 t11 t8 1
rt12 t12 t8 1
rt13 t13 t8 1

xlogic clk rst_n cal t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 
+ l_a_smp l_a_top l_az l_a_hold l_a_rst l_b_smp l_b_tie l_b_hold l_b_rst l_cmp l_cs l_c1 l_c2 l_ev l_eaz l_upd l_ovr l_ovp l_ovn
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid adc_logic_cosim

xdrv vdd 0 clk l_a_smp l_a_top l_az l_a_hold l_a_rst l_b_smp l_b_tie l_b_hold l_b_rst l_cs l_c1 l_c2 l_ev l_eaz l_upd l_ovr l_ovp l_ovn l_cmp
+ a_smp a_smpb sel selb a_top a_topb az azb a_hold a_holdb a_rst a_rstb b_smp b_smpb b_tie b_tieb b_hold b_holdb b_rst b_rstb
+ cs csb c1 c1b c2 c2b ev evb eaz eazb upd updb ovr ovrb ovp ovpb ovn ovnb cmpd trk trkb ck1 ck1b ck2 ck2b phase_drv

* switch loads
caz az 0 40f
cazb azb 0 40f
ccmp cmpd 0 150f
cah a_hold 0 80f

.tran 0.1n 250n
.meas tran t_az when v(az)={vdd/2} fall=1 from=100n
.meas tran t_cmp when v(cmpd)={vdd/2} rise=2 from=100n
.meas tran tcmp_ns param='(t_cmp-t_az)*1e9'
.meas tran trise_az_ps trig v(az) val={0.1*vdd} rise=1 from=100n targ v(az) val={0.9*vdd} rise=1 from=100n
.meas tran trise_cmp_ps trig v(cmpd) val={0.1*vdd} rise=1 from=100n targ v(cmpd) val={0.9*vdd} rise=1 from=100n
.option acct klu
.end
