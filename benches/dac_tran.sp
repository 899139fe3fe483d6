dac_tran: settled levels of the sub-range DAC, bubbled codes and the forced calibration code
vdd vdd 0 {vdd}

* reference and common-mode pins, decoupled as in the macro
vvrefp vrefp_s 0 1.3
rvrefp vrefp_s vrefp 5
xdvrefp vrefp 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=11 m=11
vvrefn vrefn_s 0 0.5
rvrefn vrefn_s vrefn 5
xdvrefn vrefn 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=11 m=11
vvcm vcm_s 0 0.9
rvcm vcm_s vcm 5
xdvcm vcm 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=11 m=11
xstring vrefp vrefn 0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 ref_string

* comparator outputs: a clean code -7 to +7 every 60 ns from 100 ns, then bubbled codes, then d = -4 under the override
vt1 t1_s 0 pwl(0.00n 0 99.95n 0 100.05n {vdd} 939.95n {vdd} 940.05n 0 999.95n 0 1000.05n {vdd} 1479.95n {vdd} 1480.05n 0 1539.95n 0 1540.05n {vdd})
rt1 t1_s t1 1k
vt2 t2_s 0 pwl(0.00n 0 99.95n 0 100.05n {vdd} 819.95n {vdd} 820.05n 0 879.95n 0 880.05n {vdd} 939.95n {vdd} 940.05n 0 999.95n 0 1000.05n {vdd})
rt2 t2_s t2 1k
vt3 t3_s 0 pwl(0.00n 0 99.95n 0 100.05n {vdd} 699.95n {vdd} 700.05n 0 759.95n 0 760.05n {vdd} 819.95n {vdd} 820.05n 0 879.95n 0 880.05n {vdd} 939.95n {vdd} 940.05n 0 999.95n 0 1000.05n {vdd})
rt3 t3_s t3 1k
vt4 t4_s 0 pwl(0.00n 0 99.95n 0 100.05n {vdd} 579.95n {vdd} 580.05n 0 639.95n 0 640.05n {vdd} 699.95n {vdd} 700.05n 0 759.95n 0 760.05n {vdd} 819.95n {vdd} 820.05n 0 879.95n 0 880.05n {vdd} 939.95n {vdd} 940.05n 0 999.95n 0 1000.05n {vdd} 1059.95n {vdd} 1060.05n 0 1119.95n 0 1120.05n {vdd} 1579.95n {vdd} 1580.05n 0)
rt4 t4_s t4 1k
vt5 t5_s 0 pwl(0.00n 0 99.95n 0 100.05n {vdd} 459.95n {vdd} 460.05n 0 519.95n 0 520.05n {vdd} 579.95n {vdd} 580.05n 0 639.95n 0 640.05n {vdd} 699.95n {vdd} 700.05n 0 759.95n 0 760.05n {vdd} 819.95n {vdd} 820.05n 0 879.95n 0 880.05n {vdd} 939.95n {vdd} 940.05n 0 999.95n 0 1000.05n {vdd} 1179.95n {vdd} 1180.05n 0 1239.95n 0 1240.05n {vdd} 1579.95n {vdd} 1580.05n 0)
rt5 t5_s t5 1k
vt6 t6_s 0 pwl(0.00n 0 99.95n 0 100.05n {vdd} 339.95n {vdd} 340.05n 0 399.95n 0 400.05n {vdd} 459.95n {vdd} 460.05n 0 519.95n 0 520.05n {vdd} 579.95n {vdd} 580.05n 0 639.95n 0 640.05n {vdd} 699.95n {vdd} 700.05n 0 759.95n 0 760.05n {vdd} 819.95n {vdd} 820.05n 0 879.95n 0 880.05n {vdd} 939.95n {vdd} 940.05n 0 1119.95n 0 1120.05n {vdd} 1579.95n {vdd} 1580.05n 0)
rt6 t6_s t6 1k
vt7 t7_s 0 pwl(0.00n 0 99.95n 0 100.05n {vdd} 219.95n {vdd} 220.05n 0 279.95n 0 280.05n {vdd} 339.95n {vdd} 340.05n 0 399.95n 0 400.05n {vdd} 459.95n {vdd} 460.05n 0 519.95n 0 520.05n {vdd} 579.95n {vdd} 580.05n 0 639.95n 0 640.05n {vdd} 699.95n {vdd} 700.05n 0 759.95n 0 760.05n {vdd} 819.95n {vdd} 820.05n 0 879.95n 0 880.05n {vdd} 939.95n {vdd} 940.05n 0 999.95n 0 1000.05n {vdd} 1059.95n {vdd} 1060.05n 0 1239.95n 0 1240.05n {vdd} 1579.95n {vdd} 1580.05n 0)
rt7 t7_s t7 1k
vt8 t8_s 0 pwl(0.00n 0 159.95n 0 160.05n {vdd} 219.95n {vdd} 220.05n 0 279.95n 0 280.05n {vdd} 339.95n {vdd} 340.05n 0 399.95n 0 400.05n {vdd} 459.95n {vdd} 460.05n 0 519.95n 0 520.05n {vdd} 579.95n {vdd} 580.05n 0 639.95n 0 640.05n {vdd} 699.95n {vdd} 700.05n 0 759.95n 0 760.05n {vdd} 819.95n {vdd} 820.05n 0 879.95n 0 880.05n {vdd} 939.95n {vdd} 940.05n 0 1119.95n 0 1120.05n {vdd} 1239.95n {vdd} 1240.05n 0 1299.95n 0 1300.05n {vdd} 1479.95n {vdd} 1480.05n 0)
rt8 t8_s t8 1k
vt9 t9_s 0 pwl(0.00n 0 279.95n 0 280.05n {vdd} 339.95n {vdd} 340.05n 0 399.95n 0 400.05n {vdd} 459.95n {vdd} 460.05n 0 519.95n 0 520.05n {vdd} 579.95n {vdd} 580.05n 0 639.95n 0 640.05n {vdd} 699.95n {vdd} 700.05n 0 759.95n 0 760.05n {vdd} 819.95n {vdd} 820.05n 0 879.95n 0 880.05n {vdd} 939.95n {vdd} 940.05n 0 1239.95n 0 1240.05n {vdd} 1299.95n {vdd} 1300.05n 0 1359.95n 0 1360.05n {vdd} 1479.95n {vdd} 1480.05n 0)
rt9 t9_s t9 1k
vt10 t10_s 0 pwl(0.00n 0 399.95n 0 400.05n {vdd} 459.95n {vdd} 460.05n 0 519.95n 0 520.05n {vdd} 579.95n {vdd} 580.05n 0 639.95n 0 640.05n {vdd} 699.95n {vdd} 700.05n 0 759.95n 0 760.05n {vdd} 819.95n {vdd} 820.05n 0 879.95n 0 880.05n {vdd} 939.95n {vdd} 940.05n 0 1299.95n 0 1300.05n {vdd} 1479.95n {vdd} 1480.05n 0)
rt10 t10_s t10 1k
vt11 t11_s 0 pwl(0.00n 0 519.95n 0 520.05n {vdd} 579.95n {vdd} 580.05n 0 639.95n 0 640.05n {vdd} 699.95n {vdd} 700.05n 0 759.95n 0 760.05n {vdd} 819.95n {vdd} 820.05n 0 879.95n 0 880.05n {vdd} 939.95n {vdd} 940.05n 0 1359.95n 0 1360.05n {vdd} 1479.95n {vdd} 1480.05n 0)
rt11 t11_s t11 1k
vt12 t12_s 0 pwl(0.00n 0 639.95n 0 640.05n {vdd} 699.95n {vdd} 700.05n 0 759.95n 0 760.05n {vdd} 819.95n {vdd} 820.05n 0 879.95n 0 880.05n {vdd} 939.95n {vdd} 940.05n 0 1419.95n 0 1420.05n {vdd} 1479.95n {vdd} 1480.05n 0 1539.95n 0 1540.05n {vdd} 1579.95n {vdd} 1580.05n 0)
rt12 t12_s t12 1k
vt13 t13_s 0 pwl(0.00n 0 759.95n 0 760.05n {vdd} 819.95n {vdd} 820.05n 0 879.95n 0 880.05n {vdd} 939.95n {vdd} 940.05n 0 1359.95n 0 1360.05n {vdd} 1419.95n {vdd} 1420.05n 0)
rt13 t13_s t13 1k
vt14 t14_s 0 pwl(0.00n 0 879.95n 0 880.05n {vdd} 939.95n {vdd} 940.05n 0 1419.95n 0 1420.05n {vdd} 1479.95n {vdd} 1480.05n 0)
rt14 t14_s t14 1k

