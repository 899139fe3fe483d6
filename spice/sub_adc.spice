.subckt sub_adc vdd vss vrefp vrefn sp sn rp rn sel selb trk trkb clk t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12
+ t13 t14 t1b t2b t3b t4b t5b t6b t7b t8b t9b t10b t11b t12b t13b t14b tap2 tap4 tap6 tap8 tap10
+ tap12 tap14 tap16 tap18 tap20 tap22 tap24 tap26 tap28 tap30

* reference string, odd taps to the comparators
xstring vrefp vrefn vss tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14
+ tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30
+ tap31 ref_string

* input selection
xmux vdd vss sp sn rp rn sel selb op on sub_mux

* comparator k at (2k - 15) VR/16, each behind its own track-and-hold
xth1 vdd vss op on tap3 tap29 trk trkb heldp1 heldn1 heldrefp1 heldrefn1 cmp_th
xcmp1 vdd vss heldp1 heldn1 heldrefp1 heldrefn1 clk t1 t1b comparator
xth2 vdd vss op on tap5 tap27 trk trkb heldp2 heldn2 heldrefp2 heldrefn2 cmp_th
xcmp2 vdd vss heldp2 heldn2 heldrefp2 heldrefn2 clk t2 t2b comparator
xth3 vdd vss op on tap7 tap25 trk trkb heldp3 heldn3 heldrefp3 heldrefn3 cmp_th
xcmp3 vdd vss heldp3 heldn3 heldrefp3 heldrefn3 clk t3 t3b comparator
xth4 vdd vss op on tap9 tap23 trk trkb heldp4 heldn4 heldrefp4 heldrefn4 cmp_th
xcmp4 vdd vss heldp4 heldn4 heldrefp4 heldrefn4 clk t4 t4b comparator
xth5 vdd vss op on tap11 tap21 trk trkb heldp5 heldn5 heldrefp5 heldrefn5 cmp_th
xcmp5 vdd vss heldp5 heldn5 heldrefp5 heldrefn5 clk t5 t5b comparator
xth6 vdd vss op on tap13 tap19 trk trkb heldp6 heldn6 heldrefp6 heldrefn6 cmp_th
xcmp6 vdd vss heldp6 heldn6 heldrefp6 heldrefn6 clk t6 t6b comparator
xth7 vdd vss op on tap15 tap17 trk trkb heldp7 heldn7 heldrefp7 heldrefn7 cmp_th
xcmp7 vdd vss heldp7 heldn7 heldrefp7 heldrefn7 clk t7 t7b comparator
xth8 vdd vss op on tap17 tap15 trk trkb heldp8 heldn8 heldrefp8 heldrefn8 cmp_th
xcmp8 vdd vss heldp8 heldn8 heldrefp8 heldrefn8 clk t8 t8b comparator
xth9 vdd vss op on tap19 tap13 trk trkb heldp9 heldn9 heldrefp9 heldrefn9 cmp_th
xcmp9 vdd vss heldp9 heldn9 heldrefp9 heldrefn9 clk t9 t9b comparator
xth10 vdd vss op on tap21 tap11 trk trkb heldp10 heldn10 heldrefp10 heldrefn10 cmp_th
xcmp10 vdd vss heldp10 heldn10 heldrefp10 heldrefn10 clk t10 t10b comparator
xth11 vdd vss op on tap23 tap9 trk trkb heldp11 heldn11 heldrefp11 heldrefn11 cmp_th
xcmp11 vdd vss heldp11 heldn11 heldrefp11 heldrefn11 clk t11 t11b comparator
xth12 vdd vss op on tap25 tap7 trk trkb heldp12 heldn12 heldrefp12 heldrefn12 cmp_th
xcmp12 vdd vss heldp12 heldn12 heldrefp12 heldrefn12 clk t12 t12b comparator
xth13 vdd vss op on tap27 tap5 trk trkb heldp13 heldn13 heldrefp13 heldrefn13 cmp_th
xcmp13 vdd vss heldp13 heldn13 heldrefp13 heldrefn13 clk t13 t13b comparator
xth14 vdd vss op on tap29 tap3 trk trkb heldp14 heldn14 heldrefp14 heldrefn14 cmp_th
xcmp14 vdd vss heldp14 heldn14 heldrefp14 heldrefn14 clk t14 t14b comparator

* wire load estimates
* op and on run past all 14 track-and-holds, each odd tap to two of them
cop op vss 40f
con on vss 40f
cclk clk vss 20f
ctap3 tap3 vss 5f
ctap5 tap5 vss 5f
ctap7 tap7 vss 5f
ctap9 tap9 vss 5f
ctap11 tap11 vss 5f
ctap13 tap13 vss 5f
ctap15 tap15 vss 5f
ctap17 tap17 vss 5f
ctap19 tap19 vss 5f
ctap21 tap21 vss 5f
ctap23 tap23 vss 5f
ctap25 tap25 vss 5f
ctap27 tap27 vss 5f
ctap29 tap29 vss 5f
cwire1 t1 vss 5f
cwireb1 t1b vss 5f
cwire2 t2 vss 5f
cwireb2 t2b vss 5f
cwire3 t3 vss 5f
cwireb3 t3b vss 5f
cwire4 t4 vss 5f
cwireb4 t4b vss 5f
cwire5 t5 vss 5f
cwireb5 t5b vss 5f
cwire6 t6 vss 5f
cwireb6 t6b vss 5f
cwire7 t7 vss 5f
cwireb7 t7b vss 5f
cwire8 t8 vss 5f
cwireb8 t8b vss 5f
cwire9 t9 vss 5f
cwireb9 t9b vss 5f
cwire10 t10 vss 5f
cwireb10 t10b vss 5f
cwire11 t11 vss 5f
cwireb11 t11b vss 5f
cwire12 t12 vss 5f
cwireb12 t12b vss 5f
cwire13 t13 vss 5f
cwireb13 t13b vss 5f
cwire14 t14 vss 5f
cwireb14 t14b vss 5f
.ends sub_adc
