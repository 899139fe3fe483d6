* cyclic ADC macro, analog part; adc_logic drives the l_ phases and reads t1..t14
* decks include sha.spice, gain_core.spice and sub_adc.spice ahead of this file

.subckt cyclic_adc vdd vss vinp vinn vrefp vrefn vcm clk trim3 trim2 trim1 trim0
+ l_a_smp l_a_top l_az l_a_hold l_a_rst l_b_smp l_b_tie l_b_hold l_b_rst l_cmp
+ l_cs l_c1 l_c2 l_ev l_eaz l_upd l_ovr l_ovp l_ovn t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 

xbias vdd vss vrefp vrefn ib_ota ib_res ib_err vcmo bias

xdrv vdd vss clk l_a_smp l_a_top l_az l_a_hold l_a_rst l_b_smp l_b_tie l_b_hold l_b_rst
+ l_cs l_c1 l_c2 l_ev l_eaz l_upd l_ovr l_ovp l_ovn l_cmp
+ a_smp a_smpb sel selb a_top a_topb az azb a_hold a_holdb a_rst a_rstb
+ b_smp b_smpb b_tie b_tieb b_hold b_holdb b_rst b_rstb
+ cs csb c1 c1b c2 c2b ev evb eaz eazb upd updb ovr ovrb ovp ovpb ovn ovnb cmpd trk trkb ck1 ck1b ck2 ck2b phase_drv

xsha vdd vss vinp vinn rop ron vop von dacp dacn vcm vcmo ib_ota sap san
+ a_smp a_smpb a_top a_topb az azb a_hold a_holdb a_rst a_rstb
+ b_smp b_smpb b_tie b_tieb b_hold b_holdb b_rst b_rstb ck1 ck1b ck2 ck2b sha

xdac vdd vss t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 
+ ovr ovrb ovp ovnb tap2 tap4 tap6 tap8 tap10 tap12 tap14 tap16 tap18 tap20 tap22 tap24 tap26 tap28 tap30  dacp dacn sha_dac

xsub vdd vss vrefp vrefn sap san rop ron sel selb trk trkb cmpd t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 
+ t1b t2b t3b t4b t5b t6b t7b t8b t9b t10b t11b t12b t13b t14b 
+ tap2 tap4 tap6 tap8 tap10 tap12 tap14 tap16 tap18 tap20 tap22 tap24 tap26 tap28 tap30  sub_adc

xcore vdd vss vop von rop ron vctrl trim3 trim2 trim1 trim0 ib_res ib_err vcm vrefp vrefn
+ dacp dacn sap san cs csb c1 c1b c2 c2b ev evb eaz eazb upd updb b_tie b_tieb gain_core

* reference decoupling, 20 pF each
xdcp vrefp vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=11 m=11
xdcn vrefn vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=11 m=11
xdcm vcm vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=11 m=11
.ends