* the logic's override ports, through the phase driver as in the macro
vl_ovr l_ovr_s 0 pwl(0.00n 0 1599.95n 0 1600.05n {vdd} 1769.95n {vdd} 1770.05n 0)
rl_ovr l_ovr_s l_ovr 100
vl_ovp l_ovp_s 0 pwl(0.00n 0 1599.95n 0 1600.05n {vdd} 1659.95n {vdd} 1660.05n 0)
rl_ovp l_ovp_s l_ovp 100
vl_ovn l_ovn_s 0 pwl(0.00n 0 1719.95n 0 1720.05n {vdd} 1769.95n {vdd} 1770.05n 0)
rl_ovn l_ovn_s l_ovn 100
vlow low 0 0
xdrv vdd 0 low low low low low low low low low low low low low low low low l_ovr l_ovp l_ovn low
+ a_smp a_smpb sel selb a_top a_topb az azb a_hold a_holdb a_rst a_rstb
+ b_smp b_smpb b_tie b_tieb b_hold b_holdb b_rst b_rstb
+ cs csb c1 c1b c2 c2b ev evb eaz eazb upd updb ovr ovrb ovp ovpb ovn ovnb cmpd trk trkb ck1 ck1b ck2 ck2b phase_drv

xdac vdd 0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 ovr ovrb ovp ovnb tap2 tap4 tap6 tap8 tap10 tap12 tap14 tap16 tap18 tap20 tap22 tap24 tap26 tap28 tap30 dacp dacn sha_dac

* Bank B flips 3.5 ns after each decision, as at R(9) after D1, and is reset between events.
* Its summing nodes stand on vcm, so Cd draws its whole charge at once; the OTA would take part of it later.
vhold hold_s 0 pwl(0.00n 0 103.45n 0 103.55n {vdd} 129.95n {vdd} 130.05n 0 163.45n 0 163.55n {vdd} 189.95n {vdd} 190.05n 0 223.45n 0 223.55n {vdd} 249.95n {vdd} 250.05n 0 283.45n 0 283.55n {vdd} 309.95n {vdd} 310.05n 0 343.45n 0 343.55n {vdd} 369.95n {vdd} 370.05n 0 403.45n 0 403.55n {vdd} 429.95n {vdd} 430.05n 0 463.45n 0 463.55n {vdd} 489.95n {vdd} 490.05n 0 523.45n 0 523.55n {vdd} 549.95n {vdd} 550.05n 0 583.45n 0 583.55n {vdd} 609.95n {vdd} 610.05n 0 643.45n 0 643.55n {vdd} 669.95n {vdd} 670.05n 0 703.45n 0 703.55n {vdd} 729.95n {vdd} 730.05n 0 763.45n 0 763.55n {vdd} 789.95n {vdd} 790.05n 0 823.45n 0 823.55n {vdd} 849.95n {vdd} 850.05n 0 883.45n 0 883.55n {vdd} 909.95n {vdd} 910.05n 0 943.45n 0 943.55n {vdd} 969.95n {vdd} 970.05n 0 1003.45n 0 1003.55n {vdd} 1029.95n {vdd} 1030.05n 0 1063.45n 0 1063.55n {vdd} 1089.95n {vdd} 1090.05n 0 1123.45n 0 1123.55n {vdd} 1149.95n {vdd} 1150.05n 0 1183.45n 0 1183.55n {vdd} 1209.95n {vdd} 1210.05n 0 1243.45n 0 1243.55n {vdd} 1269.95n {vdd} 1270.05n 0 1303.45n 0 1303.55n {vdd} 1329.95n {vdd} 1330.05n 0 1363.45n 0 1363.55n {vdd} 1389.95n {vdd} 1390.05n 0 1423.45n 0 1423.55n {vdd} 1449.95n {vdd} 1450.05n 0 1483.45n 0 1483.55n {vdd} 1509.95n {vdd} 1510.05n 0 1543.45n 0 1543.55n {vdd} 1569.95n {vdd} 1570.05n 0 1603.45n 0 1603.55n {vdd} 1629.95n {vdd} 1630.05n 0 1663.45n 0 1663.55n {vdd} 1689.95n {vdd} 1690.05n 0 1723.45n 0 1723.55n {vdd} 1749.95n {vdd} 1750.05n 0)
rhold hold_s hold 100
vholdb holdb_s 0 pwl(0.00n {vdd} 103.45n {vdd} 103.55n 0 129.95n 0 130.05n {vdd} 163.45n {vdd} 163.55n 0 189.95n 0 190.05n {vdd} 223.45n {vdd} 223.55n 0 249.95n 0 250.05n {vdd} 283.45n {vdd} 283.55n 0 309.95n 0 310.05n {vdd} 343.45n {vdd} 343.55n 0 369.95n 0 370.05n {vdd} 403.45n {vdd} 403.55n 0 429.95n 0 430.05n {vdd} 463.45n {vdd} 463.55n 0 489.95n 0 490.05n {vdd} 523.45n {vdd} 523.55n 0 549.95n 0 550.05n {vdd} 583.45n {vdd} 583.55n 0 609.95n 0 610.05n {vdd} 643.45n {vdd} 643.55n 0 669.95n 0 670.05n {vdd} 703.45n {vdd} 703.55n 0 729.95n 0 730.05n {vdd} 763.45n {vdd} 763.55n 0 789.95n 0 790.05n {vdd} 823.45n {vdd} 823.55n 0 849.95n 0 850.05n {vdd} 883.45n {vdd} 883.55n 0 909.95n 0 910.05n {vdd} 943.45n {vdd} 943.55n 0 969.95n 0 970.05n {vdd} 1003.45n {vdd} 1003.55n 0 1029.95n 0 1030.05n {vdd} 1063.45n {vdd} 1063.55n 0 1089.95n 0 1090.05n {vdd} 1123.45n {vdd} 1123.55n 0 1149.95n 0 1150.05n {vdd} 1183.45n {vdd} 1183.55n 0 1209.95n 0 1210.05n {vdd} 1243.45n {vdd} 1243.55n 0 1269.95n 0 1270.05n {vdd} 1303.45n {vdd} 1303.55n 0 1329.95n 0 1330.05n {vdd} 1363.45n {vdd} 1363.55n 0 1389.95n 0 1390.05n {vdd} 1423.45n {vdd} 1423.55n 0 1449.95n 0 1450.05n {vdd} 1483.45n {vdd} 1483.55n 0 1509.95n 0 1510.05n {vdd} 1543.45n {vdd} 1543.55n 0 1569.95n 0 1570.05n {vdd} 1603.45n {vdd} 1603.55n 0 1629.95n 0 1630.05n {vdd} 1663.45n {vdd} 1663.55n 0 1689.95n 0 1690.05n {vdd} 1723.45n {vdd} 1723.55n 0 1749.95n 0 1750.05n {vdd})
rholdb holdb_s holdb 100
vreset reset_s 0 pwl(0.00n {vdd} 102.95n {vdd} 103.05n 0 130.45n 0 130.55n {vdd} 162.95n {vdd} 163.05n 0 190.45n 0 190.55n {vdd} 222.95n {vdd} 223.05n 0 250.45n 0 250.55n {vdd} 282.95n {vdd} 283.05n 0 310.45n 0 310.55n {vdd} 342.95n {vdd} 343.05n 0 370.45n 0 370.55n {vdd} 402.95n {vdd} 403.05n 0 430.45n 0 430.55n {vdd} 462.95n {vdd} 463.05n 0 490.45n 0 490.55n {vdd} 522.95n {vdd} 523.05n 0 550.45n 0 550.55n {vdd} 582.95n {vdd} 583.05n 0 610.45n 0 610.55n {vdd} 642.95n {vdd} 643.05n 0 670.45n 0 670.55n {vdd} 702.95n {vdd} 703.05n 0 730.45n 0 730.55n {vdd} 762.95n {vdd} 763.05n 0 790.45n 0 790.55n {vdd} 822.95n {vdd} 823.05n 0 850.45n 0 850.55n {vdd} 882.95n {vdd} 883.05n 0 910.45n 0 910.55n {vdd} 942.95n {vdd} 943.05n 0 970.45n 0 970.55n {vdd} 1002.95n {vdd} 1003.05n 0 1030.45n 0 1030.55n {vdd} 1062.95n {vdd} 1063.05n 0 1090.45n 0 1090.55n {vdd} 1122.95n {vdd} 1123.05n 0 1150.45n 0 1150.55n {vdd} 1182.95n {vdd} 1183.05n 0 1210.45n 0 1210.55n {vdd} 1242.95n {vdd} 1243.05n 0 1270.45n 0 1270.55n {vdd} 1302.95n {vdd} 1303.05n 0 1330.45n 0 1330.55n {vdd} 1362.95n {vdd} 1363.05n 0 1390.45n 0 1390.55n {vdd} 1422.95n {vdd} 1423.05n 0 1450.45n 0 1450.55n {vdd} 1482.95n {vdd} 1483.05n 0 1510.45n 0 1510.55n {vdd} 1542.95n {vdd} 1543.05n 0 1570.45n 0 1570.55n {vdd} 1602.95n {vdd} 1603.05n 0 1630.45n 0 1630.55n {vdd} 1662.95n {vdd} 1663.05n 0 1690.45n 0 1690.55n {vdd} 1722.95n {vdd} 1723.05n 0 1750.45n 0 1750.55n {vdd})
rreset reset_s reset 100
vresetb resetb_s 0 pwl(0.00n 0 102.95n 0 103.05n {vdd} 130.45n {vdd} 130.55n 0 162.95n 0 163.05n {vdd} 190.45n {vdd} 190.55n 0 222.95n 0 223.05n {vdd} 250.45n {vdd} 250.55n 0 282.95n 0 283.05n {vdd} 310.45n {vdd} 310.55n 0 342.95n 0 343.05n {vdd} 370.45n {vdd} 370.55n 0 402.95n 0 403.05n {vdd} 430.45n {vdd} 430.55n 0 462.95n 0 463.05n {vdd} 490.45n {vdd} 490.55n 0 522.95n 0 523.05n {vdd} 550.45n {vdd} 550.55n 0 582.95n 0 583.05n {vdd} 610.45n {vdd} 610.55n 0 642.95n 0 643.05n {vdd} 670.45n {vdd} 670.55n 0 702.95n 0 703.05n {vdd} 730.45n {vdd} 730.55n 0 762.95n 0 763.05n {vdd} 790.45n {vdd} 790.55n 0 822.95n 0 823.05n {vdd} 850.45n {vdd} 850.55n 0 882.95n 0 883.05n {vdd} 910.45n {vdd} 910.55n 0 942.95n 0 943.05n {vdd} 970.45n {vdd} 970.55n 0 1002.95n 0 1003.05n {vdd} 1030.45n {vdd} 1030.55n 0 1062.95n 0 1063.05n {vdd} 1090.45n {vdd} 1090.55n 0 1122.95n 0 1123.05n {vdd} 1150.45n {vdd} 1150.55n 0 1182.95n 0 1183.05n {vdd} 1210.45n {vdd} 1210.55n 0 1242.95n 0 1243.05n {vdd} 1270.45n {vdd} 1270.55n 0 1302.95n 0 1303.05n {vdd} 1330.45n {vdd} 1330.55n 0 1362.95n 0 1363.05n {vdd} 1390.45n {vdd} 1390.55n 0 1422.95n 0 1423.05n {vdd} 1450.45n {vdd} 1450.55n 0 1482.95n 0 1483.05n {vdd} 1510.45n {vdd} 1510.55n 0 1542.95n 0 1543.05n {vdd} 1570.45n {vdd} 1570.55n 0 1602.95n 0 1603.05n {vdd} 1630.45n {vdd} 1630.55n 0 1662.95n 0 1663.05n {vdd} 1690.45n {vdd} 1690.55n 0 1722.95n 0 1723.05n {vdd} 1750.45n {vdd} 1750.55n 0)
rresetb resetb_s resetb 100
vsmp smp 0 0
vsmpb smpb 0 {vdd}
xbankb vdd 0 vcm vcm bbp bbn vcm vcm vcm vcm dacp dacn vcm smp smpb hold holdb reset resetb hold holdb reset resetb sha_bank
* bank A rests in reset with its hold switch open
xbanka vdd 0 vcm vcm bap ban vcm vcm vcm vcm dacp dacn vcm smp smpb low vdd vdd low low vdd vdd low sha_bank

