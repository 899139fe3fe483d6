* the sub-ADC as the servo's runs see it: the real string and input switches,
* the comparators' input capacitance in place of the comparators, and the
* thermometer code of a zero input. The servo's pairs mask the code, and the
* warm-up frames convert zero; only the load on the residue amplifier and on
* bank A's sampling nodes matters, and it is the comparators' measured input.

.subckt sub_adc vdd vss vrefp vrefn sp sn rp rn sel selb trk trkb clk t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 
+ t1b t2b t3b t4b t5b t6b t7b t8b t9b t10b t11b t12b t13b t14b 
+ tap2 tap4 tap6 tap8 tap10 tap12 tap14 tap16 tap18 tap20 tap22 tap24 tap26 tap28 tap30 

xstring vrefp vrefn vss tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14
+ tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30
+ tap31 ref_string
xmux vdd vss sp sn rp rn sel selb op on sub_mux

* 14 comparator inputs a side
cinp op vss {cmp_cin}
cinn on vss {cmp_cin}
cclk clk vss {cmp_cclk}

* zero input: t1 to t7 high
rt1 t1 vdd 1
rtb1 t1b vss 1
rt2 t2 vdd 1
rtb2 t2b vss 1
rt3 t3 vdd 1
rtb3 t3b vss 1
rt4 t4 vdd 1
rtb4 t4b vss 1
rt5 t5 vdd 1
rtb5 t5b vss 1
rt6 t6 vdd 1
rtb6 t6b vss 1
rt7 t7 vdd 1
rtb7 t7b vss 1
rt8 t8 vss 1
rtb8 t8b vdd 1
rt9 t9 vss 1
rtb9 t9b vdd 1
rt10 t10 vss 1
rtb10 t10b vdd 1
rt11 t11 vss 1
rtb11 t11b vdd 1
rt12 t12 vss 1
rtb12 t12b vdd 1
rt13 t13 vss 1
rtb13 t13b vdd 1
rt14 t14 vss 1
rtb14 t14b vdd 1
.ends
