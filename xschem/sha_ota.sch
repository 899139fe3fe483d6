v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=vip}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vin}
C {opin.sym} -400 160 0 0 {name=p5 lab=vop}
C {opin.sym} -400 200 0 0 {name=p6 lab=von}
C {ipin.sym} -400 240 0 0 {name=p7 lab=vcmo}
C {iopin.sym} -400 280 0 0 {name=p8 lab=ib}
C {ipin.sym} -400 320 0 0 {name=p9 lab=az}
C {ipin.sym} -400 360 0 0 {name=p10 lab=azb}
C {ipin.sym} -400 400 0 0 {name=p11 lab=ck1}
C {ipin.sym} -400 440 0 0 {name=p12 lab=ck1b}
C {ipin.sym} -400 480 0 0 {name=p13 lab=ck2}
C {ipin.sym} -400 520 0 0 {name=p14 lab=ck2b}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {20 ua reference diode} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=vbp}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M3 W=12 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l9 lab=vbp}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M4 W=12 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l13 lab=vbcn}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 920 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M5 W=0.6 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=vbcn}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=vbcn}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
T {weak diode sets sink vds} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M6 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=vbcp}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=ib}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M7 W=2.0 L=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l25 lab=vbcp}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=vbcp}
C {lab_pin.sym} 1820 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=vdd}
T {weak diode sets source vsd} 1740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=M8 W=372 L=0.5 nf=62 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l29 lab=tail}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=vbp}
C {lab_pin.sym} 2120 -30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=vdd}
T {560 ua tail, 20 ua diode times 31: low vdsat for bank b hold at ss 0 c} 2040 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=M9 W=160 L=0.5 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l33 lab=foldp}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=vip}
C {lab_pin.sym} 20 270 0 0 {name=l35 lab=tail}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=tail}
T {lvt, wide: small vsg keeps the tail saturated at input cm 0.85 v} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 300 0 0 {name=M10 W=160 L=0.5 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 330 0 0 {name=l37 lab=foldn}
C {lab_pin.sym} 280 300 0 0 {name=l38 lab=vin}
C {lab_pin.sym} 320 270 0 0 {name=l39 lab=tail}
C {lab_pin.sym} 320 300 0 0 {name=l40 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M11 W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l41 lab=foldp}
C {lab_pin.sym} 580 300 0 0 {name=l42 lab=ib}
C {lab_pin.sym} 620 330 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l44 lab=vss}
T {fixed half of the sink} 540 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=M12 W=52 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l45 lab=foldp}
C {lab_pin.sym} 880 300 0 0 {name=l46 lab=cmg}
C {lab_pin.sym} 920 330 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 920 300 0 0 {name=l48 lab=vss}
T {cmfb half of the sink} 840 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M13 W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l49 lab=foldn}
C {lab_pin.sym} 1180 300 0 0 {name=l50 lab=ib}
C {lab_pin.sym} 1220 330 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=M14 W=52 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l53 lab=foldn}
C {lab_pin.sym} 1480 300 0 0 {name=l54 lab=cmg}
C {lab_pin.sym} 1520 330 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1520 300 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=M15 W=24 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l57 lab=vop}
C {lab_pin.sym} 1780 300 0 0 {name=l58 lab=vbcn}
C {lab_pin.sym} 1820 330 0 0 {name=l59 lab=foldp}
C {lab_pin.sym} 1820 300 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=M16 W=24 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 270 0 0 {name=l61 lab=von}
C {lab_pin.sym} 2080 300 0 0 {name=l62 lab=vbcn}
C {lab_pin.sym} 2120 330 0 0 {name=l63 lab=foldn}
C {lab_pin.sym} 2120 300 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M17 W=120 L=0.5 nf=20 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l65 lab=srcp}
C {lab_pin.sym} -20 600 0 0 {name=l66 lab=vbp}
C {lab_pin.sym} 20 570 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l68 lab=vdd}
T {200 ua a side} -60 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=M18 W=120 L=0.5 nf=20 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 630 0 0 {name=l69 lab=srcn}
C {lab_pin.sym} 280 600 0 0 {name=l70 lab=vbp}
C {lab_pin.sym} 320 570 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 320 600 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=M19 W=48 L=0.3 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 630 0 0 {name=l73 lab=vop}
C {lab_pin.sym} 580 600 0 0 {name=l74 lab=vbcp}
C {lab_pin.sym} 620 570 0 0 {name=l75 lab=srcp}
C {lab_pin.sym} 620 600 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=M20 W=48 L=0.3 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 630 0 0 {name=l77 lab=von}
C {lab_pin.sym} 880 600 0 0 {name=l78 lab=vbcp}
C {lab_pin.sym} 920 570 0 0 {name=l79 lab=srcn}
C {lab_pin.sym} 920 600 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=M21 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l81 lab=vop}
C {lab_pin.sym} 1180 600 0 0 {name=l82 lab=az}
C {lab_pin.sym} 1220 630 0 0 {name=l83 lab=azp}
C {lab_pin.sym} 1220 600 0 0 {name=l84 lab=vss}
T {lvt, passes 0.8 v} 1140 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 600 0 0 {name=M22 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 630 0 0 {name=l85 lab=vop}
C {lab_pin.sym} 1480 600 0 0 {name=l86 lab=azb}
C {lab_pin.sym} 1520 570 0 0 {name=l87 lab=azp}
C {lab_pin.sym} 1520 600 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 600 0 0 {name=M23 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l89 lab=von}
C {lab_pin.sym} 1780 600 0 0 {name=l90 lab=az}
C {lab_pin.sym} 1820 630 0 0 {name=l91 lab=azn}
C {lab_pin.sym} 1820 600 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 600 0 0 {name=M24 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 630 0 0 {name=l93 lab=von}
C {lab_pin.sym} 2080 600 0 0 {name=l94 lab=azb}
C {lab_pin.sym} 2120 570 0 0 {name=l95 lab=azn}
C {lab_pin.sym} 2120 600 0 0 {name=l96 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l97 lab=cmc}
C {lab_pin.sym} 0 930 0 0 {name=l98 lab=vop}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 900 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 870 0 0 {name=l99 lab=cmc}
C {lab_pin.sym} 300 930 0 0 {name=l100 lab=von}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 900 0 0 {name=C3 model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 870 0 0 {name=l101 lab=rtp}
C {lab_pin.sym} 600 930 0 0 {name=l102 lab=rbp}
T {refresh cap, cc over 4} 540 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 900 0 0 {name=C4 model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 870 0 0 {name=l103 lab=rtn}
C {lab_pin.sym} 900 930 0 0 {name=l104 lab=rbn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 900 0 0 {name=M25 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l105 lab=rbp}
C {lab_pin.sym} 1180 900 0 0 {name=l106 lab=ck1}
C {lab_pin.sym} 1220 930 0 0 {name=l107 lab=vcmo}
C {lab_pin.sym} 1220 900 0 0 {name=l108 lab=vss}
T {lvt switches near 0.8 v} 1140 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 900 0 0 {name=M26 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 870 0 0 {name=l109 lab=rtp}
C {lab_pin.sym} 1480 900 0 0 {name=l110 lab=ck1}
C {lab_pin.sym} 1520 930 0 0 {name=l111 lab=ib}
C {lab_pin.sym} 1520 900 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 900 0 0 {name=M27 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 870 0 0 {name=l113 lab=rbp}
C {lab_pin.sym} 1780 900 0 0 {name=l114 lab=ck2}
C {lab_pin.sym} 1820 930 0 0 {name=l115 lab=vop}
C {lab_pin.sym} 1820 900 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 900 0 0 {name=M28 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 870 0 0 {name=l117 lab=rtp}
C {lab_pin.sym} 2080 900 0 0 {name=l118 lab=ck2}
C {lab_pin.sym} 2120 930 0 0 {name=l119 lab=cmc}
C {lab_pin.sym} 2120 900 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=M29 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l121 lab=rbn}
C {lab_pin.sym} -20 1200 0 0 {name=l122 lab=ck1}
C {lab_pin.sym} 20 1230 0 0 {name=l123 lab=vcmo}
C {lab_pin.sym} 20 1200 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1200 0 0 {name=M30 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l125 lab=rtn}
C {lab_pin.sym} 280 1200 0 0 {name=l126 lab=ck1}
C {lab_pin.sym} 320 1230 0 0 {name=l127 lab=ib}
C {lab_pin.sym} 320 1200 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1200 0 0 {name=M31 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l129 lab=rbn}
C {lab_pin.sym} 580 1200 0 0 {name=l130 lab=ck2}
C {lab_pin.sym} 620 1230 0 0 {name=l131 lab=von}
C {lab_pin.sym} 620 1200 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1200 0 0 {name=M32 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 1170 0 0 {name=l133 lab=rtn}
C {lab_pin.sym} 880 1200 0 0 {name=l134 lab=ck2}
C {lab_pin.sym} 920 1230 0 0 {name=l135 lab=cmc}
C {lab_pin.sym} 920 1200 0 0 {name=l136 lab=vss}
C {vsource.sym} 1200 1200 0 0 {name=V1 value=0 savecurrent=false}
C {lab_pin.sym} 1200 1170 0 0 {name=l137 lab=cmc}
C {lab_pin.sym} 1200 1230 0 0 {name=l138 lab=cmg}
T {cm loop break for sha_stb} 1140 1250 0 0 0.2 0.2 {}
C {vsource.sym} 2100 1200 0 0 {name=V2 value=0 savecurrent=false}
C {lab_pin.sym} 2100 1170 0 0 {name=l200 lab=azp}
C {lab_pin.sym} 2100 1230 0 0 {name=l201 lab=vip}
C {vsource.sym} 2400 1200 0 0 {name=V3 value=0 savecurrent=false}
C {lab_pin.sym} 2400 1170 0 0 {name=l202 lab=azn}
C {lab_pin.sym} 2400 1230 0 0 {name=l203 lab=vin}
T {auto-zero loop break for sha_stb} 2040 1250 0 0 0.2 0.2 {}
C {capa.sym} 1500 1200 0 0 {name=C5 m=1 value=5f}
C {lab_pin.sym} 1500 1170 0 0 {name=l139 lab=vop}
C {lab_pin.sym} 1500 1230 0 0 {name=l140 lab=vss}
T {wire load estimate} 1440 1250 0 0 0.2 0.2 {}
C {capa.sym} 1800 1200 0 0 {name=C6 m=1 value=5f}
C {lab_pin.sym} 1800 1170 0 0 {name=l141 lab=von}
C {lab_pin.sym} 1800 1230 0 0 {name=l142 lab=vss}