.control
save v(vdd) v(dacp) v(dacn) v(tap2) v(tap4) v(tap6) v(tap8) v(tap10) v(tap12) v(tap14) v(tap16) v(tap18) v(tap20) v(tap22) v(tap24) v(tap26) v(tap28) v(tap30) v(xbankb.dbotp) v(xbankb.dbotn) v(xdac.sel0) v(xdac.selb0) v(xdac.sel1) v(xdac.selb1) v(xdac.sel2) v(xdac.selb2) v(xdac.sel3) v(xdac.selb3) v(xdac.sel4) v(xdac.selb4) v(xdac.sel5) v(xdac.selb5) v(xdac.sel6) v(xdac.selb6) v(xdac.sel7) v(xdac.selb7) v(xdac.sel8) v(xdac.selb8) v(xdac.sel9) v(xdac.selb9) v(xdac.sel10) v(xdac.selb10) v(xdac.sel11) v(xdac.selb11) v(xdac.sel12) v(xdac.selb12) v(xdac.sel13) v(xdac.selb13) v(xdac.sel14) v(xdac.selb14) i(vt1) i(vt7) i(vt8) i(vt9)
tran 0.1n 1780n 0 1n

* a tap is on when its nfet's gate is high or its pfet's gate is low
let half = v(vdd) / 2
let taps_p = (v(xdac.sel0) gt half) + (v(xdac.sel1) gt half) + (v(xdac.sel2) gt half) + (v(xdac.sel3) gt half) + (v(xdac.sel4) gt half) + (((v(xdac.sel5) gt half) + (v(xdac.selb5) lt half)) gt 0) + (((v(xdac.sel6) gt half) + (v(xdac.selb6) lt half)) gt 0) + (((v(xdac.sel7) gt half) + (v(xdac.selb7) lt half)) gt 0) + (((v(xdac.sel8) gt half) + (v(xdac.selb8) lt half)) gt 0) + (((v(xdac.sel9) gt half) + (v(xdac.selb9) lt half)) gt 0) + (v(xdac.selb10) lt half) + (v(xdac.selb11) lt half) + (v(xdac.selb12) lt half) + (v(xdac.selb13) lt half) + (v(xdac.selb14) lt half)
let taps_n = (v(xdac.selb0) lt half) + (v(xdac.selb1) lt half) + (v(xdac.selb2) lt half) + (v(xdac.selb3) lt half) + (v(xdac.selb4) lt half) + (((v(xdac.sel5) gt half) + (v(xdac.selb5) lt half)) gt 0) + (((v(xdac.sel6) gt half) + (v(xdac.selb6) lt half)) gt 0) + (((v(xdac.sel7) gt half) + (v(xdac.selb7) lt half)) gt 0) + (((v(xdac.sel8) gt half) + (v(xdac.selb8) lt half)) gt 0) + (((v(xdac.sel9) gt half) + (v(xdac.selb9) lt half)) gt 0) + (v(xdac.sel10) gt half) + (v(xdac.sel11) gt half) + (v(xdac.sel12) gt half) + (v(xdac.sel13) gt half) + (v(xdac.sel14) gt half)

