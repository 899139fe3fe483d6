start-up of the bias and every common-mode loop from a supply ramp

vsup vdds 0 pwl(0 0 200n {vdd})
rsup vdds vdd 0.2
vrp vrefp 0 1.3
vrn vrefn 0 0.5
vcms vcm 0 0.9
vclk clks 0 pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)
rclk clks clk 50
* OTA held in auto-zero, so its outputs sit at their common mode
vaz l_az 0 pwl(0 0 200n {vdd})
vlow low 0 0

xbias vdd 0 vrefp vrefn ib_ota_out ib_res_out ib_err_out vcmo bias
* bias currents read at each block
vmota ib_ota_out ib_ota 0
vmres ib_res_out ib_res 0
vmerr ib_err_out ib_err 0
xdrv vdd 0 clk low low l_az low low low low low low low low low low low low low low low low
+ a_smp a_smpb sel selb a_top a_topb az azb a_hold a_holdb a_rst a_rstb b_smp b_smpb b_tie b_tieb b_hold b_holdb
+ b_rst b_rstb cs csb c1 c1b c2 c2b ev evb eaz eazb upd updb ovr ovrb ovp ovpb ovn ovnb cmpd trk trkb ck1 ck1b ck2 ck2b phase_drv
xota vdd 0 vip vin vop von vcmo ib_ota az azb ck1 ck1b ck2 ck2b sha_ota
cip vip 0 1.6p
cin vin 0 1.6p
xres vdd 0 vop von rop ron vctrl low low low low ib_res vcm resamp
vvc vctrl 0 1.1
crp rop 0 1.2p
crn ron 0 1.2p
xerr vdd 0 eip ein evc ib_err low vdd low vdd erramp
ceip eip 0 0.4p
cein ein 0 0.4p

.option klu
.control
* one thread a run: ngspice's OpenMP default is two threads, the second spinning while idle
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.2n 2.4u
wrdata startup.txt v(vdd) v(vcmo) v(vop) v(von) v(rop) v(ron) i(vsup) i(vmota) i(vmres) i(vmerr)
.endc
.end
