.subckt sub_adc vdd vss vrefp vrefn sp sn rp rn sel selb trk trkb clk t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12
+ t13 t14 t1b t2b t3b t4b t5b t6b t7b t8b t9b t10b t11b t12b t13b t14b tap2 tap4 tap6 tap8 tap10
+ tap12 tap14 tap16 tap18 tap20 tap22 tap24 tap26 tap28 tap30

* reference string, odd taps to the comparators
xstring vrefp vrefn vss tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14
+ tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30
+ tap31 ref_string

* input selection
xmux vdd vss sp sn rp rn sel selb op on sub_mux

* comparator k at (2k - 15) VR/16
xcmp1 vdd vss op on tap3 tap29 clk t1 t1b comparator
xcmp2 vdd vss op on tap5 tap27 clk t2 t2b comparator
xcmp3 vdd vss op on tap7 tap25 clk t3 t3b comparator
xcmp4 vdd vss op on tap9 tap23 clk t4 t4b comparator
xcmp5 vdd vss op on tap11 tap21 clk t5 t5b comparator
xcmp6 vdd vss op on tap13 tap19 clk t6 t6b comparator
xcmp7 vdd vss op on tap15 tap17 clk t7 t7b comparator
xcmp8 vdd vss op on tap17 tap15 clk t8 t8b comparator
xcmp9 vdd vss op on tap19 tap13 clk t9 t9b comparator
xcmp10 vdd vss op on tap21 tap11 clk t10 t10b comparator
xcmp11 vdd vss op on tap23 tap9 clk t11 t11b comparator
xcmp12 vdd vss op on tap25 tap7 clk t12 t12b comparator
xcmp13 vdd vss op on tap27 tap5 clk t13 t13b comparator
xcmp14 vdd vss op on tap29 tap3 clk t14 t14b comparator

* wire load estimate
cop op vss 20f
con on vss 20f
cclk clk vss 20f
.ends sub_adc