let lsb = 1.5625m
let level_err_lsb = 0
let bubble_err_lsb = 0
let bubble_taps = 0
let taps_min = 15
let level_side_err_mv = 0
let settle_ns = 0
let switch_drop_lsb = 0
let tap_droop_lsb = 0
let bank_drop_lsb = 0
* event 0: code 00000001111111, d = 0, taps 16 and 16
meas tran tap_p find v(tap16) at=99.0n
meas tran tap_n find v(tap16) at=99.0n
meas tran level_p find v(xbankb.dbotp) at=110.0n
meas tran level_n find v(xbankb.dbotn) at=110.0n
meas tran on_p find taps_p at=110.0n
meas tran on_n find taps_n at=110.0n
meas tran dac_p find v(dacp) at=110.0n
meas tran dac_n find v(dacn) at=110.0n
meas tran now_p find v(tap16) at=110.0n
meas tran now_n find v(tap16) at=110.0n
let tap_droop_lsb = max(tap_droop_lsb, abs((now_p - now_n) - (tap_p - tap_n)) / lsb)
let switch_drop_lsb = max(switch_drop_lsb, abs((dac_p - dac_n) - (now_p - now_n)) / lsb)
let bank_drop_lsb = max(bank_drop_lsb, abs((level_p - level_n) - (dac_p - dac_n)) / lsb)
let held_error = abs((level_p - level_n) - (tap_p - tap_n)) / lsb
let level_err_lsb = max(level_err_lsb, held_error)
let level_side_err_mv = max(level_side_err_mv, 1000 * max(abs(level_p - tap_p), abs(level_n - tap_n)))
let bubble_taps = max(bubble_taps, max(on_p, on_n))
let taps_min = min(taps_min, min(on_p, on_n))
* event 1: code 00000011111111, d = 1, taps 18 and 14
meas tran tap_p find v(tap18) at=159.0n
meas tran tap_n find v(tap14) at=159.0n
meas tran level_p find v(xbankb.dbotp) at=170.0n
meas tran level_n find v(xbankb.dbotn) at=170.0n
meas tran on_p find taps_p at=170.0n
meas tran on_n find taps_n at=170.0n
meas tran dac_p find v(dacp) at=170.0n
meas tran dac_n find v(dacn) at=170.0n
meas tran now_p find v(tap18) at=170.0n
meas tran now_n find v(tap14) at=170.0n
let tap_droop_lsb = max(tap_droop_lsb, abs((now_p - now_n) - (tap_p - tap_n)) / lsb)
let switch_drop_lsb = max(switch_drop_lsb, abs((dac_p - dac_n) - (now_p - now_n)) / lsb)
let bank_drop_lsb = max(bank_drop_lsb, abs((level_p - level_n) - (dac_p - dac_n)) / lsb)
let held_error = abs((level_p - level_n) - (tap_p - tap_n)) / lsb
let level_err_lsb = max(level_err_lsb, held_error)
let error_lsb = abs((v(xbankb.dbotp) - v(xbankb.dbotn)) - (tap_p - tap_n)) / lsb
meas tran settled when error_lsb=0.1 cross=last from=163.5n to=189.5n
let settle_ns = max(settle_ns, (settled - 160.0n) * 1e9)
let level_side_err_mv = max(level_side_err_mv, 1000 * max(abs(level_p - tap_p), abs(level_n - tap_n)))
let bubble_taps = max(bubble_taps, max(on_p, on_n))
let taps_min = min(taps_min, min(on_p, on_n))
* event 2: code 00000000111111, d = -1, taps 14 and 18
meas tran tap_p find v(tap14) at=219.0n
meas tran tap_n find v(tap18) at=219.0n
meas tran level_p find v(xbankb.dbotp) at=230.0n
meas tran level_n find v(xbankb.dbotn) at=230.0n
meas tran on_p find taps_p at=230.0n
meas tran on_n find taps_n at=230.0n
meas tran dac_p find v(dacp) at=230.0n
meas tran dac_n find v(dacn) at=230.0n
meas tran now_p find v(tap14) at=230.0n
meas tran now_n find v(tap18) at=230.0n
let tap_droop_lsb = max(tap_droop_lsb, abs((now_p - now_n) - (tap_p - tap_n)) / lsb)
let switch_drop_lsb = max(switch_drop_lsb, abs((dac_p - dac_n) - (now_p - now_n)) / lsb)
let bank_drop_lsb = max(bank_drop_lsb, abs((level_p - level_n) - (dac_p - dac_n)) / lsb)
let held_error = abs((level_p - level_n) - (tap_p - tap_n)) / lsb
let level_err_lsb = max(level_err_lsb, held_error)
let error_lsb = abs((v(xbankb.dbotp) - v(xbankb.dbotn)) - (tap_p - tap_n)) / lsb
meas tran settled when error_lsb=0.1 cross=last from=223.5n to=249.5n
let settle_ns = max(settle_ns, (settled - 220.0n) * 1e9)
let level_side_err_mv = max(level_side_err_mv, 1000 * max(abs(level_p - tap_p), abs(level_n - tap_n)))
let bubble_taps = max(bubble_taps, max(on_p, on_n))
let taps_min = min(taps_min, min(on_p, on_n))
* event 3: code 00000111111111, d = 2, taps 20 and 12
meas tran tap_p find v(tap20) at=279.0n
meas tran tap_n find v(tap12) at=279.0n
meas tran level_p find v(xbankb.dbotp) at=290.0n
meas tran level_n find v(xbankb.dbotn) at=290.0n
meas tran on_p find taps_p at=290.0n
meas tran on_n find taps_n at=290.0n
meas tran dac_p find v(dacp) at=290.0n
meas tran dac_n find v(dacn) at=290.0n
meas tran now_p find v(tap20) at=290.0n
meas tran now_n find v(tap12) at=290.0n
let tap_droop_lsb = max(tap_droop_lsb, abs((now_p - now_n) - (tap_p - tap_n)) / lsb)
let switch_drop_lsb = max(switch_drop_lsb, abs((dac_p - dac_n) - (now_p - now_n)) / lsb)
let bank_drop_lsb = max(bank_drop_lsb, abs((level_p - level_n) - (dac_p - dac_n)) / lsb)
let held_error = abs((level_p - level_n) - (tap_p - tap_n)) / lsb
let level_err_lsb = max(level_err_lsb, held_error)
let error_lsb = abs((v(xbankb.dbotp) - v(xbankb.dbotn)) - (tap_p - tap_n)) / lsb
meas tran settled when error_lsb=0.1 cross=last from=283.5n to=309.5n
let settle_ns = max(settle_ns, (settled - 280.0n) * 1e9)
let level_side_err_mv = max(level_side_err_mv, 1000 * max(abs(level_p - tap_p), abs(level_n - tap_n)))
let bubble_taps = max(bubble_taps, max(on_p, on_n))
let taps_min = min(taps_min, min(on_p, on_n))
* event 4: code 00000000011111, d = -2, taps 12 and 20
meas tran tap_p find v(tap12) at=339.0n
meas tran tap_n find v(tap20) at=339.0n
meas tran level_p find v(xbankb.dbotp) at=350.0n
meas tran level_n find v(xbankb.dbotn) at=350.0n
meas tran on_p find taps_p at=350.0n
meas tran on_n find taps_n at=350.0n
meas tran dac_p find v(dacp) at=350.0n
meas tran dac_n find v(dacn) at=350.0n
meas tran now_p find v(tap12) at=350.0n
meas tran now_n find v(tap20) at=350.0n
let tap_droop_lsb = max(tap_droop_lsb, abs((now_p - now_n) - (tap_p - tap_n)) / lsb)
let switch_drop_lsb = max(switch_drop_lsb, abs((dac_p - dac_n) - (now_p - now_n)) / lsb)
let bank_drop_lsb = max(bank_drop_lsb, abs((level_p - level_n) - (dac_p - dac_n)) / lsb)
let held_error = abs((level_p - level_n) - (tap_p - tap_n)) / lsb
let level_err_lsb = max(level_err_lsb, held_error)
let error_lsb = abs((v(xbankb.dbotp) - v(xbankb.dbotn)) - (tap_p - tap_n)) / lsb
meas tran settled when error_lsb=0.1 cross=last from=343.5n to=369.5n
let settle_ns = max(settle_ns, (settled - 340.0n) * 1e9)
let level_side_err_mv = max(level_side_err_mv, 1000 * max(abs(level_p - tap_p), abs(level_n - tap_n)))
let bubble_taps = max(bubble_taps, max(on_p, on_n))
let taps_min = min(taps_min, min(on_p, on_n))
* event 5: code 00001111111111, d = 3, taps 22 and 10
meas tran tap_p find v(tap22) at=399.0n
meas tran tap_n find v(tap10) at=399.0n
meas tran level_p find v(xbankb.dbotp) at=410.0n
meas tran level_n find v(xbankb.dbotn) at=410.0n
meas tran on_p find taps_p at=410.0n
meas tran on_n find taps_n at=410.0n
meas tran dac_p find v(dacp) at=410.0n
meas tran dac_n find v(dacn) at=410.0n
meas tran now_p find v(tap22) at=410.0n
meas tran now_n find v(tap10) at=410.0n
let tap_droop_lsb = max(tap_droop_lsb, abs((now_p - now_n) - (tap_p - tap_n)) / lsb)
let switch_drop_lsb = max(switch_drop_lsb, abs((dac_p - dac_n) - (now_p - now_n)) / lsb)
let bank_drop_lsb = max(bank_drop_lsb, abs((level_p - level_n) - (dac_p - dac_n)) / lsb)
let held_error = abs((level_p - level_n) - (tap_p - tap_n)) / lsb
let level_err_lsb = max(level_err_lsb, held_error)
let error_lsb = abs((v(xbankb.dbotp) - v(xbankb.dbotn)) - (tap_p - tap_n)) / lsb
meas tran settled when error_lsb=0.1 cross=last from=403.5n to=429.5n
let settle_ns = max(settle_ns, (settled - 400.0n) * 1e9)
let level_side_err_mv = max(level_side_err_mv, 1000 * max(abs(level_p - tap_p), abs(level_n - tap_n)))
let bubble_taps = max(bubble_taps, max(on_p, on_n))
let taps_min = min(taps_min, min(on_p, on_n))
* event 6: code 00000000001111, d = -3, taps 10 and 22
meas tran tap_p find v(tap10) at=459.0n
meas tran tap_n find v(tap22) at=459.0n
meas tran level_p find v(xbankb.dbotp) at=470.0n
meas tran level_n find v(xbankb.dbotn) at=470.0n
meas tran on_p find taps_p at=470.0n
meas tran on_n find taps_n at=470.0n
meas tran dac_p find v(dacp) at=470.0n
meas tran dac_n find v(dacn) at=470.0n
meas tran now_p find v(tap10) at=470.0n
meas tran now_n find v(tap22) at=470.0n
let tap_droop_lsb = max(tap_droop_lsb, abs((now_p - now_n) - (tap_p - tap_n)) / lsb)
let switch_drop_lsb = max(switch_drop_lsb, abs((dac_p - dac_n) - (now_p - now_n)) / lsb)
let bank_drop_lsb = max(bank_drop_lsb, abs((level_p - level_n) - (dac_p - dac_n)) / lsb)
let held_error = abs((level_p - level_n) - (tap_p - tap_n)) / lsb
let level_err_lsb = max(level_err_lsb, held_error)
let error_lsb = abs((v(xbankb.dbotp) - v(xbankb.dbotn)) - (tap_p - tap_n)) / lsb
meas tran settled when error_lsb=0.1 cross=last from=463.5n to=489.5n
let settle_ns = max(settle_ns, (settled - 460.0n) * 1e9)
let level_side_err_mv = max(level_side_err_mv, 1000 * max(abs(level_p - tap_p), abs(level_n - tap_n)))
let bubble_taps = max(bubble_taps, max(on_p, on_n))
let taps_min = min(taps_min, min(on_p, on_n))
* event 7: code 00011111111111, d = 4, taps 24 and 8
meas tran tap_p find v(tap24) at=519.0n
meas tran tap_n find v(tap8) at=519.0n
meas tran level_p find v(xbankb.dbotp) at=530.0n
meas tran level_n find v(xbankb.dbotn) at=530.0n
meas tran on_p find taps_p at=530.0n
meas tran on_n find taps_n at=530.0n
meas tran dac_p find v(dacp) at=530.0n
meas tran dac_n find v(dacn) at=530.0n
meas tran now_p find v(tap24) at=530.0n
meas tran now_n find v(tap8) at=530.0n
let tap_droop_lsb = max(tap_droop_lsb, abs((now_p - now_n) - (tap_p - tap_n)) / lsb)
let switch_drop_lsb = max(switch_drop_lsb, abs((dac_p - dac_n) - (now_p - now_n)) / lsb)
let bank_drop_lsb = max(bank_drop_lsb, abs((level_p - level_n) - (dac_p - dac_n)) / lsb)
let held_error = abs((level_p - level_n) - (tap_p - tap_n)) / lsb
let level_err_lsb = max(level_err_lsb, held_error)
let error_lsb = abs((v(xbankb.dbotp) - v(xbankb.dbotn)) - (tap_p - tap_n)) / lsb
meas tran settled when error_lsb=0.1 cross=last from=523.5n to=549.5n
let settle_ns = max(settle_ns, (settled - 520.0n) * 1e9)
let level_side_err_mv = max(level_side_err_mv, 1000 * max(abs(level_p - tap_p), abs(level_n - tap_n)))
let bubble_taps = max(bubble_taps, max(on_p, on_n))
let taps_min = min(taps_min, min(on_p, on_n))
* event 8: code 00000000000111, d = -4, taps 8 and 24
meas tran tap_p find v(tap8) at=579.0n
meas tran tap_n find v(tap24) at=579.0n
meas tran level_p find v(xbankb.dbotp) at=590.0n
meas tran level_n find v(xbankb.dbotn) at=590.0n
meas tran on_p find taps_p at=590.0n
meas tran on_n find taps_n at=590.0n
meas tran dac_p find v(dacp) at=590.0n
meas tran dac_n find v(dacn) at=590.0n
meas tran now_p find v(tap8) at=590.0n
meas tran now_n find v(tap24) at=590.0n
let tap_droop_lsb = max(tap_droop_lsb, abs((now_p - now_n) - (tap_p - tap_n)) / lsb)
let switch_drop_lsb = max(switch_drop_lsb, abs((dac_p - dac_n) - (now_p - now_n)) / lsb)
let bank_drop_lsb = max(bank_drop_lsb, abs((level_p - level_n) - (dac_p - dac_n)) / lsb)
let held_error = abs((level_p - level_n) - (tap_p - tap_n)) / lsb
let level_err_lsb = max(level_err_lsb, held_error)
let error_lsb = abs((v(xbankb.dbotp) - v(xbankb.dbotn)) - (tap_p - tap_n)) / lsb
meas tran settled when error_lsb=0.1 cross=last from=583.5n to=609.5n
let settle_ns = max(settle_ns, (settled - 580.0n) * 1e9)
let level_side_err_mv = max(level_side_err_mv, 1000 * max(abs(level_p - tap_p), abs(level_n - tap_n)))
let bubble_taps = max(bubble_taps, max(on_p, on_n))
let taps_min = min(taps_min, min(on_p, on_n))
* event 9: code 00111111111111, d = 5, taps 26 and 6
meas tran tap_p find v(tap26) at=639.0n
meas tran tap_n find v(tap6) at=639.0n
meas tran level_p find v(xbankb.dbotp) at=650.0n
meas tran level_n find v(xbankb.dbotn) at=650.0n
meas tran on_p find taps_p at=650.0n
meas tran on_n find taps_n at=650.0n
meas tran dac_p find v(dacp) at=650.0n
meas tran dac_n find v(dacn) at=650.0n
meas tran now_p find v(tap26) at=650.0n
meas tran now_n find v(tap6) at=650.0n
let tap_droop_lsb = max(tap_droop_lsb, abs((now_p - now_n) - (tap_p - tap_n)) / lsb)
let switch_drop_lsb = max(switch_drop_lsb, abs((dac_p - dac_n) - (now_p - now_n)) / lsb)
let bank_drop_lsb = max(bank_drop_lsb, abs((level_p - level_n) - (dac_p - dac_n)) / lsb)
let held_error = abs((level_p - level_n) - (tap_p - tap_n)) / lsb
let level_err_lsb = max(level_err_lsb, held_error)
let error_lsb = abs((v(xbankb.dbotp) - v(xbankb.dbotn)) - (tap_p - tap_n)) / lsb
meas tran settled when error_lsb=0.1 cross=last from=643.5n to=669.5n
let settle_ns = max(settle_ns, (settled - 640.0n) * 1e9)
let level_side_err_mv = max(level_side_err_mv, 1000 * max(abs(level_p - tap_p), abs(level_n - tap_n)))
let bubble_taps = max(bubble_taps, max(on_p, on_n))
let taps_min = min(taps_min, min(on_p, on_n))
* event 10: code 00000000000011, d = -5, taps 6 and 26
meas tran tap_p find v(tap6) at=699.0n
meas tran tap_n find v(tap26) at=699.0n
meas tran level_p find v(xbankb.dbotp) at=710.0n
meas tran level_n find v(xbankb.dbotn) at=710.0n
meas tran on_p find taps_p at=710.0n
meas tran on_n find taps_n at=710.0n
meas tran dac_p find v(dacp) at=710.0n
meas tran dac_n find v(dacn) at=710.0n
meas tran now_p find v(tap6) at=710.0n
meas tran now_n find v(tap26) at=710.0n
let tap_droop_lsb = max(tap_droop_lsb, abs((now_p - now_n) - (tap_p - tap_n)) / lsb)
let switch_drop_lsb = max(switch_drop_lsb, abs((dac_p - dac_n) - (now_p - now_n)) / lsb)
let bank_drop_lsb = max(bank_drop_lsb, abs((level_p - level_n) - (dac_p - dac_n)) / lsb)
let held_error = abs((level_p - level_n) - (tap_p - tap_n)) / lsb
let level_err_lsb = max(level_err_lsb, held_error)
let error_lsb = abs((v(xbankb.dbotp) - v(xbankb.dbotn)) - (tap_p - tap_n)) / lsb
meas tran settled when error_lsb=0.1 cross=last from=703.5n to=729.5n
let settle_ns = max(settle_ns, (settled - 700.0n) * 1e9)
let level_side_err_mv = max(level_side_err_mv, 1000 * max(abs(level_p - tap_p), abs(level_n - tap_n)))
let bubble_taps = max(bubble_taps, max(on_p, on_n))
let taps_min = min(taps_min, min(on_p, on_n))
* event 11: code 01111111111111, d = 6, taps 28 and 4
meas tran tap_p find v(tap28) at=759.0n
meas tran tap_n find v(tap4) at=759.0n
meas tran level_p find v(xbankb.dbotp) at=770.0n
meas tran level_n find v(xbankb.dbotn) at=770.0n
meas tran on_p find taps_p at=770.0n
meas tran on_n find taps_n at=770.0n
meas tran dac_p find v(dacp) at=770.0n
meas tran dac_n find v(dacn) at=770.0n
meas tran now_p find v(tap28) at=770.0n
meas tran now_n find v(tap4) at=770.0n
let tap_droop_lsb = max(tap_droop_lsb, abs((now_p - now_n) - (tap_p - tap_n)) / lsb)
let switch_drop_lsb = max(switch_drop_lsb, abs((dac_p - dac_n) - (now_p - now_n)) / lsb)
let bank_drop_lsb = max(bank_drop_lsb, abs((level_p - level_n) - (dac_p - dac_n)) / lsb)
let held_error = abs((level_p - level_n) - (tap_p - tap_n)) / lsb
let level_err_lsb = max(level_err_lsb, held_error)
let error_lsb = abs((v(xbankb.dbotp) - v(xbankb.dbotn)) - (tap_p - tap_n)) / lsb
meas tran settled when error_lsb=0.1 cross=last from=763.5n to=789.5n
let settle_ns = max(settle_ns, (settled - 760.0n) * 1e9)
let level_side_err_mv = max(level_side_err_mv, 1000 * max(abs(level_p - tap_p), abs(level_n - tap_n)))
let bubble_taps = max(bubble_taps, max(on_p, on_n))
let taps_min = min(taps_min, min(on_p, on_n))
* event 12: code 00000000000001, d = -6, taps 4 and 28
meas tran tap_p find v(tap4) at=819.0n
meas tran tap_n find v(tap28) at=819.0n
meas tran level_p find v(xbankb.dbotp) at=830.0n
meas tran level_n find v(xbankb.dbotn) at=830.0n
meas tran on_p find taps_p at=830.0n
meas tran on_n find taps_n at=830.0n
meas tran dac_p find v(dacp) at=830.0n
meas tran dac_n find v(dacn) at=830.0n
meas tran now_p find v(tap4) at=830.0n
meas tran now_n find v(tap28) at=830.0n
let tap_droop_lsb = max(tap_droop_lsb, abs((now_p - now_n) - (tap_p - tap_n)) / lsb)
let switch_drop_lsb = max(switch_drop_lsb, abs((dac_p - dac_n) - (now_p - now_n)) / lsb)
let bank_drop_lsb = max(bank_drop_lsb, abs((level_p - level_n) - (dac_p - dac_n)) / lsb)
let held_error = abs((level_p - level_n) - (tap_p - tap_n)) / lsb
let level_err_lsb = max(level_err_lsb, held_error)
let error_lsb = abs((v(xbankb.dbotp) - v(xbankb.dbotn)) - (tap_p - tap_n)) / lsb
meas tran settled when error_lsb=0.1 cross=last from=823.5n to=849.5n
let settle_ns = max(settle_ns, (settled - 820.0n) * 1e9)
let level_side_err_mv = max(level_side_err_mv, 1000 * max(abs(level_p - tap_p), abs(level_n - tap_n)))
let bubble_taps = max(bubble_taps, max(on_p, on_n))
let taps_min = min(taps_min, min(on_p, on_n))
* event 13: code 11111111111111, d = 7, taps 30 and 2
meas tran tap_p find v(tap30) at=879.0n
meas tran tap_n find v(tap2) at=879.0n
meas tran level_p find v(xbankb.dbotp) at=890.0n
meas tran level_n find v(xbankb.dbotn) at=890.0n
meas tran on_p find taps_p at=890.0n
meas tran on_n find taps_n at=890.0n
meas tran dac_p find v(dacp) at=890.0n
meas tran dac_n find v(dacn) at=890.0n
meas tran now_p find v(tap30) at=890.0n
meas tran now_n find v(tap2) at=890.0n
let tap_droop_lsb = max(tap_droop_lsb, abs((now_p - now_n) - (tap_p - tap_n)) / lsb)
let switch_drop_lsb = max(switch_drop_lsb, abs((dac_p - dac_n) - (now_p - now_n)) / lsb)
let bank_drop_lsb = max(bank_drop_lsb, abs((level_p - level_n) - (dac_p - dac_n)) / lsb)
let held_error = abs((level_p - level_n) - (tap_p - tap_n)) / lsb
let level_err_lsb = max(level_err_lsb, held_error)
let error_lsb = abs((v(xbankb.dbotp) - v(xbankb.dbotn)) - (tap_p - tap_n)) / lsb
meas tran settled when error_lsb=0.1 cross=last from=883.5n to=909.5n
let settle_ns = max(settle_ns, (settled - 880.0n) * 1e9)
let level_side_err_mv = max(level_side_err_mv, 1000 * max(abs(level_p - tap_p), abs(level_n - tap_n)))
let bubble_taps = max(bubble_taps, max(on_p, on_n))
let taps_min = min(taps_min, min(on_p, on_n))
* event 14: code 00000000000000, d = -7, taps 2 and 30
meas tran tap_p find v(tap2) at=939.0n
meas tran tap_n find v(tap30) at=939.0n
meas tran level_p find v(xbankb.dbotp) at=950.0n
meas tran level_n find v(xbankb.dbotn) at=950.0n
meas tran on_p find taps_p at=950.0n
meas tran on_n find taps_n at=950.0n
meas tran dac_p find v(dacp) at=950.0n
meas tran dac_n find v(dacn) at=950.0n
meas tran now_p find v(tap2) at=950.0n
meas tran now_n find v(tap30) at=950.0n
let tap_droop_lsb = max(tap_droop_lsb, abs((now_p - now_n) - (tap_p - tap_n)) / lsb)
let switch_drop_lsb = max(switch_drop_lsb, abs((dac_p - dac_n) - (now_p - now_n)) / lsb)
let bank_drop_lsb = max(bank_drop_lsb, abs((level_p - level_n) - (dac_p - dac_n)) / lsb)
let held_error = abs((level_p - level_n) - (tap_p - tap_n)) / lsb
let level_err_lsb = max(level_err_lsb, held_error)
let error_lsb = abs((v(xbankb.dbotp) - v(xbankb.dbotn)) - (tap_p - tap_n)) / lsb
meas tran settled when error_lsb=0.1 cross=last from=943.5n to=969.5n
let settle_ns = max(settle_ns, (settled - 940.0n) * 1e9)
let level_side_err_mv = max(level_side_err_mv, 1000 * max(abs(level_p - tap_p), abs(level_n - tap_n)))
let bubble_taps = max(bubble_taps, max(on_p, on_n))
let taps_min = min(taps_min, min(on_p, on_n))
* event 15: code 00000001011111, d = -2, taps 12 and 20
meas tran tap_p find v(tap12) at=999.0n
meas tran tap_n find v(tap20) at=999.0n
meas tran level_p find v(xbankb.dbotp) at=1010.0n
meas tran level_n find v(xbankb.dbotn) at=1010.0n
meas tran on_p find taps_p at=1010.0n
meas tran on_n find taps_n at=1010.0n
meas tran dac_p find v(dacp) at=1010.0n
meas tran dac_n find v(dacn) at=1010.0n
meas tran now_p find v(tap12) at=1010.0n
meas tran now_n find v(tap20) at=1010.0n
let tap_droop_lsb = max(tap_droop_lsb, abs((now_p - now_n) - (tap_p - tap_n)) / lsb)
let switch_drop_lsb = max(switch_drop_lsb, abs((dac_p - dac_n) - (now_p - now_n)) / lsb)
let bank_drop_lsb = max(bank_drop_lsb, abs((level_p - level_n) - (dac_p - dac_n)) / lsb)
let held_error = abs((level_p - level_n) - (tap_p - tap_n)) / lsb
let bubble_err_lsb = max(bubble_err_lsb, held_error)
let error_lsb = abs((v(xbankb.dbotp) - v(xbankb.dbotn)) - (tap_p - tap_n)) / lsb
meas tran settled when error_lsb=0.1 cross=last from=1003.5n to=1029.5n
let settle_ns = max(settle_ns, (settled - 1000.0n) * 1e9)
let level_side_err_mv = max(level_side_err_mv, 1000 * max(abs(level_p - tap_p), abs(level_n - tap_n)))
let bubble_taps = max(bubble_taps, max(on_p, on_n))
let taps_min = min(taps_min, min(on_p, on_n))
* event 16: code 00000000010111, d = -4, taps 8 and 24
meas tran tap_p find v(tap8) at=1059.0n
meas tran tap_n find v(tap24) at=1059.0n
meas tran level_p find v(xbankb.dbotp) at=1070.0n
meas tran level_n find v(xbankb.dbotn) at=1070.0n
meas tran on_p find taps_p at=1070.0n
meas tran on_n find taps_n at=1070.0n
meas tran dac_p find v(dacp) at=1070.0n
meas tran dac_n find v(dacn) at=1070.0n
meas tran now_p find v(tap8) at=1070.0n
meas tran now_n find v(tap24) at=1070.0n
let tap_droop_lsb = max(tap_droop_lsb, abs((now_p - now_n) - (tap_p - tap_n)) / lsb)
let switch_drop_lsb = max(switch_drop_lsb, abs((dac_p - dac_n) - (now_p - now_n)) / lsb)
let bank_drop_lsb = max(bank_drop_lsb, abs((level_p - level_n) - (dac_p - dac_n)) / lsb)
let held_error = abs((level_p - level_n) - (tap_p - tap_n)) / lsb
let bubble_err_lsb = max(bubble_err_lsb, held_error)
let error_lsb = abs((v(xbankb.dbotp) - v(xbankb.dbotn)) - (tap_p - tap_n)) / lsb
meas tran settled when error_lsb=0.1 cross=last from=1063.5n to=1089.5n
let settle_ns = max(settle_ns, (settled - 1060.0n) * 1e9)
let level_side_err_mv = max(level_side_err_mv, 1000 * max(abs(level_p - tap_p), abs(level_n - tap_n)))
let bubble_taps = max(bubble_taps, max(on_p, on_n))
let taps_min = min(taps_min, min(on_p, on_n))
* event 17: code 00000010111111, d = 1, taps 18 and 14
meas tran tap_p find v(tap18) at=1119.0n
meas tran tap_n find v(tap14) at=1119.0n
meas tran level_p find v(xbankb.dbotp) at=1130.0n
meas tran level_n find v(xbankb.dbotn) at=1130.0n
meas tran on_p find taps_p at=1130.0n
meas tran on_n find taps_n at=1130.0n
meas tran dac_p find v(dacp) at=1130.0n
meas tran dac_n find v(dacn) at=1130.0n
meas tran now_p find v(tap18) at=1130.0n
meas tran now_n find v(tap14) at=1130.0n
let tap_droop_lsb = max(tap_droop_lsb, abs((now_p - now_n) - (tap_p - tap_n)) / lsb)
let switch_drop_lsb = max(switch_drop_lsb, abs((dac_p - dac_n) - (now_p - now_n)) / lsb)
let bank_drop_lsb = max(bank_drop_lsb, abs((level_p - level_n) - (dac_p - dac_n)) / lsb)
let held_error = abs((level_p - level_n) - (tap_p - tap_n)) / lsb
let bubble_err_lsb = max(bubble_err_lsb, held_error)
let error_lsb = abs((v(xbankb.dbotp) - v(xbankb.dbotn)) - (tap_p - tap_n)) / lsb
meas tran settled when error_lsb=0.1 cross=last from=1123.5n to=1149.5n
let settle_ns = max(settle_ns, (settled - 1120.0n) * 1e9)
let level_side_err_mv = max(level_side_err_mv, 1000 * max(abs(level_p - tap_p), abs(level_n - tap_n)))
let bubble_taps = max(bubble_taps, max(on_p, on_n))
let taps_min = min(taps_min, min(on_p, on_n))
* event 18: code 00000010101111, d = 1, taps 18 and 14
meas tran tap_p find v(tap18) at=1179.0n
meas tran tap_n find v(tap14) at=1179.0n
meas tran level_p find v(xbankb.dbotp) at=1190.0n
meas tran level_n find v(xbankb.dbotn) at=1190.0n
meas tran on_p find taps_p at=1190.0n
meas tran on_n find taps_n at=1190.0n
meas tran dac_p find v(dacp) at=1190.0n
meas tran dac_n find v(dacn) at=1190.0n
meas tran now_p find v(tap18) at=1190.0n
meas tran now_n find v(tap14) at=1190.0n
let tap_droop_lsb = max(tap_droop_lsb, abs((now_p - now_n) - (tap_p - tap_n)) / lsb)
let switch_drop_lsb = max(switch_drop_lsb, abs((dac_p - dac_n) - (now_p - now_n)) / lsb)
let bank_drop_lsb = max(bank_drop_lsb, abs((level_p - level_n) - (dac_p - dac_n)) / lsb)
let held_error = abs((level_p - level_n) - (tap_p - tap_n)) / lsb
let bubble_err_lsb = max(bubble_err_lsb, held_error)
let error_lsb = abs((v(xbankb.dbotp) - v(xbankb.dbotn)) - (tap_p - tap_n)) / lsb
meas tran settled when error_lsb=0.1 cross=last from=1183.5n to=1209.5n
let settle_ns = max(settle_ns, (settled - 1180.0n) * 1e9)
let level_side_err_mv = max(level_side_err_mv, 1000 * max(abs(level_p - tap_p), abs(level_n - tap_n)))
let bubble_taps = max(bubble_taps, max(on_p, on_n))
let taps_min = min(taps_min, min(on_p, on_n))
* event 19: code 00000101111111, d = 0, taps 16 and 16
meas tran tap_p find v(tap16) at=1239.0n
meas tran tap_n find v(tap16) at=1239.0n
meas tran level_p find v(xbankb.dbotp) at=1250.0n
meas tran level_n find v(xbankb.dbotn) at=1250.0n
meas tran on_p find taps_p at=1250.0n
meas tran on_n find taps_n at=1250.0n
meas tran dac_p find v(dacp) at=1250.0n
meas tran dac_n find v(dacn) at=1250.0n
meas tran now_p find v(tap16) at=1250.0n
meas tran now_n find v(tap16) at=1250.0n
let tap_droop_lsb = max(tap_droop_lsb, abs((now_p - now_n) - (tap_p - tap_n)) / lsb)
let switch_drop_lsb = max(switch_drop_lsb, abs((dac_p - dac_n) - (now_p - now_n)) / lsb)
let bank_drop_lsb = max(bank_drop_lsb, abs((level_p - level_n) - (dac_p - dac_n)) / lsb)
let held_error = abs((level_p - level_n) - (tap_p - tap_n)) / lsb
let bubble_err_lsb = max(bubble_err_lsb, held_error)
let level_side_err_mv = max(level_side_err_mv, 1000 * max(abs(level_p - tap_p), abs(level_n - tap_n)))
let bubble_taps = max(bubble_taps, max(on_p, on_n))
let taps_min = min(taps_min, min(on_p, on_n))
* event 20: code 00001011111111, d = 3, taps 22 and 10
meas tran tap_p find v(tap22) at=1299.0n
meas tran tap_n find v(tap10) at=1299.0n
meas tran level_p find v(xbankb.dbotp) at=1310.0n
meas tran level_n find v(xbankb.dbotn) at=1310.0n
meas tran on_p find taps_p at=1310.0n
meas tran on_n find taps_n at=1310.0n
meas tran dac_p find v(dacp) at=1310.0n
meas tran dac_n find v(dacn) at=1310.0n
meas tran now_p find v(tap22) at=1310.0n
meas tran now_n find v(tap10) at=1310.0n
let tap_droop_lsb = max(tap_droop_lsb, abs((now_p - now_n) - (tap_p - tap_n)) / lsb)
let switch_drop_lsb = max(switch_drop_lsb, abs((dac_p - dac_n) - (now_p - now_n)) / lsb)
let bank_drop_lsb = max(bank_drop_lsb, abs((level_p - level_n) - (dac_p - dac_n)) / lsb)
let held_error = abs((level_p - level_n) - (tap_p - tap_n)) / lsb
let bubble_err_lsb = max(bubble_err_lsb, held_error)
let error_lsb = abs((v(xbankb.dbotp) - v(xbankb.dbotn)) - (tap_p - tap_n)) / lsb
meas tran settled when error_lsb=0.1 cross=last from=1303.5n to=1329.5n
let settle_ns = max(settle_ns, (settled - 1300.0n) * 1e9)
let level_side_err_mv = max(level_side_err_mv, 1000 * max(abs(level_p - tap_p), abs(level_n - tap_n)))
let bubble_taps = max(bubble_taps, max(on_p, on_n))
let taps_min = min(taps_min, min(on_p, on_n))
* event 21: code 01011111111111, d = 4, taps 24 and 8
meas tran tap_p find v(tap24) at=1359.0n
meas tran tap_n find v(tap8) at=1359.0n
meas tran level_p find v(xbankb.dbotp) at=1370.0n
meas tran level_n find v(xbankb.dbotn) at=1370.0n
meas tran on_p find taps_p at=1370.0n
meas tran on_n find taps_n at=1370.0n
meas tran dac_p find v(dacp) at=1370.0n
meas tran dac_n find v(dacn) at=1370.0n
meas tran now_p find v(tap24) at=1370.0n
meas tran now_n find v(tap8) at=1370.0n
let tap_droop_lsb = max(tap_droop_lsb, abs((now_p - now_n) - (tap_p - tap_n)) / lsb)
let switch_drop_lsb = max(switch_drop_lsb, abs((dac_p - dac_n) - (now_p - now_n)) / lsb)
let bank_drop_lsb = max(bank_drop_lsb, abs((level_p - level_n) - (dac_p - dac_n)) / lsb)
let held_error = abs((level_p - level_n) - (tap_p - tap_n)) / lsb
let bubble_err_lsb = max(bubble_err_lsb, held_error)
let error_lsb = abs((v(xbankb.dbotp) - v(xbankb.dbotn)) - (tap_p - tap_n)) / lsb
meas tran settled when error_lsb=0.1 cross=last from=1363.5n to=1389.5n
let settle_ns = max(settle_ns, (settled - 1360.0n) * 1e9)
let level_side_err_mv = max(level_side_err_mv, 1000 * max(abs(level_p - tap_p), abs(level_n - tap_n)))
let bubble_taps = max(bubble_taps, max(on_p, on_n))
let taps_min = min(taps_min, min(on_p, on_n))
* event 22: code 10111111111111, d = 7, taps 30 and 2
meas tran tap_p find v(tap30) at=1419.0n
meas tran tap_n find v(tap2) at=1419.0n
meas tran level_p find v(xbankb.dbotp) at=1430.0n
meas tran level_n find v(xbankb.dbotn) at=1430.0n
meas tran on_p find taps_p at=1430.0n
meas tran on_n find taps_n at=1430.0n
meas tran dac_p find v(dacp) at=1430.0n
meas tran dac_n find v(dacn) at=1430.0n
meas tran now_p find v(tap30) at=1430.0n
meas tran now_n find v(tap2) at=1430.0n
let tap_droop_lsb = max(tap_droop_lsb, abs((now_p - now_n) - (tap_p - tap_n)) / lsb)
let switch_drop_lsb = max(switch_drop_lsb, abs((dac_p - dac_n) - (now_p - now_n)) / lsb)
let bank_drop_lsb = max(bank_drop_lsb, abs((level_p - level_n) - (dac_p - dac_n)) / lsb)
let held_error = abs((level_p - level_n) - (tap_p - tap_n)) / lsb
let bubble_err_lsb = max(bubble_err_lsb, held_error)
let error_lsb = abs((v(xbankb.dbotp) - v(xbankb.dbotn)) - (tap_p - tap_n)) / lsb
meas tran settled when error_lsb=0.1 cross=last from=1423.5n to=1449.5n
let settle_ns = max(settle_ns, (settled - 1420.0n) * 1e9)
let level_side_err_mv = max(level_side_err_mv, 1000 * max(abs(level_p - tap_p), abs(level_n - tap_n)))
let bubble_taps = max(bubble_taps, max(on_p, on_n))
let taps_min = min(taps_min, min(on_p, on_n))
* event 23: code 00000001111110, d = 0, taps 16 and 16
meas tran tap_p find v(tap16) at=1479.0n
meas tran tap_n find v(tap16) at=1479.0n
meas tran level_p find v(xbankb.dbotp) at=1490.0n
meas tran level_n find v(xbankb.dbotn) at=1490.0n
meas tran on_p find taps_p at=1490.0n
meas tran on_n find taps_n at=1490.0n
meas tran dac_p find v(dacp) at=1490.0n
meas tran dac_n find v(dacn) at=1490.0n
meas tran now_p find v(tap16) at=1490.0n
meas tran now_n find v(tap16) at=1490.0n
let tap_droop_lsb = max(tap_droop_lsb, abs((now_p - now_n) - (tap_p - tap_n)) / lsb)
let switch_drop_lsb = max(switch_drop_lsb, abs((dac_p - dac_n) - (now_p - now_n)) / lsb)
let bank_drop_lsb = max(bank_drop_lsb, abs((level_p - level_n) - (dac_p - dac_n)) / lsb)
let held_error = abs((level_p - level_n) - (tap_p - tap_n)) / lsb
let bubble_err_lsb = max(bubble_err_lsb, held_error)
let level_side_err_mv = max(level_side_err_mv, 1000 * max(abs(level_p - tap_p), abs(level_n - tap_n)))
let bubble_taps = max(bubble_taps, max(on_p, on_n))
let taps_min = min(taps_min, min(on_p, on_n))
* event 24: code 00100001111111, d = 0, taps 16 and 16
meas tran tap_p find v(tap16) at=1539.0n
meas tran tap_n find v(tap16) at=1539.0n
meas tran level_p find v(xbankb.dbotp) at=1550.0n
meas tran level_n find v(xbankb.dbotn) at=1550.0n
meas tran on_p find taps_p at=1550.0n
meas tran on_n find taps_n at=1550.0n
meas tran dac_p find v(dacp) at=1550.0n
meas tran dac_n find v(dacn) at=1550.0n
meas tran now_p find v(tap16) at=1550.0n
meas tran now_n find v(tap16) at=1550.0n
let tap_droop_lsb = max(tap_droop_lsb, abs((now_p - now_n) - (tap_p - tap_n)) / lsb)
let switch_drop_lsb = max(switch_drop_lsb, abs((dac_p - dac_n) - (now_p - now_n)) / lsb)
let bank_drop_lsb = max(bank_drop_lsb, abs((level_p - level_n) - (dac_p - dac_n)) / lsb)
let held_error = abs((level_p - level_n) - (tap_p - tap_n)) / lsb
let bubble_err_lsb = max(bubble_err_lsb, held_error)
let level_side_err_mv = max(level_side_err_mv, 1000 * max(abs(level_p - tap_p), abs(level_n - tap_n)))
let bubble_taps = max(bubble_taps, max(on_p, on_n))
let taps_min = min(taps_min, min(on_p, on_n))

