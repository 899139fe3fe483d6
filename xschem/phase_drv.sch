v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -90 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 7540 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 7350 0 0 {name=p3 lab=clk}
C {ipin.sym} -300 0 0 0 {name=p4 lab=l_a_smp}
C {ipin.sym} -300 600 0 0 {name=p5 lab=l_a_top}
C {ipin.sym} -300 900 0 0 {name=p6 lab=l_az}
C {ipin.sym} -300 1200 0 0 {name=p7 lab=l_a_hold}
C {ipin.sym} -300 1500 0 0 {name=p8 lab=l_a_rst}
C {ipin.sym} -300 1800 0 0 {name=p9 lab=l_b_smp}
C {ipin.sym} -300 2100 0 0 {name=p10 lab=l_b_tie}
C {ipin.sym} -300 2400 0 0 {name=p11 lab=l_b_hold}
C {ipin.sym} -300 2700 0 0 {name=p12 lab=l_b_rst}
C {ipin.sym} -300 3000 0 0 {name=p13 lab=l_cs}
C {ipin.sym} -300 3300 0 0 {name=p14 lab=l_c1}
C {ipin.sym} -300 3600 0 0 {name=p15 lab=l_c2}
C {ipin.sym} -300 3900 0 0 {name=p16 lab=l_ev}
C {ipin.sym} -300 4200 0 0 {name=p17 lab=l_eaz}
C {ipin.sym} -300 4500 0 0 {name=p18 lab=l_upd}
C {ipin.sym} -300 4800 0 0 {name=p19 lab=l_ovr}
C {ipin.sym} -300 5100 0 0 {name=p20 lab=l_ovp}
C {ipin.sym} -300 5400 0 0 {name=p21 lab=l_ovn}
C {ipin.sym} -300 5750 0 0 {name=p22 lab=l_cmp}
C {opin.sym} 1200 0 0 0 {name=p23 lab=a_smp}
C {opin.sym} 1200 130 0 0 {name=p24 lab=a_smpb}
C {opin.sym} 1200 300 0 0 {name=p25 lab=sel}
C {opin.sym} 1200 430 0 0 {name=p26 lab=selb}
C {opin.sym} 1200 600 0 0 {name=p27 lab=a_top}
C {opin.sym} 1200 730 0 0 {name=p28 lab=a_topb}
C {opin.sym} 1200 900 0 0 {name=p29 lab=az}
C {opin.sym} 1200 1030 0 0 {name=p30 lab=azb}
C {opin.sym} 1200 1200 0 0 {name=p31 lab=a_hold}
C {opin.sym} 1200 1330 0 0 {name=p32 lab=a_holdb}
C {opin.sym} 1200 1500 0 0 {name=p33 lab=a_rst}
C {opin.sym} 1200 1630 0 0 {name=p34 lab=a_rstb}
C {opin.sym} 1200 1800 0 0 {name=p35 lab=b_smp}
C {opin.sym} 1200 1930 0 0 {name=p36 lab=b_smpb}
C {opin.sym} 1200 2100 0 0 {name=p37 lab=b_tie}
C {opin.sym} 1200 2230 0 0 {name=p38 lab=b_tieb}
C {opin.sym} 1200 2400 0 0 {name=p39 lab=b_hold}
C {opin.sym} 1200 2530 0 0 {name=p40 lab=b_holdb}
C {opin.sym} 1200 2700 0 0 {name=p41 lab=b_rst}
C {opin.sym} 1200 2830 0 0 {name=p42 lab=b_rstb}
C {opin.sym} 1200 3000 0 0 {name=p43 lab=cs}
C {opin.sym} 1200 3130 0 0 {name=p44 lab=csb}
C {opin.sym} 1200 3300 0 0 {name=p45 lab=c1}
C {opin.sym} 1200 3430 0 0 {name=p46 lab=c1b}
C {opin.sym} 1200 3600 0 0 {name=p47 lab=c2}
C {opin.sym} 1200 3730 0 0 {name=p48 lab=c2b}
C {opin.sym} 1200 3900 0 0 {name=p49 lab=ev}
C {opin.sym} 1200 4030 0 0 {name=p50 lab=evb}
C {opin.sym} 1200 4200 0 0 {name=p51 lab=eaz}
C {opin.sym} 1200 4330 0 0 {name=p52 lab=eazb}
C {opin.sym} 1200 4500 0 0 {name=p53 lab=upd}
C {opin.sym} 1200 4630 0 0 {name=p54 lab=updb}
C {opin.sym} 1200 4800 0 0 {name=p55 lab=ovr}
C {opin.sym} 1200 4930 0 0 {name=p56 lab=ovrb}
C {opin.sym} 1200 5100 0 0 {name=p57 lab=ovp}
C {opin.sym} 1200 5230 0 0 {name=p58 lab=ovpb}
C {opin.sym} 1200 5400 0 0 {name=p59 lab=ovn}
C {opin.sym} 1200 5530 0 0 {name=p60 lab=ovnb}
C {opin.sym} 1200 5750 0 0 {name=p61 lab=cmpd}
C {opin.sym} 1200 6050 0 0 {name=p62 lab=trk}
C {opin.sym} 1200 6300 0 0 {name=p63 lab=trkb}
C {opin.sym} 1200 6890 0 0 {name=p64 lab=ck1}
C {opin.sym} 1200 6650 0 0 {name=p65 lab=ck1b}
C {opin.sym} 1200 7590 0 0 {name=p66 lab=ck2}
C {opin.sym} 1200 7350 0 0 {name=p67 lab=ck2b}
N -20 -60 -20 0 {}
N -20 0 -20 60 {}
N 20 -30 20 0 {}
N 20 0 20 30 {}
N 20 -60 50 -60 {}
N 50 -60 50 -90 {}
N 20 60 50 60 {}
N 50 60 50 90 {}
N 180 -60 180 0 {}
N 180 0 180 60 {}
N 220 -30 220 0 {}
N 220 0 220 30 {}
N 220 -60 250 -60 {}
N 250 -60 250 -90 {}
N 220 60 250 60 {}
N 250 60 250 90 {}
N -300 0 -160 0 {}
N -160 0 -20 0 {}
N 20 0 100 0 {}
N 100 0 180 0 {}
N 100 0 100 130 {}
N 100 130 1200 130 {}
N 220 0 360 0 {}
N 360 0 1200 0 {}
N 360 0 360 30 {}
N -20 240 -20 300 {}
N -20 300 -20 360 {}
N 20 270 20 300 {}
N 20 300 20 330 {}
N 20 240 50 240 {}
N 50 240 50 210 {}
N 20 360 50 360 {}
N 50 360 50 390 {}
N 180 240 180 300 {}
N 180 300 180 360 {}
N 220 270 220 300 {}
N 220 300 220 330 {}
N 220 240 250 240 {}
N 250 240 250 210 {}
N 220 360 250 360 {}
N 250 360 250 390 {}
N -160 0 -160 300 {}
N -160 300 -20 300 {}
N 20 300 100 300 {}
N 100 300 180 300 {}
N 100 300 100 430 {}
N 100 430 1200 430 {}
N 220 300 360 300 {}
N 360 300 1200 300 {}
N 360 300 360 330 {}
N -20 540 -20 600 {}
N -20 600 -20 660 {}
N 20 570 20 600 {}
N 20 600 20 630 {}
N 20 540 50 540 {}
N 50 540 50 510 {}
N 20 660 50 660 {}
N 50 660 50 690 {}
N 180 540 180 600 {}
N 180 600 180 660 {}
N 220 570 220 600 {}
N 220 600 220 630 {}
N 220 540 250 540 {}
N 250 540 250 510 {}
N 220 660 250 660 {}
N 250 660 250 690 {}
N -300 600 -160 600 {}
N -160 600 -20 600 {}
N 20 600 100 600 {}
N 100 600 180 600 {}
N 100 600 100 730 {}
N 100 730 1200 730 {}
N 220 600 360 600 {}
N 360 600 1200 600 {}
N 360 600 360 630 {}
N -20 840 -20 900 {}
N -20 900 -20 960 {}
N 20 870 20 900 {}
N 20 900 20 930 {}
N 20 840 50 840 {}
N 50 840 50 810 {}
N 20 960 50 960 {}
N 50 960 50 990 {}
N 180 840 180 900 {}
N 180 900 180 960 {}
N 220 870 220 900 {}
N 220 900 220 930 {}
N 220 840 250 840 {}
N 250 840 250 810 {}
N 220 960 250 960 {}
N 250 960 250 990 {}
N -300 900 -160 900 {}
N -160 900 -20 900 {}
N 20 900 100 900 {}
N 100 900 180 900 {}
N 100 900 100 1030 {}
N 100 1030 1200 1030 {}
N 220 900 360 900 {}
N 360 900 1200 900 {}
N 360 900 360 930 {}
N -20 1140 -20 1200 {}
N -20 1200 -20 1260 {}
N 20 1170 20 1200 {}
N 20 1200 20 1230 {}
N 20 1140 50 1140 {}
N 50 1140 50 1110 {}
N 20 1260 50 1260 {}
N 50 1260 50 1290 {}
N 180 1140 180 1200 {}
N 180 1200 180 1260 {}
N 220 1170 220 1200 {}
N 220 1200 220 1230 {}
N 220 1140 250 1140 {}
N 250 1140 250 1110 {}
N 220 1260 250 1260 {}
N 250 1260 250 1290 {}
N -300 1200 -160 1200 {}
N -160 1200 -20 1200 {}
N 20 1200 100 1200 {}
N 100 1200 180 1200 {}
N 100 1200 100 1330 {}
N 100 1330 1200 1330 {}
N 220 1200 360 1200 {}
N 360 1200 1200 1200 {}
N 360 1200 360 1230 {}
N -20 1440 -20 1500 {}
N -20 1500 -20 1560 {}
N 20 1470 20 1500 {}
N 20 1500 20 1530 {}
N 20 1440 50 1440 {}
N 50 1440 50 1410 {}
N 20 1560 50 1560 {}
N 50 1560 50 1590 {}
N 180 1440 180 1500 {}
N 180 1500 180 1560 {}
N 220 1470 220 1500 {}
N 220 1500 220 1530 {}
N 220 1440 250 1440 {}
N 250 1440 250 1410 {}
N 220 1560 250 1560 {}
N 250 1560 250 1590 {}
N -300 1500 -160 1500 {}
N -160 1500 -20 1500 {}
N 20 1500 100 1500 {}
N 100 1500 180 1500 {}
N 100 1500 100 1630 {}
N 100 1630 1200 1630 {}
N 220 1500 360 1500 {}
N 360 1500 1200 1500 {}
N 360 1500 360 1530 {}
N -20 1740 -20 1800 {}
N -20 1800 -20 1860 {}
N 20 1770 20 1800 {}
N 20 1800 20 1830 {}
N 20 1740 50 1740 {}
N 50 1740 50 1710 {}
N 20 1860 50 1860 {}
N 50 1860 50 1890 {}
N 180 1740 180 1800 {}
N 180 1800 180 1860 {}
N 220 1770 220 1800 {}
N 220 1800 220 1830 {}
N 220 1740 250 1740 {}
N 250 1740 250 1710 {}
N 220 1860 250 1860 {}
N 250 1860 250 1890 {}
N -300 1800 -160 1800 {}
N -160 1800 -20 1800 {}
N 20 1800 100 1800 {}
N 100 1800 180 1800 {}
N 100 1800 100 1930 {}
N 100 1930 1200 1930 {}
N 220 1800 360 1800 {}
N 360 1800 1200 1800 {}
N 360 1800 360 1830 {}
N -20 2040 -20 2100 {}
N -20 2100 -20 2160 {}
N 20 2070 20 2100 {}
N 20 2100 20 2130 {}
N 20 2040 50 2040 {}
N 50 2040 50 2010 {}
N 20 2160 50 2160 {}
N 50 2160 50 2190 {}
N 180 2040 180 2100 {}
N 180 2100 180 2160 {}
N 220 2070 220 2100 {}
N 220 2100 220 2130 {}
N 220 2040 250 2040 {}
N 250 2040 250 2010 {}
N 220 2160 250 2160 {}
N 250 2160 250 2190 {}
N -300 2100 -160 2100 {}
N -160 2100 -20 2100 {}
N 20 2100 100 2100 {}
N 100 2100 180 2100 {}
N 100 2100 100 2230 {}
N 100 2230 1200 2230 {}
N 220 2100 360 2100 {}
N 360 2100 1200 2100 {}
N 360 2100 360 2130 {}
N -20 2340 -20 2400 {}
N -20 2400 -20 2460 {}
N 20 2370 20 2400 {}
N 20 2400 20 2430 {}
N 20 2340 50 2340 {}
N 50 2340 50 2310 {}
N 20 2460 50 2460 {}
N 50 2460 50 2490 {}
N 180 2340 180 2400 {}
N 180 2400 180 2460 {}
N 220 2370 220 2400 {}
N 220 2400 220 2430 {}
N 220 2340 250 2340 {}
N 250 2340 250 2310 {}
N 220 2460 250 2460 {}
N 250 2460 250 2490 {}
N -300 2400 -160 2400 {}
N -160 2400 -20 2400 {}
N 20 2400 100 2400 {}
N 100 2400 180 2400 {}
N 100 2400 100 2530 {}
N 100 2530 1200 2530 {}
N 220 2400 360 2400 {}
N 360 2400 1200 2400 {}
N 360 2400 360 2430 {}
N -20 2640 -20 2700 {}
N -20 2700 -20 2760 {}
N 20 2670 20 2700 {}
N 20 2700 20 2730 {}
N 20 2640 50 2640 {}
N 50 2640 50 2610 {}
N 20 2760 50 2760 {}
N 50 2760 50 2790 {}
N 180 2640 180 2700 {}
N 180 2700 180 2760 {}
N 220 2670 220 2700 {}
N 220 2700 220 2730 {}
N 220 2640 250 2640 {}
N 250 2640 250 2610 {}
N 220 2760 250 2760 {}
N 250 2760 250 2790 {}
N -300 2700 -160 2700 {}
N -160 2700 -20 2700 {}
N 20 2700 100 2700 {}
N 100 2700 180 2700 {}
N 100 2700 100 2830 {}
N 100 2830 1200 2830 {}
N 220 2700 360 2700 {}
N 360 2700 1200 2700 {}
N 360 2700 360 2730 {}
N -20 2940 -20 3000 {}
N -20 3000 -20 3060 {}
N 20 2970 20 3000 {}
N 20 3000 20 3030 {}
N 20 2940 50 2940 {}
N 50 2940 50 2910 {}
N 20 3060 50 3060 {}
N 50 3060 50 3090 {}
N 180 2940 180 3000 {}
N 180 3000 180 3060 {}
N 220 2970 220 3000 {}
N 220 3000 220 3030 {}
N 220 2940 250 2940 {}
N 250 2940 250 2910 {}
N 220 3060 250 3060 {}
N 250 3060 250 3090 {}
N -300 3000 -160 3000 {}
N -160 3000 -20 3000 {}
N 20 3000 100 3000 {}
N 100 3000 180 3000 {}
N 100 3000 100 3130 {}
N 100 3130 1200 3130 {}
N 220 3000 360 3000 {}
N 360 3000 1200 3000 {}
N 360 3000 360 3030 {}
N -20 3240 -20 3300 {}
N -20 3300 -20 3360 {}
N 20 3270 20 3300 {}
N 20 3300 20 3330 {}
N 20 3240 50 3240 {}
N 50 3240 50 3210 {}
N 20 3360 50 3360 {}
N 50 3360 50 3390 {}
N 180 3240 180 3300 {}
N 180 3300 180 3360 {}
N 220 3270 220 3300 {}
N 220 3300 220 3330 {}
N 220 3240 250 3240 {}
N 250 3240 250 3210 {}
N 220 3360 250 3360 {}
N 250 3360 250 3390 {}
N -300 3300 -160 3300 {}
N -160 3300 -20 3300 {}
N 20 3300 100 3300 {}
N 100 3300 180 3300 {}
N 100 3300 100 3430 {}
N 100 3430 1200 3430 {}
N 220 3300 360 3300 {}
N 360 3300 1200 3300 {}
N 360 3300 360 3330 {}
N -20 3540 -20 3600 {}
N -20 3600 -20 3660 {}
N 20 3570 20 3600 {}
N 20 3600 20 3630 {}
N 20 3540 50 3540 {}
N 50 3540 50 3510 {}
N 20 3660 50 3660 {}
N 50 3660 50 3690 {}
N 180 3540 180 3600 {}
N 180 3600 180 3660 {}
N 220 3570 220 3600 {}
N 220 3600 220 3630 {}
N 220 3540 250 3540 {}
N 250 3540 250 3510 {}
N 220 3660 250 3660 {}
N 250 3660 250 3690 {}
N -300 3600 -160 3600 {}
N -160 3600 -20 3600 {}
N 20 3600 100 3600 {}
N 100 3600 180 3600 {}
N 100 3600 100 3730 {}
N 100 3730 1200 3730 {}
N 220 3600 360 3600 {}
N 360 3600 1200 3600 {}
N 360 3600 360 3630 {}
N -20 3840 -20 3900 {}
N -20 3900 -20 3960 {}
N 20 3870 20 3900 {}
N 20 3900 20 3930 {}
N 20 3840 50 3840 {}
N 50 3840 50 3810 {}
N 20 3960 50 3960 {}
N 50 3960 50 3990 {}
N 180 3840 180 3900 {}
N 180 3900 180 3960 {}
N 220 3870 220 3900 {}
N 220 3900 220 3930 {}
N 220 3840 250 3840 {}
N 250 3840 250 3810 {}
N 220 3960 250 3960 {}
N 250 3960 250 3990 {}
N -300 3900 -160 3900 {}
N -160 3900 -20 3900 {}
N 20 3900 100 3900 {}
N 100 3900 180 3900 {}
N 100 3900 100 4030 {}
N 100 4030 1200 4030 {}
N 220 3900 360 3900 {}
N 360 3900 1200 3900 {}
N 360 3900 360 3930 {}
N -20 4140 -20 4200 {}
N -20 4200 -20 4260 {}
N 20 4170 20 4200 {}
N 20 4200 20 4230 {}
N 20 4140 50 4140 {}
N 50 4140 50 4110 {}
N 20 4260 50 4260 {}
N 50 4260 50 4290 {}
N 180 4140 180 4200 {}
N 180 4200 180 4260 {}
N 220 4170 220 4200 {}
N 220 4200 220 4230 {}
N 220 4140 250 4140 {}
N 250 4140 250 4110 {}
N 220 4260 250 4260 {}
N 250 4260 250 4290 {}
N -300 4200 -160 4200 {}
N -160 4200 -20 4200 {}
N 20 4200 100 4200 {}
N 100 4200 180 4200 {}
N 100 4200 100 4330 {}
N 100 4330 1200 4330 {}
N 220 4200 360 4200 {}
N 360 4200 1200 4200 {}
N 360 4200 360 4230 {}
N -20 4440 -20 4500 {}
N -20 4500 -20 4560 {}
N 20 4470 20 4500 {}
N 20 4500 20 4530 {}
N 20 4440 50 4440 {}
N 50 4440 50 4410 {}
N 20 4560 50 4560 {}
N 50 4560 50 4590 {}
N 180 4440 180 4500 {}
N 180 4500 180 4560 {}
N 220 4470 220 4500 {}
N 220 4500 220 4530 {}
N 220 4440 250 4440 {}
N 250 4440 250 4410 {}
N 220 4560 250 4560 {}
N 250 4560 250 4590 {}
N -300 4500 -160 4500 {}
N -160 4500 -20 4500 {}
N 20 4500 100 4500 {}
N 100 4500 180 4500 {}
N 100 4500 100 4630 {}
N 100 4630 1200 4630 {}
N 220 4500 360 4500 {}
N 360 4500 1200 4500 {}
N 360 4500 360 4530 {}
N -20 4740 -20 4800 {}
N -20 4800 -20 4860 {}
N 20 4770 20 4800 {}
N 20 4800 20 4830 {}
N 20 4740 50 4740 {}
N 50 4740 50 4710 {}
N 20 4860 50 4860 {}
N 50 4860 50 4890 {}
N 180 4740 180 4800 {}
N 180 4800 180 4860 {}
N 220 4770 220 4800 {}
N 220 4800 220 4830 {}
N 220 4740 250 4740 {}
N 250 4740 250 4710 {}
N 220 4860 250 4860 {}
N 250 4860 250 4890 {}
N -300 4800 -160 4800 {}
N -160 4800 -20 4800 {}
N 20 4800 100 4800 {}
N 100 4800 180 4800 {}
N 100 4800 100 4930 {}
N 100 4930 1200 4930 {}
N 220 4800 360 4800 {}
N 360 4800 1200 4800 {}
N 360 4800 360 4830 {}
N -20 5040 -20 5100 {}
N -20 5100 -20 5160 {}
N 20 5070 20 5100 {}
N 20 5100 20 5130 {}
N 20 5040 50 5040 {}
N 50 5040 50 5010 {}
N 20 5160 50 5160 {}
N 50 5160 50 5190 {}
N 180 5040 180 5100 {}
N 180 5100 180 5160 {}
N 220 5070 220 5100 {}
N 220 5100 220 5130 {}
N 220 5040 250 5040 {}
N 250 5040 250 5010 {}
N 220 5160 250 5160 {}
N 250 5160 250 5190 {}
N -300 5100 -160 5100 {}
N -160 5100 -20 5100 {}
N 20 5100 100 5100 {}
N 100 5100 180 5100 {}
N 100 5100 100 5230 {}
N 100 5230 1200 5230 {}
N 220 5100 360 5100 {}
N 360 5100 1200 5100 {}
N 360 5100 360 5130 {}
N -20 5340 -20 5400 {}
N -20 5400 -20 5460 {}
N 20 5370 20 5400 {}
N 20 5400 20 5430 {}
N 20 5340 50 5340 {}
N 50 5340 50 5310 {}
N 20 5460 50 5460 {}
N 50 5460 50 5490 {}
N 180 5340 180 5400 {}
N 180 5400 180 5460 {}
N 220 5370 220 5400 {}
N 220 5400 220 5430 {}
N 220 5340 250 5340 {}
N 250 5340 250 5310 {}
N 220 5460 250 5460 {}
N 250 5460 250 5490 {}
N -300 5400 -160 5400 {}
N -160 5400 -20 5400 {}
N 20 5400 100 5400 {}
N 100 5400 180 5400 {}
N 100 5400 100 5530 {}
N 100 5530 1200 5530 {}
N 220 5400 360 5400 {}
N 360 5400 1200 5400 {}
N 360 5400 360 5430 {}
N -20 5690 -20 5750 {}
N -20 5750 -20 5810 {}
N 20 5720 20 5750 {}
N 20 5750 20 5780 {}
N 20 5690 50 5690 {}
N 50 5690 50 5660 {}
N 20 5810 50 5810 {}
N 50 5810 50 5840 {}
N 180 5690 180 5750 {}
N 180 5750 180 5810 {}
N 220 5720 220 5750 {}
N 220 5750 220 5780 {}
N 220 5690 250 5690 {}
N 250 5690 250 5660 {}
N 220 5810 250 5810 {}
N 250 5810 250 5840 {}
N 380 5690 380 5750 {}
N 380 5750 380 5810 {}
N 420 5720 420 5750 {}
N 420 5750 420 5780 {}
N 420 5690 450 5690 {}
N 450 5690 450 5660 {}
N 420 5810 450 5810 {}
N 450 5810 450 5840 {}
N 580 5690 580 5750 {}
N 580 5750 580 5810 {}
N 620 5720 620 5750 {}
N 620 5750 620 5780 {}
N 620 5690 650 5690 {}
N 650 5690 650 5660 {}
N 620 5810 650 5810 {}
N 650 5810 650 5840 {}
N -300 5750 -160 5750 {}
N -160 5750 -20 5750 {}
N 20 5750 100 5750 {}
N 100 5750 180 5750 {}
N 220 5750 300 5750 {}
N 300 5750 380 5750 {}
N 420 5750 500 5750 {}
N 500 5750 580 5750 {}
N 620 5750 760 5750 {}
N 760 5750 1200 5750 {}
N 760 5750 760 5780 {}
N -20 5990 -20 6050 {}
N -20 6050 -20 6110 {}
N 20 6020 20 6050 {}
N 20 6050 20 6080 {}
N 20 5990 50 5990 {}
N 50 5990 50 5960 {}
N 20 6110 50 6110 {}
N 50 6110 50 6140 {}
N 180 5990 180 6050 {}
N 180 6050 180 6110 {}
N 220 6020 220 6050 {}
N 220 6050 220 6080 {}
N 220 5990 250 5990 {}
N 250 5990 250 5960 {}
N 220 6110 250 6110 {}
N 250 6110 250 6140 {}
N 380 5990 380 6050 {}
N 380 6050 380 6110 {}
N 420 6020 420 6050 {}
N 420 6050 420 6080 {}
N 420 5990 450 5990 {}
N 450 5990 450 5960 {}
N 420 6110 450 6110 {}
N 450 6110 450 6140 {}
N -160 5750 -160 6050 {}
N -160 6050 -20 6050 {}
N 20 6050 60 6050 {}
N 60 6050 100 6050 {}
N 100 6050 180 6050 {}
N 220 6050 300 6050 {}
N 300 6050 380 6050 {}
N 420 6050 560 6050 {}
N 560 6050 1200 6050 {}
N 560 6050 560 6080 {}
N 380 6240 380 6300 {}
N 380 6300 380 6360 {}
N 420 6270 420 6300 {}
N 420 6300 420 6330 {}
N 420 6240 450 6240 {}
N 450 6240 450 6210 {}
N 420 6360 450 6360 {}
N 450 6360 450 6390 {}
N 100 6050 100 6300 {}
N 100 6300 380 6300 {}
N 420 6300 560 6300 {}
N 560 6300 1200 6300 {}
N 560 6300 560 6330 {}
N -20 7290 -20 7350 {}
N -20 7350 -20 7410 {}
N 20 7320 20 7350 {}
N 20 7350 20 7380 {}
N 20 7290 50 7290 {}
N 50 7290 50 7260 {}
N 20 7410 50 7410 {}
N 50 7410 50 7540 {}
N 20 7440 20 7540 {}
N -300 7350 -160 7350 {}
N -160 7350 -20 7350 {}
N 180 6590 180 6650 {}
N 180 6650 180 6710 {}
N 220 6620 220 6650 {}
N 220 6650 220 6680 {}
N 400 6620 400 6650 {}
N 220 6650 400 6650 {}
N 220 6740 220 6760 {}
N 220 6760 220 6780 {}
N 220 6590 250 6590 {}
N 250 6590 250 6560 {}
N 400 6590 430 6590 {}
N 430 6590 430 6560 {}
N 220 6710 250 6710 {}
N 250 6710 250 6810 {}
N 250 6810 250 6840 {}
N 220 6810 250 6810 {}
N -160 7350 -160 6650 {}
N -160 6650 180 6650 {}
N 580 6590 580 6650 {}
N 580 6650 580 6710 {}
N 620 6620 620 6650 {}
N 620 6650 620 6680 {}
N 620 6590 650 6590 {}
N 650 6590 650 6560 {}
N 620 6710 650 6710 {}
N 650 6710 650 6840 {}
N 620 6740 620 6840 {}
N 400 6650 500 6650 {}
N 500 6650 580 6650 {}
N 780 6590 780 6650 {}
N 780 6650 780 6710 {}
N 820 6620 820 6650 {}
N 820 6650 820 6680 {}
N 820 6590 850 6590 {}
N 850 6590 850 6560 {}
N 820 6710 850 6710 {}
N 850 6710 850 6840 {}
N 820 6740 820 6840 {}
N 620 6650 700 6650 {}
N 700 6650 780 6650 {}
N 820 6650 1200 6650 {}
N 700 6650 700 6890 {}
N 700 6890 1200 6890 {}
N 980 6990 980 7050 {}
N 980 7050 980 7110 {}
N 1020 7020 1020 7050 {}
N 1020 7050 1020 7080 {}
N 1020 6990 1050 6990 {}
N 1050 6990 1050 6960 {}
N 1020 7110 1050 7110 {}
N 1050 7110 1050 7140 {}
N 700 6890 700 7050 {}
N 700 7050 980 7050 {}
N 1020 7050 1080 7050 {}
N 180 7290 180 7350 {}
N 180 7350 180 7410 {}
N 220 7320 220 7350 {}
N 220 7350 220 7380 {}
N 400 7320 400 7350 {}
N 220 7350 400 7350 {}
N 220 7440 220 7460 {}
N 220 7460 220 7480 {}
N 220 7290 250 7290 {}
N 250 7290 250 7260 {}
N 400 7290 430 7290 {}
N 430 7290 430 7260 {}
N 220 7410 250 7410 {}
N 250 7410 250 7510 {}
N 250 7510 250 7540 {}
N 220 7510 250 7510 {}
N 20 7350 100 7350 {}
N 100 7350 180 7350 {}
N 580 7290 580 7350 {}
N 580 7350 580 7410 {}
N 620 7320 620 7350 {}
N 620 7350 620 7380 {}
N 620 7290 650 7290 {}
N 650 7290 650 7260 {}
N 620 7410 650 7410 {}
N 650 7410 650 7540 {}
N 620 7440 620 7540 {}
N 400 7350 500 7350 {}
N 500 7350 580 7350 {}
N 780 7290 780 7350 {}
N 780 7350 780 7410 {}
N 820 7320 820 7350 {}
N 820 7350 820 7380 {}
N 820 7290 850 7290 {}
N 850 7290 850 7260 {}
N 820 7410 850 7410 {}
N 850 7410 850 7540 {}
N 820 7440 820 7540 {}
N 620 7350 700 7350 {}
N 700 7350 780 7350 {}
N 820 7350 1200 7350 {}
N 700 7350 700 7590 {}
N 700 7590 1200 7590 {}
N 980 7690 980 7750 {}
N 980 7750 980 7810 {}
N 1020 7720 1020 7750 {}
N 1020 7750 1020 7780 {}
N 1020 7690 1050 7690 {}
N 1050 7690 1050 7660 {}
N 1020 7810 1050 7810 {}
N 1050 7810 1050 7840 {}
N 700 7590 700 7750 {}
N 700 7750 980 7750 {}
N 1020 7750 1080 7750 {}
N -300 -90 20 -90 {}
N 20 -90 50 -90 {}
N 50 -90 220 -90 {}
N 220 -90 250 -90 {}
N -100 90 20 90 {}
N 20 90 50 90 {}
N 50 90 220 90 {}
N 220 90 250 90 {}
N 250 90 360 90 {}
N -100 210 20 210 {}
N 20 210 50 210 {}
N 50 210 220 210 {}
N 220 210 250 210 {}
N -100 390 20 390 {}
N 20 390 50 390 {}
N 50 390 220 390 {}
N 220 390 250 390 {}
N 250 390 360 390 {}
N -100 510 20 510 {}
N 20 510 50 510 {}
N 50 510 220 510 {}
N 220 510 250 510 {}
N -100 690 20 690 {}
N 20 690 50 690 {}
N 50 690 220 690 {}
N 220 690 250 690 {}
N 250 690 360 690 {}
N -100 810 20 810 {}
N 20 810 50 810 {}
N 50 810 220 810 {}
N 220 810 250 810 {}
N -100 990 20 990 {}
N 20 990 50 990 {}
N 50 990 220 990 {}
N 220 990 250 990 {}
N 250 990 360 990 {}
N -100 1110 20 1110 {}
N 20 1110 50 1110 {}
N 50 1110 220 1110 {}
N 220 1110 250 1110 {}
N -100 1290 20 1290 {}
N 20 1290 50 1290 {}
N 50 1290 220 1290 {}
N 220 1290 250 1290 {}
N 250 1290 360 1290 {}
N -100 1410 20 1410 {}
N 20 1410 50 1410 {}
N 50 1410 220 1410 {}
N 220 1410 250 1410 {}
N -100 1590 20 1590 {}
N 20 1590 50 1590 {}
N 50 1590 220 1590 {}
N 220 1590 250 1590 {}
N 250 1590 360 1590 {}
N -100 1710 20 1710 {}
N 20 1710 50 1710 {}
N 50 1710 220 1710 {}
N 220 1710 250 1710 {}
N -100 1890 20 1890 {}
N 20 1890 50 1890 {}
N 50 1890 220 1890 {}
N 220 1890 250 1890 {}
N 250 1890 360 1890 {}
N -100 2010 20 2010 {}
N 20 2010 50 2010 {}
N 50 2010 220 2010 {}
N 220 2010 250 2010 {}
N -100 2190 20 2190 {}
N 20 2190 50 2190 {}
N 50 2190 220 2190 {}
N 220 2190 250 2190 {}
N 250 2190 360 2190 {}
N -100 2310 20 2310 {}
N 20 2310 50 2310 {}
N 50 2310 220 2310 {}
N 220 2310 250 2310 {}
N -100 2490 20 2490 {}
N 20 2490 50 2490 {}
N 50 2490 220 2490 {}
N 220 2490 250 2490 {}
N 250 2490 360 2490 {}
N -100 2610 20 2610 {}
N 20 2610 50 2610 {}
N 50 2610 220 2610 {}
N 220 2610 250 2610 {}
N -100 2790 20 2790 {}
N 20 2790 50 2790 {}
N 50 2790 220 2790 {}
N 220 2790 250 2790 {}
N 250 2790 360 2790 {}
N -100 2910 20 2910 {}
N 20 2910 50 2910 {}
N 50 2910 220 2910 {}
N 220 2910 250 2910 {}
N -100 3090 20 3090 {}
N 20 3090 50 3090 {}
N 50 3090 220 3090 {}
N 220 3090 250 3090 {}
N 250 3090 360 3090 {}
N -100 3210 20 3210 {}
N 20 3210 50 3210 {}
N 50 3210 220 3210 {}
N 220 3210 250 3210 {}
N -100 3390 20 3390 {}
N 20 3390 50 3390 {}
N 50 3390 220 3390 {}
N 220 3390 250 3390 {}
N 250 3390 360 3390 {}
N -100 3510 20 3510 {}
N 20 3510 50 3510 {}
N 50 3510 220 3510 {}
N 220 3510 250 3510 {}
N -100 3690 20 3690 {}
N 20 3690 50 3690 {}
N 50 3690 220 3690 {}
N 220 3690 250 3690 {}
N 250 3690 360 3690 {}
N -100 3810 20 3810 {}
N 20 3810 50 3810 {}
N 50 3810 220 3810 {}
N 220 3810 250 3810 {}
N -100 3990 20 3990 {}
N 20 3990 50 3990 {}
N 50 3990 220 3990 {}
N 220 3990 250 3990 {}
N 250 3990 360 3990 {}
N -100 4110 20 4110 {}
N 20 4110 50 4110 {}
N 50 4110 220 4110 {}
N 220 4110 250 4110 {}
N -100 4290 20 4290 {}
N 20 4290 50 4290 {}
N 50 4290 220 4290 {}
N 220 4290 250 4290 {}
N 250 4290 360 4290 {}
N -100 4410 20 4410 {}
N 20 4410 50 4410 {}
N 50 4410 220 4410 {}
N 220 4410 250 4410 {}
N -100 4590 20 4590 {}
N 20 4590 50 4590 {}
N 50 4590 220 4590 {}
N 220 4590 250 4590 {}
N 250 4590 360 4590 {}
N -100 4710 20 4710 {}
N 20 4710 50 4710 {}
N 50 4710 220 4710 {}
N 220 4710 250 4710 {}
N -100 4890 20 4890 {}
N 20 4890 50 4890 {}
N 50 4890 220 4890 {}
N 220 4890 250 4890 {}
N 250 4890 360 4890 {}
N -100 5010 20 5010 {}
N 20 5010 50 5010 {}
N 50 5010 220 5010 {}
N 220 5010 250 5010 {}
N -100 5190 20 5190 {}
N 20 5190 50 5190 {}
N 50 5190 220 5190 {}
N 220 5190 250 5190 {}
N 250 5190 360 5190 {}
N -100 5310 20 5310 {}
N 20 5310 50 5310 {}
N 50 5310 220 5310 {}
N 220 5310 250 5310 {}
N -100 5490 20 5490 {}
N 20 5490 50 5490 {}
N 50 5490 220 5490 {}
N 220 5490 250 5490 {}
N 250 5490 360 5490 {}
N -100 5660 20 5660 {}
N 20 5660 50 5660 {}
N 50 5660 220 5660 {}
N 220 5660 250 5660 {}
N 250 5660 420 5660 {}
N 420 5660 450 5660 {}
N 450 5660 620 5660 {}
N 620 5660 650 5660 {}
N -100 5840 20 5840 {}
N 20 5840 50 5840 {}
N 50 5840 220 5840 {}
N 220 5840 250 5840 {}
N 250 5840 420 5840 {}
N 420 5840 450 5840 {}
N 450 5840 620 5840 {}
N 620 5840 650 5840 {}
N 650 5840 760 5840 {}
N -100 5960 20 5960 {}
N 20 5960 50 5960 {}
N 50 5960 220 5960 {}
N 220 5960 250 5960 {}
N 250 5960 420 5960 {}
N 420 5960 450 5960 {}
N -100 6140 20 6140 {}
N 20 6140 50 6140 {}
N 50 6140 220 6140 {}
N 220 6140 250 6140 {}
N 250 6140 420 6140 {}
N 420 6140 450 6140 {}
N 450 6140 560 6140 {}
N 300 6210 420 6210 {}
N 420 6210 450 6210 {}
N 300 6390 420 6390 {}
N 420 6390 450 6390 {}
N 450 6390 560 6390 {}
N 100 6560 220 6560 {}
N 220 6560 250 6560 {}
N 250 6560 400 6560 {}
N 400 6560 430 6560 {}
N 430 6560 620 6560 {}
N 620 6560 650 6560 {}
N 650 6560 820 6560 {}
N 820 6560 850 6560 {}
N 100 6840 220 6840 {}
N 220 6840 250 6840 {}
N 250 6840 620 6840 {}
N 620 6840 650 6840 {}
N 650 6840 820 6840 {}
N 820 6840 850 6840 {}
N -100 7260 20 7260 {}
N 20 7260 50 7260 {}
N 50 7260 220 7260 {}
N 220 7260 250 7260 {}
N 250 7260 400 7260 {}
N 400 7260 430 7260 {}
N 430 7260 620 7260 {}
N 620 7260 650 7260 {}
N 650 7260 820 7260 {}
N 820 7260 850 7260 {}
N -300 7540 20 7540 {}
N 20 7540 50 7540 {}
N 50 7540 220 7540 {}
N 220 7540 250 7540 {}
N 250 7540 620 7540 {}
N 620 7540 650 7540 {}
N 650 7540 820 7540 {}
N 820 7540 850 7540 {}
N 900 6960 1020 6960 {}
N 1020 6960 1050 6960 {}
N 900 7140 1020 7140 {}
N 1020 7140 1050 7140 {}
N 900 7660 1020 7660 {}
N 1020 7660 1050 7660 {}
N 900 7840 1020 7840 {}
N 1020 7840 1050 7840 {}
T {complement drives the true stage} 0 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP1 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN1 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=MP2 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=MN2 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 360 60 0 0 {name=CW0 m=1 value=5f}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=MP3 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=MN3 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 240 0 0 {name=MP4 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 360 0 0 {name=MN4 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 360 360 0 0 {name=CW1 m=1 value=5f}
C {sky130_fd_pr/pfet_01v8.sym} 0 540 0 0 {name=MP5 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=MN5 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 540 0 0 {name=MP6 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 660 0 0 {name=MN6 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 360 660 0 0 {name=CW2 m=1 value=5f}
C {sky130_fd_pr/pfet_01v8.sym} 0 840 0 0 {name=MP7 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MN7 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 840 0 0 {name=MP8 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 960 0 0 {name=MN8 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 360 960 0 0 {name=CW3 m=1 value=5f}
C {sky130_fd_pr/pfet_01v8.sym} 0 1140 0 0 {name=MP9 W=5.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 1260 0 0 {name=MN9 W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 1140 0 0 {name=MP10 W=5.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 1260 0 0 {name=MN10 W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 360 1260 0 0 {name=CW4 m=1 value=5f}
C {sky130_fd_pr/pfet_01v8.sym} 0 1440 0 0 {name=MP11 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=MN11 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 1440 0 0 {name=MP12 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 1560 0 0 {name=MN12 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 360 1560 0 0 {name=CW5 m=1 value=5f}
C {sky130_fd_pr/pfet_01v8.sym} 0 1740 0 0 {name=MP13 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 1860 0 0 {name=MN13 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 1740 0 0 {name=MP14 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 1860 0 0 {name=MN14 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 360 1860 0 0 {name=CW6 m=1 value=5f}
C {sky130_fd_pr/pfet_01v8.sym} 0 2040 0 0 {name=MP15 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 2160 0 0 {name=MN15 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 2040 0 0 {name=MP16 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 2160 0 0 {name=MN16 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 360 2160 0 0 {name=CW7 m=1 value=5f}
C {sky130_fd_pr/pfet_01v8.sym} 0 2340 0 0 {name=MP17 W=5.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 2460 0 0 {name=MN17 W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 2340 0 0 {name=MP18 W=5.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 2460 0 0 {name=MN18 W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 360 2460 0 0 {name=CW8 m=1 value=5f}
C {sky130_fd_pr/pfet_01v8.sym} 0 2640 0 0 {name=MP19 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 2760 0 0 {name=MN19 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 2640 0 0 {name=MP20 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 2760 0 0 {name=MN20 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 360 2760 0 0 {name=CW9 m=1 value=5f}
C {sky130_fd_pr/pfet_01v8.sym} 0 2940 0 0 {name=MP21 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 3060 0 0 {name=MN21 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 2940 0 0 {name=MP22 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 3060 0 0 {name=MN22 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 360 3060 0 0 {name=CW10 m=1 value=5f}
C {sky130_fd_pr/pfet_01v8.sym} 0 3240 0 0 {name=MP23 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 3360 0 0 {name=MN23 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 3240 0 0 {name=MP24 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 3360 0 0 {name=MN24 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 360 3360 0 0 {name=CW11 m=1 value=5f}
C {sky130_fd_pr/pfet_01v8.sym} 0 3540 0 0 {name=MP25 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 3660 0 0 {name=MN25 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 3540 0 0 {name=MP26 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 3660 0 0 {name=MN26 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 360 3660 0 0 {name=CW12 m=1 value=5f}
C {sky130_fd_pr/pfet_01v8.sym} 0 3840 0 0 {name=MP27 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 3960 0 0 {name=MN27 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 3840 0 0 {name=MP28 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 3960 0 0 {name=MN28 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 360 3960 0 0 {name=CW13 m=1 value=5f}
C {sky130_fd_pr/pfet_01v8.sym} 0 4140 0 0 {name=MP29 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 4260 0 0 {name=MN29 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 4140 0 0 {name=MP30 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 4260 0 0 {name=MN30 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 360 4260 0 0 {name=CW14 m=1 value=5f}
C {sky130_fd_pr/pfet_01v8.sym} 0 4440 0 0 {name=MP31 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 4560 0 0 {name=MN31 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 4440 0 0 {name=MP32 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 4560 0 0 {name=MN32 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 360 4560 0 0 {name=CW15 m=1 value=5f}
C {sky130_fd_pr/pfet_01v8.sym} 0 4740 0 0 {name=MP33 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 4860 0 0 {name=MN33 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 4740 0 0 {name=MP34 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 4860 0 0 {name=MN34 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 360 4860 0 0 {name=CW16 m=1 value=5f}
C {sky130_fd_pr/pfet_01v8.sym} 0 5040 0 0 {name=MP35 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 5160 0 0 {name=MN35 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 5040 0 0 {name=MP36 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 5160 0 0 {name=MN36 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 360 5160 0 0 {name=CW17 m=1 value=5f}
C {sky130_fd_pr/pfet_01v8.sym} 0 5340 0 0 {name=MP37 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 5460 0 0 {name=MN37 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 5340 0 0 {name=MP38 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 5460 0 0 {name=MN38 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 360 5460 0 0 {name=CW18 m=1 value=5f}
T {about 0.4 ns behind the phases: long-channel stages} 0 5580 0 0 0.2 0.2 {}
T {drives 14 comparators} 600 5610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 5690 0 0 {name=MP39 W=0.84 L=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 5810 0 0 {name=MN39 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 5690 0 0 {name=MP40 W=0.84 L=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 5810 0 0 {name=MN40 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 5690 0 0 {name=MP41 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 5810 0 0 {name=MN41 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 5690 0 0 {name=MP42 W=12.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 5810 0 0 {name=MN42 W=6.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 100 5750 0 0 {name=l1 lab=cmp_d1}
C {lab_wire.sym} 300 5750 0 0 {name=l2 lab=cmp_d2}
C {lab_wire.sym} 500 5750 0 0 {name=l3 lab=cmp_d3}
C {capa.sym} 760 5810 0 0 {name=CWC m=1 value=30f}
T {track low while the comparators evaluate: 56 switch gates} 0 5880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 5990 0 0 {name=MP43 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 6110 0 0 {name=MN43 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 5990 0 0 {name=MP44 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 6110 0 0 {name=MN44 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 5990 0 0 {name=MP45 W=12.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 6110 0 0 {name=MN45 W=6.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 60 6050 0 0 {name=l4 lab=trk_d1}
C {lab_wire.sym} 300 6050 0 0 {name=l5 lab=trk_d2}
C {capa.sym} 560 6110 0 0 {name=CWT m=1 value=30f}
C {sky130_fd_pr/pfet_01v8.sym} 400 6240 0 0 {name=MP46 W=12.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 6360 0 0 {name=MN46 W=6.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 560 6360 0 0 {name=CWTB m=1 value=30f}
T {non-overlapping cmfb phases} 0 6480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 7290 0 0 {name=MP47 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 7410 0 0 {name=MN47 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 6590 0 0 {name=MPA48 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 380 6590 0 0 {name=MPB48 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 6710 0 0 {name=MNA48 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 6810 0 0 {name=MNB48 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 220 6760 0 0 {name=l6 lab=nand48}
C {lab_pin.sym} 360 6590 0 0 {name=l7 lab=ck2d}
C {lab_pin.sym} 180 6810 0 0 {name=l8 lab=ck2d}
C {sky130_fd_pr/pfet_01v8.sym} 600 6590 0 0 {name=MP49 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 6710 0 0 {name=MN49 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 500 6650 0 0 {name=l9 lab=ck1n}
C {sky130_fd_pr/pfet_01v8.sym} 800 6590 0 0 {name=MP50 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 6710 0 0 {name=MN50 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 6990 0 0 {name=MP51 W=0.84 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 7110 0 0 {name=MN51 W=0.42 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 7050 0 1 {name=l10 lab=ck1d}
T {0.3 um channel: non-overlap time} 960 7170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 7290 0 0 {name=MPA52 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 380 7290 0 0 {name=MPB52 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 7410 0 0 {name=MNA52 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 7510 0 0 {name=MNB52 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 220 7460 0 0 {name=l11 lab=nand52}
C {lab_pin.sym} 360 7290 0 0 {name=l12 lab=ck1d}
C {lab_pin.sym} 180 7510 0 0 {name=l13 lab=ck1d}
C {lab_wire.sym} 100 7350 0 0 {name=l14 lab=clkb}
C {sky130_fd_pr/pfet_01v8.sym} 600 7290 0 0 {name=MP53 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 7410 0 0 {name=MN53 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 500 7350 0 0 {name=l15 lab=ck2n}
C {sky130_fd_pr/pfet_01v8.sym} 800 7290 0 0 {name=MP54 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 7410 0 0 {name=MN54 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 7690 0 0 {name=MP55 W=0.84 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 7810 0 0 {name=MN55 W=0.42 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 7750 0 1 {name=l16 lab=ck2d}
C {lab_pin.sym} -100 90 0 0 {name=l17 lab=vss}
C {lab_pin.sym} -100 210 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} -100 390 0 0 {name=l19 lab=vss}
C {lab_pin.sym} -100 510 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} -100 690 0 0 {name=l21 lab=vss}
C {lab_pin.sym} -100 810 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} -100 990 0 0 {name=l23 lab=vss}
C {lab_pin.sym} -100 1110 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} -100 1290 0 0 {name=l25 lab=vss}
C {lab_pin.sym} -100 1410 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} -100 1590 0 0 {name=l27 lab=vss}
C {lab_pin.sym} -100 1710 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} -100 1890 0 0 {name=l29 lab=vss}
C {lab_pin.sym} -100 2010 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} -100 2190 0 0 {name=l31 lab=vss}
C {lab_pin.sym} -100 2310 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} -100 2490 0 0 {name=l33 lab=vss}
C {lab_pin.sym} -100 2610 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} -100 2790 0 0 {name=l35 lab=vss}
C {lab_pin.sym} -100 2910 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} -100 3090 0 0 {name=l37 lab=vss}
C {lab_pin.sym} -100 3210 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} -100 3390 0 0 {name=l39 lab=vss}
C {lab_pin.sym} -100 3510 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} -100 3690 0 0 {name=l41 lab=vss}
C {lab_pin.sym} -100 3810 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} -100 3990 0 0 {name=l43 lab=vss}
C {lab_pin.sym} -100 4110 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} -100 4290 0 0 {name=l45 lab=vss}
C {lab_pin.sym} -100 4410 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} -100 4590 0 0 {name=l47 lab=vss}
C {lab_pin.sym} -100 4710 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} -100 4890 0 0 {name=l49 lab=vss}
C {lab_pin.sym} -100 5010 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} -100 5190 0 0 {name=l51 lab=vss}
C {lab_pin.sym} -100 5310 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} -100 5490 0 0 {name=l53 lab=vss}
C {lab_pin.sym} -100 5660 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} -100 5840 0 0 {name=l55 lab=vss}
C {lab_pin.sym} -100 5960 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} -100 6140 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 300 6210 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 300 6390 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 100 6560 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 100 6840 0 0 {name=l61 lab=vss}
C {lab_pin.sym} -100 7260 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 900 6960 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 900 7140 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 900 7660 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 900 7840 0 0 {name=l66 lab=vss}
