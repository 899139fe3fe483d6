v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=l_a_smp}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=l_a_top}
C {ipin.sym} -400 0 0 0 {name=p6 lab=l_az}
C {ipin.sym} -400 40 0 0 {name=p7 lab=l_a_hold}
C {ipin.sym} -400 80 0 0 {name=p8 lab=l_a_rst}
C {ipin.sym} -400 120 0 0 {name=p9 lab=l_b_smp}
C {ipin.sym} -400 160 0 0 {name=p10 lab=l_b_tie}
C {ipin.sym} -400 200 0 0 {name=p11 lab=l_b_hold}
C {ipin.sym} -400 240 0 0 {name=p12 lab=l_b_rst}
C {ipin.sym} -400 280 0 0 {name=p13 lab=l_cs}
C {ipin.sym} -400 320 0 0 {name=p14 lab=l_c1}
C {ipin.sym} -400 360 0 0 {name=p15 lab=l_c2}
C {ipin.sym} -400 400 0 0 {name=p16 lab=l_ev}
C {ipin.sym} -400 440 0 0 {name=p17 lab=l_eaz}
C {ipin.sym} -400 480 0 0 {name=p18 lab=l_upd}
C {ipin.sym} -400 520 0 0 {name=p19 lab=l_ovr}
C {ipin.sym} -400 560 0 0 {name=p20 lab=l_ovp}
C {ipin.sym} -400 600 0 0 {name=p21 lab=l_ovn}
C {ipin.sym} -400 640 0 0 {name=p22 lab=l_cmp}
C {opin.sym} -400 680 0 0 {name=p23 lab=a_smp}
C {opin.sym} -400 720 0 0 {name=p24 lab=a_smpb}
C {opin.sym} -400 760 0 0 {name=p25 lab=sel}
C {opin.sym} -400 800 0 0 {name=p26 lab=selb}
C {opin.sym} -400 840 0 0 {name=p27 lab=a_top}
C {opin.sym} -400 880 0 0 {name=p28 lab=a_topb}
C {opin.sym} -400 920 0 0 {name=p29 lab=az}
C {opin.sym} -400 960 0 0 {name=p30 lab=azb}
C {opin.sym} -400 1000 0 0 {name=p31 lab=a_hold}
C {opin.sym} -400 1040 0 0 {name=p32 lab=a_holdb}
C {opin.sym} -400 1080 0 0 {name=p33 lab=a_rst}
C {opin.sym} -400 1120 0 0 {name=p34 lab=a_rstb}
C {opin.sym} -400 1160 0 0 {name=p35 lab=b_smp}
C {opin.sym} -400 1200 0 0 {name=p36 lab=b_smpb}
C {opin.sym} -400 1240 0 0 {name=p37 lab=b_tie}
C {opin.sym} -400 1280 0 0 {name=p38 lab=b_tieb}
C {opin.sym} -400 1320 0 0 {name=p39 lab=b_hold}
C {opin.sym} -400 1360 0 0 {name=p40 lab=b_holdb}
C {opin.sym} -400 1400 0 0 {name=p41 lab=b_rst}
C {opin.sym} -400 1440 0 0 {name=p42 lab=b_rstb}
C {opin.sym} -400 1480 0 0 {name=p43 lab=cs}
C {opin.sym} -400 1520 0 0 {name=p44 lab=csb}
C {opin.sym} -400 1560 0 0 {name=p45 lab=c1}
C {opin.sym} -400 1600 0 0 {name=p46 lab=c1b}
C {opin.sym} -400 1640 0 0 {name=p47 lab=c2}
C {opin.sym} -400 1680 0 0 {name=p48 lab=c2b}
C {opin.sym} -400 1720 0 0 {name=p49 lab=ev}
C {opin.sym} -400 1760 0 0 {name=p50 lab=evb}
C {opin.sym} -400 1800 0 0 {name=p51 lab=eaz}
C {opin.sym} -400 1840 0 0 {name=p52 lab=eazb}
C {opin.sym} -400 1880 0 0 {name=p53 lab=upd}
C {opin.sym} -400 1920 0 0 {name=p54 lab=updb}
C {opin.sym} -400 1960 0 0 {name=p55 lab=ovr}
C {opin.sym} -400 2000 0 0 {name=p56 lab=ovrb}
C {opin.sym} -400 2040 0 0 {name=p57 lab=ovp}
C {opin.sym} -400 2080 0 0 {name=p58 lab=ovpb}
C {opin.sym} -400 2120 0 0 {name=p59 lab=ovn}
C {opin.sym} -400 2160 0 0 {name=p60 lab=ovnb}
C {opin.sym} -400 2200 0 0 {name=p61 lab=cmpd}
C {opin.sym} -400 2240 0 0 {name=p62 lab=trk}
C {opin.sym} -400 2280 0 0 {name=p63 lab=trkb}
C {opin.sym} -400 2320 0 0 {name=p64 lab=ck1}
C {opin.sym} -400 2360 0 0 {name=p65 lab=ck1b}
C {opin.sym} -400 2400 0 0 {name=p66 lab=ck2}
C {opin.sym} -400 2440 0 0 {name=p67 lab=ck2b}
T {complement drives the true stage} 0 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP1 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -60 0 1 {name=l1 lab=l_a_smp}
C {lab_pin.sym} 20 -90 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -60 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -30 0 1 {name=l4 lab=a_smpb}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN1 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 60 0 1 {name=l5 lab=l_a_smp}
C {lab_pin.sym} 20 30 0 1 {name=l6 lab=a_smpb}
C {lab_pin.sym} 20 90 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=MP2 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -60 0 1 {name=l9 lab=a_smpb}
C {lab_pin.sym} 220 -90 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 220 -60 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 220 -30 0 1 {name=l12 lab=a_smp}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=MN2 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 60 0 1 {name=l13 lab=a_smpb}
C {lab_pin.sym} 220 30 0 1 {name=l14 lab=a_smp}
C {lab_pin.sym} 220 90 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 220 60 0 1 {name=l16 lab=vss}
C {capa.sym} 560 0 0 0 {name=CW0 m=1 value=5f}
C {lab_pin.sym} 560 -30 0 1 {name=l17 lab=a_smp}
C {lab_pin.sym} 560 30 0 1 {name=l18 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 340 0 0 {name=MP3 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 340 0 1 {name=l19 lab=l_a_smp}
C {lab_pin.sym} 20 310 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 20 340 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 20 370 0 1 {name=l22 lab=selb}
C {sky130_fd_pr/nfet_01v8.sym} 0 460 0 0 {name=MN3 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 460 0 1 {name=l23 lab=l_a_smp}
C {lab_pin.sym} 20 430 0 1 {name=l24 lab=selb}
C {lab_pin.sym} 20 490 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 20 460 0 1 {name=l26 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 340 0 0 {name=MP4 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 340 0 1 {name=l27 lab=selb}
C {lab_pin.sym} 220 310 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 220 340 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 220 370 0 1 {name=l30 lab=sel}
C {sky130_fd_pr/nfet_01v8.sym} 200 460 0 0 {name=MN4 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 460 0 1 {name=l31 lab=selb}
C {lab_pin.sym} 220 430 0 1 {name=l32 lab=sel}
C {lab_pin.sym} 220 490 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 220 460 0 1 {name=l34 lab=vss}
C {capa.sym} 560 400 0 0 {name=CW1 m=1 value=5f}
C {lab_pin.sym} 560 370 0 1 {name=l35 lab=sel}
C {lab_pin.sym} 560 430 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 740 0 0 {name=MP5 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 740 0 1 {name=l37 lab=l_a_top}
C {lab_pin.sym} 20 710 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 20 740 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 20 770 0 1 {name=l40 lab=a_topb}
C {sky130_fd_pr/nfet_01v8.sym} 0 860 0 0 {name=MN5 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 860 0 1 {name=l41 lab=l_a_top}
C {lab_pin.sym} 20 830 0 1 {name=l42 lab=a_topb}
C {lab_pin.sym} 20 890 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 20 860 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 740 0 0 {name=MP6 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 740 0 1 {name=l45 lab=a_topb}
C {lab_pin.sym} 220 710 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 220 740 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 220 770 0 1 {name=l48 lab=a_top}
C {sky130_fd_pr/nfet_01v8.sym} 200 860 0 0 {name=MN6 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 860 0 1 {name=l49 lab=a_topb}
C {lab_pin.sym} 220 830 0 1 {name=l50 lab=a_top}
C {lab_pin.sym} 220 890 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 220 860 0 1 {name=l52 lab=vss}
C {capa.sym} 560 800 0 0 {name=CW2 m=1 value=5f}
C {lab_pin.sym} 560 770 0 1 {name=l53 lab=a_top}
C {lab_pin.sym} 560 830 0 1 {name=l54 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1140 0 0 {name=MP7 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1140 0 1 {name=l55 lab=l_az}
C {lab_pin.sym} 20 1110 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 20 1140 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 20 1170 0 1 {name=l58 lab=azb}
C {sky130_fd_pr/nfet_01v8.sym} 0 1260 0 0 {name=MN7 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1260 0 1 {name=l59 lab=l_az}
C {lab_pin.sym} 20 1230 0 1 {name=l60 lab=azb}
C {lab_pin.sym} 20 1290 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 20 1260 0 1 {name=l62 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 1140 0 0 {name=MP8 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1140 0 1 {name=l63 lab=azb}
C {lab_pin.sym} 220 1110 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 220 1140 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 220 1170 0 1 {name=l66 lab=az}
C {sky130_fd_pr/nfet_01v8.sym} 200 1260 0 0 {name=MN8 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1260 0 1 {name=l67 lab=azb}
C {lab_pin.sym} 220 1230 0 1 {name=l68 lab=az}
C {lab_pin.sym} 220 1290 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 220 1260 0 1 {name=l70 lab=vss}
C {capa.sym} 560 1200 0 0 {name=CW3 m=1 value=5f}
C {lab_pin.sym} 560 1170 0 1 {name=l71 lab=az}
C {lab_pin.sym} 560 1230 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1540 0 0 {name=MP9 W=5.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1540 0 1 {name=l73 lab=l_a_hold}
C {lab_pin.sym} 20 1510 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 20 1540 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 20 1570 0 1 {name=l76 lab=a_holdb}
C {sky130_fd_pr/nfet_01v8.sym} 0 1660 0 0 {name=MN9 W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1660 0 1 {name=l77 lab=l_a_hold}
C {lab_pin.sym} 20 1630 0 1 {name=l78 lab=a_holdb}
C {lab_pin.sym} 20 1690 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 20 1660 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 1540 0 0 {name=MP10 W=5.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1540 0 1 {name=l81 lab=a_holdb}
C {lab_pin.sym} 220 1510 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 220 1540 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 220 1570 0 1 {name=l84 lab=a_hold}
C {sky130_fd_pr/nfet_01v8.sym} 200 1660 0 0 {name=MN10 W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1660 0 1 {name=l85 lab=a_holdb}
C {lab_pin.sym} 220 1630 0 1 {name=l86 lab=a_hold}
C {lab_pin.sym} 220 1690 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 220 1660 0 1 {name=l88 lab=vss}
C {capa.sym} 560 1600 0 0 {name=CW4 m=1 value=5f}
C {lab_pin.sym} 560 1570 0 1 {name=l89 lab=a_hold}
C {lab_pin.sym} 560 1630 0 1 {name=l90 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1940 0 0 {name=MP11 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1940 0 1 {name=l91 lab=l_a_rst}
C {lab_pin.sym} 20 1910 0 1 {name=l92 lab=vdd}
C {lab_pin.sym} 20 1940 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 20 1970 0 1 {name=l94 lab=a_rstb}
C {sky130_fd_pr/nfet_01v8.sym} 0 2060 0 0 {name=MN11 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2060 0 1 {name=l95 lab=l_a_rst}
C {lab_pin.sym} 20 2030 0 1 {name=l96 lab=a_rstb}
C {lab_pin.sym} 20 2090 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 20 2060 0 1 {name=l98 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 1940 0 0 {name=MP12 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1940 0 1 {name=l99 lab=a_rstb}
C {lab_pin.sym} 220 1910 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 220 1940 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 220 1970 0 1 {name=l102 lab=a_rst}
C {sky130_fd_pr/nfet_01v8.sym} 200 2060 0 0 {name=MN12 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 2060 0 1 {name=l103 lab=a_rstb}
C {lab_pin.sym} 220 2030 0 1 {name=l104 lab=a_rst}
C {lab_pin.sym} 220 2090 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 220 2060 0 1 {name=l106 lab=vss}
C {capa.sym} 560 2000 0 0 {name=CW5 m=1 value=5f}
C {lab_pin.sym} 560 1970 0 1 {name=l107 lab=a_rst}
C {lab_pin.sym} 560 2030 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2340 0 0 {name=MP13 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2340 0 1 {name=l109 lab=l_b_smp}
C {lab_pin.sym} 20 2310 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 20 2340 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 20 2370 0 1 {name=l112 lab=b_smpb}
C {sky130_fd_pr/nfet_01v8.sym} 0 2460 0 0 {name=MN13 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2460 0 1 {name=l113 lab=l_b_smp}
C {lab_pin.sym} 20 2430 0 1 {name=l114 lab=b_smpb}
C {lab_pin.sym} 20 2490 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 20 2460 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 2340 0 0 {name=MP14 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 2340 0 1 {name=l117 lab=b_smpb}
C {lab_pin.sym} 220 2310 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 220 2340 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 220 2370 0 1 {name=l120 lab=b_smp}
C {sky130_fd_pr/nfet_01v8.sym} 200 2460 0 0 {name=MN14 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 2460 0 1 {name=l121 lab=b_smpb}
C {lab_pin.sym} 220 2430 0 1 {name=l122 lab=b_smp}
C {lab_pin.sym} 220 2490 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 220 2460 0 1 {name=l124 lab=vss}
C {capa.sym} 560 2400 0 0 {name=CW6 m=1 value=5f}
C {lab_pin.sym} 560 2370 0 1 {name=l125 lab=b_smp}
C {lab_pin.sym} 560 2430 0 1 {name=l126 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2740 0 0 {name=MP15 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2740 0 1 {name=l127 lab=l_b_tie}
C {lab_pin.sym} 20 2710 0 1 {name=l128 lab=vdd}
C {lab_pin.sym} 20 2740 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 20 2770 0 1 {name=l130 lab=b_tieb}
C {sky130_fd_pr/nfet_01v8.sym} 0 2860 0 0 {name=MN15 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2860 0 1 {name=l131 lab=l_b_tie}
C {lab_pin.sym} 20 2830 0 1 {name=l132 lab=b_tieb}
C {lab_pin.sym} 20 2890 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 20 2860 0 1 {name=l134 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 2740 0 0 {name=MP16 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 2740 0 1 {name=l135 lab=b_tieb}
C {lab_pin.sym} 220 2710 0 1 {name=l136 lab=vdd}
C {lab_pin.sym} 220 2740 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 220 2770 0 1 {name=l138 lab=b_tie}
C {sky130_fd_pr/nfet_01v8.sym} 200 2860 0 0 {name=MN16 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 2860 0 1 {name=l139 lab=b_tieb}
C {lab_pin.sym} 220 2830 0 1 {name=l140 lab=b_tie}
C {lab_pin.sym} 220 2890 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 220 2860 0 1 {name=l142 lab=vss}
C {capa.sym} 560 2800 0 0 {name=CW7 m=1 value=5f}
C {lab_pin.sym} 560 2770 0 1 {name=l143 lab=b_tie}
C {lab_pin.sym} 560 2830 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 3140 0 0 {name=MP17 W=5.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 3140 0 1 {name=l145 lab=l_b_hold}
C {lab_pin.sym} 20 3110 0 1 {name=l146 lab=vdd}
C {lab_pin.sym} 20 3140 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 20 3170 0 1 {name=l148 lab=b_holdb}
C {sky130_fd_pr/nfet_01v8.sym} 0 3260 0 0 {name=MN17 W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 3260 0 1 {name=l149 lab=l_b_hold}
C {lab_pin.sym} 20 3230 0 1 {name=l150 lab=b_holdb}
C {lab_pin.sym} 20 3290 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 20 3260 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 3140 0 0 {name=MP18 W=5.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 3140 0 1 {name=l153 lab=b_holdb}
C {lab_pin.sym} 220 3110 0 1 {name=l154 lab=vdd}
C {lab_pin.sym} 220 3140 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 220 3170 0 1 {name=l156 lab=b_hold}
C {sky130_fd_pr/nfet_01v8.sym} 200 3260 0 0 {name=MN18 W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 3260 0 1 {name=l157 lab=b_holdb}
C {lab_pin.sym} 220 3230 0 1 {name=l158 lab=b_hold}
C {lab_pin.sym} 220 3290 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 220 3260 0 1 {name=l160 lab=vss}
C {capa.sym} 560 3200 0 0 {name=CW8 m=1 value=5f}
C {lab_pin.sym} 560 3170 0 1 {name=l161 lab=b_hold}
C {lab_pin.sym} 560 3230 0 1 {name=l162 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 3540 0 0 {name=MP19 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 3540 0 1 {name=l163 lab=l_b_rst}
C {lab_pin.sym} 20 3510 0 1 {name=l164 lab=vdd}
C {lab_pin.sym} 20 3540 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 20 3570 0 1 {name=l166 lab=b_rstb}
C {sky130_fd_pr/nfet_01v8.sym} 0 3660 0 0 {name=MN19 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 3660 0 1 {name=l167 lab=l_b_rst}
C {lab_pin.sym} 20 3630 0 1 {name=l168 lab=b_rstb}
C {lab_pin.sym} 20 3690 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 20 3660 0 1 {name=l170 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 3540 0 0 {name=MP20 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 3540 0 1 {name=l171 lab=b_rstb}
C {lab_pin.sym} 220 3510 0 1 {name=l172 lab=vdd}
C {lab_pin.sym} 220 3540 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 220 3570 0 1 {name=l174 lab=b_rst}
C {sky130_fd_pr/nfet_01v8.sym} 200 3660 0 0 {name=MN20 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 3660 0 1 {name=l175 lab=b_rstb}
C {lab_pin.sym} 220 3630 0 1 {name=l176 lab=b_rst}
C {lab_pin.sym} 220 3690 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 220 3660 0 1 {name=l178 lab=vss}
C {capa.sym} 560 3600 0 0 {name=CW9 m=1 value=5f}
C {lab_pin.sym} 560 3570 0 1 {name=l179 lab=b_rst}
C {lab_pin.sym} 560 3630 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 3940 0 0 {name=MP21 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 3940 0 1 {name=l181 lab=l_cs}
C {lab_pin.sym} 20 3910 0 1 {name=l182 lab=vdd}
C {lab_pin.sym} 20 3940 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 20 3970 0 1 {name=l184 lab=csb}
C {sky130_fd_pr/nfet_01v8.sym} 0 4060 0 0 {name=MN21 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 4060 0 1 {name=l185 lab=l_cs}
C {lab_pin.sym} 20 4030 0 1 {name=l186 lab=csb}
C {lab_pin.sym} 20 4090 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 20 4060 0 1 {name=l188 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 3940 0 0 {name=MP22 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 3940 0 1 {name=l189 lab=csb}
C {lab_pin.sym} 220 3910 0 1 {name=l190 lab=vdd}
C {lab_pin.sym} 220 3940 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 220 3970 0 1 {name=l192 lab=cs}
C {sky130_fd_pr/nfet_01v8.sym} 200 4060 0 0 {name=MN22 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 4060 0 1 {name=l193 lab=csb}
C {lab_pin.sym} 220 4030 0 1 {name=l194 lab=cs}
C {lab_pin.sym} 220 4090 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 220 4060 0 1 {name=l196 lab=vss}
C {capa.sym} 560 4000 0 0 {name=CW10 m=1 value=5f}
C {lab_pin.sym} 560 3970 0 1 {name=l197 lab=cs}
C {lab_pin.sym} 560 4030 0 1 {name=l198 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 4340 0 0 {name=MP23 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 4340 0 1 {name=l199 lab=l_c1}
C {lab_pin.sym} 20 4310 0 1 {name=l200 lab=vdd}
C {lab_pin.sym} 20 4340 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 20 4370 0 1 {name=l202 lab=c1b}
C {sky130_fd_pr/nfet_01v8.sym} 0 4460 0 0 {name=MN23 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 4460 0 1 {name=l203 lab=l_c1}
C {lab_pin.sym} 20 4430 0 1 {name=l204 lab=c1b}
C {lab_pin.sym} 20 4490 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 20 4460 0 1 {name=l206 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 4340 0 0 {name=MP24 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 4340 0 1 {name=l207 lab=c1b}
C {lab_pin.sym} 220 4310 0 1 {name=l208 lab=vdd}
C {lab_pin.sym} 220 4340 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 220 4370 0 1 {name=l210 lab=c1}
C {sky130_fd_pr/nfet_01v8.sym} 200 4460 0 0 {name=MN24 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 4460 0 1 {name=l211 lab=c1b}
C {lab_pin.sym} 220 4430 0 1 {name=l212 lab=c1}
C {lab_pin.sym} 220 4490 0 1 {name=l213 lab=vss}
C {lab_pin.sym} 220 4460 0 1 {name=l214 lab=vss}
C {capa.sym} 560 4400 0 0 {name=CW11 m=1 value=5f}
C {lab_pin.sym} 560 4370 0 1 {name=l215 lab=c1}
C {lab_pin.sym} 560 4430 0 1 {name=l216 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 4740 0 0 {name=MP25 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 4740 0 1 {name=l217 lab=l_c2}
C {lab_pin.sym} 20 4710 0 1 {name=l218 lab=vdd}
C {lab_pin.sym} 20 4740 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 20 4770 0 1 {name=l220 lab=c2b}
C {sky130_fd_pr/nfet_01v8.sym} 0 4860 0 0 {name=MN25 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 4860 0 1 {name=l221 lab=l_c2}
C {lab_pin.sym} 20 4830 0 1 {name=l222 lab=c2b}
C {lab_pin.sym} 20 4890 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 20 4860 0 1 {name=l224 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 4740 0 0 {name=MP26 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 4740 0 1 {name=l225 lab=c2b}
C {lab_pin.sym} 220 4710 0 1 {name=l226 lab=vdd}
C {lab_pin.sym} 220 4740 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 220 4770 0 1 {name=l228 lab=c2}
C {sky130_fd_pr/nfet_01v8.sym} 200 4860 0 0 {name=MN26 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 4860 0 1 {name=l229 lab=c2b}
C {lab_pin.sym} 220 4830 0 1 {name=l230 lab=c2}
C {lab_pin.sym} 220 4890 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 220 4860 0 1 {name=l232 lab=vss}
C {capa.sym} 560 4800 0 0 {name=CW12 m=1 value=5f}
C {lab_pin.sym} 560 4770 0 1 {name=l233 lab=c2}
C {lab_pin.sym} 560 4830 0 1 {name=l234 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 5140 0 0 {name=MP27 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 5140 0 1 {name=l235 lab=l_ev}
C {lab_pin.sym} 20 5110 0 1 {name=l236 lab=vdd}
C {lab_pin.sym} 20 5140 0 1 {name=l237 lab=vdd}
C {lab_pin.sym} 20 5170 0 1 {name=l238 lab=evb}
C {sky130_fd_pr/nfet_01v8.sym} 0 5260 0 0 {name=MN27 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 5260 0 1 {name=l239 lab=l_ev}
C {lab_pin.sym} 20 5230 0 1 {name=l240 lab=evb}
C {lab_pin.sym} 20 5290 0 1 {name=l241 lab=vss}
C {lab_pin.sym} 20 5260 0 1 {name=l242 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 5140 0 0 {name=MP28 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 5140 0 1 {name=l243 lab=evb}
C {lab_pin.sym} 220 5110 0 1 {name=l244 lab=vdd}
C {lab_pin.sym} 220 5140 0 1 {name=l245 lab=vdd}
C {lab_pin.sym} 220 5170 0 1 {name=l246 lab=ev}
C {sky130_fd_pr/nfet_01v8.sym} 200 5260 0 0 {name=MN28 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 5260 0 1 {name=l247 lab=evb}
C {lab_pin.sym} 220 5230 0 1 {name=l248 lab=ev}
C {lab_pin.sym} 220 5290 0 1 {name=l249 lab=vss}
C {lab_pin.sym} 220 5260 0 1 {name=l250 lab=vss}
C {capa.sym} 560 5200 0 0 {name=CW13 m=1 value=5f}
C {lab_pin.sym} 560 5170 0 1 {name=l251 lab=ev}
C {lab_pin.sym} 560 5230 0 1 {name=l252 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 5540 0 0 {name=MP29 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 5540 0 1 {name=l253 lab=l_eaz}
C {lab_pin.sym} 20 5510 0 1 {name=l254 lab=vdd}
C {lab_pin.sym} 20 5540 0 1 {name=l255 lab=vdd}
C {lab_pin.sym} 20 5570 0 1 {name=l256 lab=eazb}
C {sky130_fd_pr/nfet_01v8.sym} 0 5660 0 0 {name=MN29 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 5660 0 1 {name=l257 lab=l_eaz}
C {lab_pin.sym} 20 5630 0 1 {name=l258 lab=eazb}
C {lab_pin.sym} 20 5690 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 20 5660 0 1 {name=l260 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 5540 0 0 {name=MP30 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 5540 0 1 {name=l261 lab=eazb}
C {lab_pin.sym} 220 5510 0 1 {name=l262 lab=vdd}
C {lab_pin.sym} 220 5540 0 1 {name=l263 lab=vdd}
C {lab_pin.sym} 220 5570 0 1 {name=l264 lab=eaz}
C {sky130_fd_pr/nfet_01v8.sym} 200 5660 0 0 {name=MN30 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 5660 0 1 {name=l265 lab=eazb}
C {lab_pin.sym} 220 5630 0 1 {name=l266 lab=eaz}
C {lab_pin.sym} 220 5690 0 1 {name=l267 lab=vss}
C {lab_pin.sym} 220 5660 0 1 {name=l268 lab=vss}
C {capa.sym} 560 5600 0 0 {name=CW14 m=1 value=5f}
C {lab_pin.sym} 560 5570 0 1 {name=l269 lab=eaz}
C {lab_pin.sym} 560 5630 0 1 {name=l270 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 5940 0 0 {name=MP31 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 5940 0 1 {name=l271 lab=l_upd}
C {lab_pin.sym} 20 5910 0 1 {name=l272 lab=vdd}
C {lab_pin.sym} 20 5940 0 1 {name=l273 lab=vdd}
C {lab_pin.sym} 20 5970 0 1 {name=l274 lab=updb}
C {sky130_fd_pr/nfet_01v8.sym} 0 6060 0 0 {name=MN31 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 6060 0 1 {name=l275 lab=l_upd}
C {lab_pin.sym} 20 6030 0 1 {name=l276 lab=updb}
C {lab_pin.sym} 20 6090 0 1 {name=l277 lab=vss}
C {lab_pin.sym} 20 6060 0 1 {name=l278 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 5940 0 0 {name=MP32 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 5940 0 1 {name=l279 lab=updb}
C {lab_pin.sym} 220 5910 0 1 {name=l280 lab=vdd}
C {lab_pin.sym} 220 5940 0 1 {name=l281 lab=vdd}
C {lab_pin.sym} 220 5970 0 1 {name=l282 lab=upd}
C {sky130_fd_pr/nfet_01v8.sym} 200 6060 0 0 {name=MN32 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 6060 0 1 {name=l283 lab=updb}
C {lab_pin.sym} 220 6030 0 1 {name=l284 lab=upd}
C {lab_pin.sym} 220 6090 0 1 {name=l285 lab=vss}
C {lab_pin.sym} 220 6060 0 1 {name=l286 lab=vss}
C {capa.sym} 560 6000 0 0 {name=CW15 m=1 value=5f}
C {lab_pin.sym} 560 5970 0 1 {name=l287 lab=upd}
C {lab_pin.sym} 560 6030 0 1 {name=l288 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 6340 0 0 {name=MP33 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 6340 0 1 {name=l289 lab=l_ovr}
C {lab_pin.sym} 20 6310 0 1 {name=l290 lab=vdd}
C {lab_pin.sym} 20 6340 0 1 {name=l291 lab=vdd}
C {lab_pin.sym} 20 6370 0 1 {name=l292 lab=ovrb}
C {sky130_fd_pr/nfet_01v8.sym} 0 6460 0 0 {name=MN33 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 6460 0 1 {name=l293 lab=l_ovr}
C {lab_pin.sym} 20 6430 0 1 {name=l294 lab=ovrb}
C {lab_pin.sym} 20 6490 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 20 6460 0 1 {name=l296 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 6340 0 0 {name=MP34 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 6340 0 1 {name=l297 lab=ovrb}
C {lab_pin.sym} 220 6310 0 1 {name=l298 lab=vdd}
C {lab_pin.sym} 220 6340 0 1 {name=l299 lab=vdd}
C {lab_pin.sym} 220 6370 0 1 {name=l300 lab=ovr}
C {sky130_fd_pr/nfet_01v8.sym} 200 6460 0 0 {name=MN34 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 6460 0 1 {name=l301 lab=ovrb}
C {lab_pin.sym} 220 6430 0 1 {name=l302 lab=ovr}
C {lab_pin.sym} 220 6490 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 220 6460 0 1 {name=l304 lab=vss}
C {capa.sym} 560 6400 0 0 {name=CW16 m=1 value=5f}
C {lab_pin.sym} 560 6370 0 1 {name=l305 lab=ovr}
C {lab_pin.sym} 560 6430 0 1 {name=l306 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 6740 0 0 {name=MP35 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 6740 0 1 {name=l307 lab=l_ovp}
C {lab_pin.sym} 20 6710 0 1 {name=l308 lab=vdd}
C {lab_pin.sym} 20 6740 0 1 {name=l309 lab=vdd}
C {lab_pin.sym} 20 6770 0 1 {name=l310 lab=ovpb}
C {sky130_fd_pr/nfet_01v8.sym} 0 6860 0 0 {name=MN35 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 6860 0 1 {name=l311 lab=l_ovp}
C {lab_pin.sym} 20 6830 0 1 {name=l312 lab=ovpb}
C {lab_pin.sym} 20 6890 0 1 {name=l313 lab=vss}
C {lab_pin.sym} 20 6860 0 1 {name=l314 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 6740 0 0 {name=MP36 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 6740 0 1 {name=l315 lab=ovpb}
C {lab_pin.sym} 220 6710 0 1 {name=l316 lab=vdd}
C {lab_pin.sym} 220 6740 0 1 {name=l317 lab=vdd}
C {lab_pin.sym} 220 6770 0 1 {name=l318 lab=ovp}
C {sky130_fd_pr/nfet_01v8.sym} 200 6860 0 0 {name=MN36 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 6860 0 1 {name=l319 lab=ovpb}
C {lab_pin.sym} 220 6830 0 1 {name=l320 lab=ovp}
C {lab_pin.sym} 220 6890 0 1 {name=l321 lab=vss}
C {lab_pin.sym} 220 6860 0 1 {name=l322 lab=vss}
C {capa.sym} 560 6800 0 0 {name=CW17 m=1 value=5f}
C {lab_pin.sym} 560 6770 0 1 {name=l323 lab=ovp}
C {lab_pin.sym} 560 6830 0 1 {name=l324 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 7140 0 0 {name=MP37 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 7140 0 1 {name=l325 lab=l_ovn}
C {lab_pin.sym} 20 7110 0 1 {name=l326 lab=vdd}
C {lab_pin.sym} 20 7140 0 1 {name=l327 lab=vdd}
C {lab_pin.sym} 20 7170 0 1 {name=l328 lab=ovnb}
C {sky130_fd_pr/nfet_01v8.sym} 0 7260 0 0 {name=MN37 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 7260 0 1 {name=l329 lab=l_ovn}
C {lab_pin.sym} 20 7230 0 1 {name=l330 lab=ovnb}
C {lab_pin.sym} 20 7290 0 1 {name=l331 lab=vss}
C {lab_pin.sym} 20 7260 0 1 {name=l332 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 7140 0 0 {name=MP38 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 7140 0 1 {name=l333 lab=ovnb}
C {lab_pin.sym} 220 7110 0 1 {name=l334 lab=vdd}
C {lab_pin.sym} 220 7140 0 1 {name=l335 lab=vdd}
C {lab_pin.sym} 220 7170 0 1 {name=l336 lab=ovn}
C {sky130_fd_pr/nfet_01v8.sym} 200 7260 0 0 {name=MN38 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 7260 0 1 {name=l337 lab=ovnb}
C {lab_pin.sym} 220 7230 0 1 {name=l338 lab=ovn}
C {lab_pin.sym} 220 7290 0 1 {name=l339 lab=vss}
C {lab_pin.sym} 220 7260 0 1 {name=l340 lab=vss}
C {capa.sym} 560 7200 0 0 {name=CW18 m=1 value=5f}
C {lab_pin.sym} 560 7170 0 1 {name=l341 lab=ovn}
C {lab_pin.sym} 560 7230 0 1 {name=l342 lab=vss}
T {about 0.4 ns behind the phases: long-channel stages} 0 7450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 7540 0 0 {name=MP39 W=0.84 L=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 7540 0 1 {name=l343 lab=l_cmp}
C {lab_pin.sym} 20 7510 0 1 {name=l344 lab=vdd}
C {lab_pin.sym} 20 7540 0 1 {name=l345 lab=vdd}
C {lab_pin.sym} 20 7570 0 1 {name=l346 lab=cmp_d1}
C {sky130_fd_pr/nfet_01v8.sym} 0 7660 0 0 {name=MN39 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 7660 0 1 {name=l347 lab=l_cmp}
C {lab_pin.sym} 20 7630 0 1 {name=l348 lab=cmp_d1}
C {lab_pin.sym} 20 7690 0 1 {name=l349 lab=vss}
C {lab_pin.sym} 20 7660 0 1 {name=l350 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 7540 0 0 {name=MP40 W=0.84 L=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 7540 0 1 {name=l351 lab=cmp_d1}
C {lab_pin.sym} 220 7510 0 1 {name=l352 lab=vdd}
C {lab_pin.sym} 220 7540 0 1 {name=l353 lab=vdd}
C {lab_pin.sym} 220 7570 0 1 {name=l354 lab=cmp_d2}
C {sky130_fd_pr/nfet_01v8.sym} 200 7660 0 0 {name=MN40 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 7660 0 1 {name=l355 lab=cmp_d1}
C {lab_pin.sym} 220 7630 0 1 {name=l356 lab=cmp_d2}
C {lab_pin.sym} 220 7690 0 1 {name=l357 lab=vss}
C {lab_pin.sym} 220 7660 0 1 {name=l358 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 7540 0 0 {name=MP41 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 7540 0 1 {name=l359 lab=cmp_d2}
C {lab_pin.sym} 420 7510 0 1 {name=l360 lab=vdd}
C {lab_pin.sym} 420 7540 0 1 {name=l361 lab=vdd}
C {lab_pin.sym} 420 7570 0 1 {name=l362 lab=cmp_d3}
C {sky130_fd_pr/nfet_01v8.sym} 400 7660 0 0 {name=MN41 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 7660 0 1 {name=l363 lab=cmp_d2}
C {lab_pin.sym} 420 7630 0 1 {name=l364 lab=cmp_d3}
C {lab_pin.sym} 420 7690 0 1 {name=l365 lab=vss}
C {lab_pin.sym} 420 7660 0 1 {name=l366 lab=vss}
T {drives 14 comparators} 600 7450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 7540 0 0 {name=MP42 W=12.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 7540 0 1 {name=l367 lab=cmp_d3}
C {lab_pin.sym} 620 7510 0 1 {name=l368 lab=vdd}
C {lab_pin.sym} 620 7540 0 1 {name=l369 lab=vdd}
C {lab_pin.sym} 620 7570 0 1 {name=l370 lab=cmpd}
C {sky130_fd_pr/nfet_01v8.sym} 600 7660 0 0 {name=MN42 W=6.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 7660 0 1 {name=l371 lab=cmp_d3}
C {lab_pin.sym} 620 7630 0 1 {name=l372 lab=cmpd}
C {lab_pin.sym} 620 7690 0 1 {name=l373 lab=vss}
C {lab_pin.sym} 620 7660 0 1 {name=l374 lab=vss}
C {capa.sym} 760 7600 0 0 {name=CWC m=1 value=30f}
C {lab_pin.sym} 760 7570 0 1 {name=l375 lab=cmpd}
C {lab_pin.sym} 760 7630 0 1 {name=l376 lab=vss}
T {track low while the comparators evaluate: 56 switch gates} 0 7850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 7940 0 0 {name=MP43 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 7940 0 1 {name=l377 lab=l_cmp}
C {lab_pin.sym} 20 7910 0 1 {name=l378 lab=vdd}
C {lab_pin.sym} 20 7940 0 1 {name=l379 lab=vdd}
C {lab_pin.sym} 20 7970 0 1 {name=l380 lab=trk_d1}
C {sky130_fd_pr/nfet_01v8.sym} 0 8060 0 0 {name=MN43 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 8060 0 1 {name=l381 lab=l_cmp}
C {lab_pin.sym} 20 8030 0 1 {name=l382 lab=trk_d1}
C {lab_pin.sym} 20 8090 0 1 {name=l383 lab=vss}
C {lab_pin.sym} 20 8060 0 1 {name=l384 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 7940 0 0 {name=MP44 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 7940 0 1 {name=l385 lab=trk_d1}
C {lab_pin.sym} 220 7910 0 1 {name=l386 lab=vdd}
C {lab_pin.sym} 220 7940 0 1 {name=l387 lab=vdd}
C {lab_pin.sym} 220 7970 0 1 {name=l388 lab=trk_d2}
C {sky130_fd_pr/nfet_01v8.sym} 200 8060 0 0 {name=MN44 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 8060 0 1 {name=l389 lab=trk_d1}
C {lab_pin.sym} 220 8030 0 1 {name=l390 lab=trk_d2}
C {lab_pin.sym} 220 8090 0 1 {name=l391 lab=vss}
C {lab_pin.sym} 220 8060 0 1 {name=l392 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 7940 0 0 {name=MP45 W=12.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 7940 0 1 {name=l393 lab=trk_d2}
C {lab_pin.sym} 420 7910 0 1 {name=l394 lab=vdd}
C {lab_pin.sym} 420 7940 0 1 {name=l395 lab=vdd}
C {lab_pin.sym} 420 7970 0 1 {name=l396 lab=trk}
C {sky130_fd_pr/nfet_01v8.sym} 400 8060 0 0 {name=MN45 W=6.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 8060 0 1 {name=l397 lab=trk_d2}
C {lab_pin.sym} 420 8030 0 1 {name=l398 lab=trk}
C {lab_pin.sym} 420 8090 0 1 {name=l399 lab=vss}
C {lab_pin.sym} 420 8060 0 1 {name=l400 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 7940 0 0 {name=MP46 W=12.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 7940 0 1 {name=l401 lab=trk_d1}
C {lab_pin.sym} 620 7910 0 1 {name=l402 lab=vdd}
C {lab_pin.sym} 620 7940 0 1 {name=l403 lab=vdd}
C {lab_pin.sym} 620 7970 0 1 {name=l404 lab=trkb}
C {sky130_fd_pr/nfet_01v8.sym} 600 8060 0 0 {name=MN46 W=6.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 8060 0 1 {name=l405 lab=trk_d1}
C {lab_pin.sym} 620 8030 0 1 {name=l406 lab=trkb}
C {lab_pin.sym} 620 8090 0 1 {name=l407 lab=vss}
C {lab_pin.sym} 620 8060 0 1 {name=l408 lab=vss}
C {capa.sym} 760 8000 0 0 {name=CWT m=1 value=30f}
C {lab_pin.sym} 760 7970 0 1 {name=l409 lab=trk}
C {lab_pin.sym} 760 8030 0 1 {name=l410 lab=vss}
C {capa.sym} 860 8000 0 0 {name=CWTB m=1 value=30f}
C {lab_pin.sym} 860 7970 0 1 {name=l411 lab=trkb}
C {lab_pin.sym} 860 8030 0 1 {name=l412 lab=vss}
T {non-overlapping cmfb phases} 0 8250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 8340 0 0 {name=MP47 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 8340 0 1 {name=l413 lab=clk}
C {lab_pin.sym} 20 8310 0 1 {name=l414 lab=vdd}
C {lab_pin.sym} 20 8340 0 1 {name=l415 lab=vdd}
C {lab_pin.sym} 20 8370 0 1 {name=l416 lab=clkb}
C {sky130_fd_pr/nfet_01v8.sym} 0 8460 0 0 {name=MN47 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 8460 0 1 {name=l417 lab=clk}
C {lab_pin.sym} 20 8430 0 1 {name=l418 lab=clkb}
C {lab_pin.sym} 20 8490 0 1 {name=l419 lab=vss}
C {lab_pin.sym} 20 8460 0 1 {name=l420 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 8340 0 0 {name=MPA48 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 8340 0 1 {name=l421 lab=clk}
C {lab_pin.sym} 220 8310 0 1 {name=l422 lab=vdd}
C {lab_pin.sym} 220 8340 0 1 {name=l423 lab=vdd}
C {lab_pin.sym} 220 8370 0 1 {name=l424 lab=ck1n}
C {sky130_fd_pr/pfet_01v8.sym} 300 8340 0 0 {name=MPB48 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 8340 0 1 {name=l425 lab=ck2d}
C {lab_pin.sym} 320 8310 0 1 {name=l426 lab=vdd}
C {lab_pin.sym} 320 8340 0 1 {name=l427 lab=vdd}
C {lab_pin.sym} 320 8370 0 1 {name=l428 lab=ck1n}
C {sky130_fd_pr/nfet_01v8.sym} 200 8460 0 0 {name=MNA48 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 8460 0 1 {name=l429 lab=clk}
C {lab_pin.sym} 220 8430 0 1 {name=l430 lab=ck1n}
C {lab_pin.sym} 220 8490 0 1 {name=l431 lab=nand48}
C {lab_pin.sym} 220 8460 0 1 {name=l432 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 8560 0 0 {name=MNB48 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 8560 0 1 {name=l433 lab=ck2d}
C {lab_pin.sym} 220 8530 0 1 {name=l434 lab=nand48}
C {lab_pin.sym} 220 8590 0 1 {name=l435 lab=vss}
C {lab_pin.sym} 220 8560 0 1 {name=l436 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 450 8340 0 0 {name=MP49 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 430 8340 0 1 {name=l437 lab=ck1n}
C {lab_pin.sym} 470 8310 0 1 {name=l438 lab=vdd}
C {lab_pin.sym} 470 8340 0 1 {name=l439 lab=vdd}
C {lab_pin.sym} 470 8370 0 1 {name=l440 lab=ck1}
C {sky130_fd_pr/nfet_01v8.sym} 450 8460 0 0 {name=MN49 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 430 8460 0 1 {name=l441 lab=ck1n}
C {lab_pin.sym} 470 8430 0 1 {name=l442 lab=ck1}
C {lab_pin.sym} 470 8490 0 1 {name=l443 lab=vss}
C {lab_pin.sym} 470 8460 0 1 {name=l444 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 650 8340 0 0 {name=MP50 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 630 8340 0 1 {name=l445 lab=ck1}
C {lab_pin.sym} 670 8310 0 1 {name=l446 lab=vdd}
C {lab_pin.sym} 670 8340 0 1 {name=l447 lab=vdd}
C {lab_pin.sym} 670 8370 0 1 {name=l448 lab=ck1b}
C {sky130_fd_pr/nfet_01v8.sym} 650 8460 0 0 {name=MN50 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 630 8460 0 1 {name=l449 lab=ck1}
C {lab_pin.sym} 670 8430 0 1 {name=l450 lab=ck1b}
C {lab_pin.sym} 670 8490 0 1 {name=l451 lab=vss}
C {lab_pin.sym} 670 8460 0 1 {name=l452 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 850 8340 0 0 {name=MP51 W=0.84 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 830 8340 0 1 {name=l453 lab=ck1}
C {lab_pin.sym} 870 8310 0 1 {name=l454 lab=vdd}
C {lab_pin.sym} 870 8340 0 1 {name=l455 lab=vdd}
C {lab_pin.sym} 870 8370 0 1 {name=l456 lab=ck1d}
C {sky130_fd_pr/nfet_01v8.sym} 850 8460 0 0 {name=MN51 W=0.42 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 830 8460 0 1 {name=l457 lab=ck1}
C {lab_pin.sym} 870 8430 0 1 {name=l458 lab=ck1d}
C {lab_pin.sym} 870 8490 0 1 {name=l459 lab=vss}
C {lab_pin.sym} 870 8460 0 1 {name=l460 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1050 8340 0 0 {name=MPA52 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1030 8340 0 1 {name=l461 lab=clkb}
C {lab_pin.sym} 1070 8310 0 1 {name=l462 lab=vdd}
C {lab_pin.sym} 1070 8340 0 1 {name=l463 lab=vdd}
C {lab_pin.sym} 1070 8370 0 1 {name=l464 lab=ck2n}
C {sky130_fd_pr/pfet_01v8.sym} 1150 8340 0 0 {name=MPB52 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1130 8340 0 1 {name=l465 lab=ck1d}
C {lab_pin.sym} 1170 8310 0 1 {name=l466 lab=vdd}
C {lab_pin.sym} 1170 8340 0 1 {name=l467 lab=vdd}
C {lab_pin.sym} 1170 8370 0 1 {name=l468 lab=ck2n}
C {sky130_fd_pr/nfet_01v8.sym} 1050 8460 0 0 {name=MNA52 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1030 8460 0 1 {name=l469 lab=clkb}
C {lab_pin.sym} 1070 8430 0 1 {name=l470 lab=ck2n}
C {lab_pin.sym} 1070 8490 0 1 {name=l471 lab=nand52}
C {lab_pin.sym} 1070 8460 0 1 {name=l472 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1050 8560 0 0 {name=MNB52 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1030 8560 0 1 {name=l473 lab=ck1d}
C {lab_pin.sym} 1070 8530 0 1 {name=l474 lab=nand52}
C {lab_pin.sym} 1070 8590 0 1 {name=l475 lab=vss}
C {lab_pin.sym} 1070 8560 0 1 {name=l476 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 8340 0 0 {name=MP53 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 8340 0 1 {name=l477 lab=ck2n}
C {lab_pin.sym} 1320 8310 0 1 {name=l478 lab=vdd}
C {lab_pin.sym} 1320 8340 0 1 {name=l479 lab=vdd}
C {lab_pin.sym} 1320 8370 0 1 {name=l480 lab=ck2}
C {sky130_fd_pr/nfet_01v8.sym} 1300 8460 0 0 {name=MN53 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 8460 0 1 {name=l481 lab=ck2n}
C {lab_pin.sym} 1320 8430 0 1 {name=l482 lab=ck2}
C {lab_pin.sym} 1320 8490 0 1 {name=l483 lab=vss}
C {lab_pin.sym} 1320 8460 0 1 {name=l484 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 8340 0 0 {name=MP54 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 8340 0 1 {name=l485 lab=ck2}
C {lab_pin.sym} 1520 8310 0 1 {name=l486 lab=vdd}
C {lab_pin.sym} 1520 8340 0 1 {name=l487 lab=vdd}
C {lab_pin.sym} 1520 8370 0 1 {name=l488 lab=ck2b}
C {sky130_fd_pr/nfet_01v8.sym} 1500 8460 0 0 {name=MN54 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 8460 0 1 {name=l489 lab=ck2}
C {lab_pin.sym} 1520 8430 0 1 {name=l490 lab=ck2b}
C {lab_pin.sym} 1520 8490 0 1 {name=l491 lab=vss}
C {lab_pin.sym} 1520 8460 0 1 {name=l492 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 8340 0 0 {name=MP55 W=0.84 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 8340 0 1 {name=l493 lab=ck2}
C {lab_pin.sym} 1720 8310 0 1 {name=l494 lab=vdd}
C {lab_pin.sym} 1720 8340 0 1 {name=l495 lab=vdd}
C {lab_pin.sym} 1720 8370 0 1 {name=l496 lab=ck2d}
C {sky130_fd_pr/nfet_01v8.sym} 1700 8460 0 0 {name=MN55 W=0.42 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 8460 0 1 {name=l497 lab=ck2}
C {lab_pin.sym} 1720 8430 0 1 {name=l498 lab=ck2d}
C {lab_pin.sym} 1720 8490 0 1 {name=l499 lab=vss}
C {lab_pin.sym} 1720 8460 0 1 {name=l500 lab=vss}