* forced codes against the ideal taps, which the string gives with no load
meas tran tap_p find v(tap18) at=1575.0n
meas tran tap_n find v(tap14) at=1575.0n
meas tran level_p find v(xbankb.dbotp) at=1610.0n
meas tran level_n find v(xbankb.dbotn) at=1610.0n
meas tran on_p find taps_p at=1610.0n
meas tran on_n find taps_n at=1610.0n
let forced_p1_err_lsb = abs((level_p - level_n) - (tap_p - tap_n)) / lsb
let bubble_taps = max(bubble_taps, max(on_p, on_n))
let taps_min = min(taps_min, min(on_p, on_n))
echo "forced_p1_err_lsb = $&forced_p1_err_lsb"
meas tran tap_p find v(tap16) at=1575.0n
meas tran tap_n find v(tap16) at=1575.0n
meas tran level_p find v(xbankb.dbotp) at=1670.0n
meas tran level_n find v(xbankb.dbotn) at=1670.0n
meas tran on_p find taps_p at=1670.0n
meas tran on_n find taps_n at=1670.0n
let forced_zero_err_lsb = abs((level_p - level_n) - (tap_p - tap_n)) / lsb
let bubble_taps = max(bubble_taps, max(on_p, on_n))
let taps_min = min(taps_min, min(on_p, on_n))
echo "forced_zero_err_lsb = $&forced_zero_err_lsb"
meas tran tap_p find v(tap14) at=1575.0n
meas tran tap_n find v(tap18) at=1575.0n
meas tran level_p find v(xbankb.dbotp) at=1730.0n
meas tran level_n find v(xbankb.dbotn) at=1730.0n
meas tran on_p find taps_p at=1730.0n
meas tran on_n find taps_n at=1730.0n
let forced_m1_err_lsb = abs((level_p - level_n) - (tap_p - tap_n)) / lsb
let bubble_taps = max(bubble_taps, max(on_p, on_n))
let taps_min = min(taps_min, min(on_p, on_n))
echo "forced_m1_err_lsb = $&forced_m1_err_lsb"

echo "level_err_lsb = $&level_err_lsb"
echo "bubble_err_lsb = $&bubble_err_lsb"
echo "level_side_err_mv = $&level_side_err_mv"
echo "settle_ns = $&settle_ns"
echo "tap_droop_lsb = $&tap_droop_lsb"
echo "switch_drop_lsb = $&switch_drop_lsb"
echo "bank_drop_lsb = $&bank_drop_lsb"
echo "bubble_taps = $&bubble_taps"
echo "taps_min = $&taps_min"

* charge into a comparator output over its first rising edge
meas tran supply find v(vdd) at=1n
let t_pin_load_ff = 0
meas tran q1 integ i(vt1) from=99.5n to=101.5n
let t_pin_load_ff = max(t_pin_load_ff, abs(q1) / supply * 1e15)
meas tran q7 integ i(vt7) from=99.5n to=101.5n
let t_pin_load_ff = max(t_pin_load_ff, abs(q7) / supply * 1e15)
meas tran q8 integ i(vt8) from=159.5n to=161.5n
let t_pin_load_ff = max(t_pin_load_ff, abs(q8) / supply * 1e15)
meas tran q9 integ i(vt9) from=279.5n to=281.5n
let t_pin_load_ff = max(t_pin_load_ff, abs(q9) / supply * 1e15)
echo "t_pin_load_ff = $&t_pin_load_ff"
.endc

.option klu method=gear reltol=1e-4
.end
