v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=rop}
C {ipin.sym} -400 120 0 0 {name=p4 lab=ron}
C {ipin.sym} -400 160 0 0 {name=p5 lab=dacp}
C {ipin.sym} -400 200 0 0 {name=p6 lab=dacn}
C {iopin.sym} -400 240 0 0 {name=p7 lab=bp}
C {iopin.sym} -400 280 0 0 {name=p8 lab=bn}
C {ipin.sym} -400 320 0 0 {name=p9 lab=vcm}
C {ipin.sym} -400 360 0 0 {name=p10 lab=vrefp}
C {ipin.sym} -400 400 0 0 {name=p11 lab=vrefn}
C {opin.sym} -400 440 0 0 {name=p12 lab=eip}
C {opin.sym} -400 480 0 0 {name=p13 lab=ein}
C {ipin.sym} -400 520 0 0 {name=p14 lab=cs}
C {ipin.sym} -400 560 0 0 {name=p15 lab=csb}
C {ipin.sym} -400 600 0 0 {name=p16 lab=c1}
C {ipin.sym} -400 640 0 0 {name=p17 lab=c1b}
C {ipin.sym} -400 680 0 0 {name=p18 lab=c2}
C {ipin.sym} -400 720 0 0 {name=p19 lab=c2b}
C {ipin.sym} -400 760 0 0 {name=p20 lab=ev}
C {ipin.sym} -400 800 0 0 {name=p21 lab=evb}
C {ipin.sym} -400 840 0 0 {name=p22 lab=tie}
C {ipin.sym} -400 880 0 0 {name=p23 lab=tieb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=dacp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=cs}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=bp}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {lvt: dac levels are mid rail} 40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 0 0 0 {name=M2 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 30 0 0 {name=l5 lab=dacp}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=csb}
C {lab_pin.sym} 340 -30 0 0 {name=l7 lab=bp}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 0 0 0 {name=M3 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=dacn}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=cs}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=bn}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 0 0 0 {name=M4 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 30 0 0 {name=l13 lab=dacn}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=csb}
C {lab_pin.sym} 980 -30 0 0 {name=l15 lab=bn}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 0 0 0 {name=M5 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=rop}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=c1}
C {lab_pin.sym} 1300 30 0 0 {name=l19 lab=a1p}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=vss}
T {lvt: same as bank b input switch} 1320 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=M6 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l21 lab=rop}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=c1b}
C {lab_pin.sym} 1620 -30 0 0 {name=l23 lab=a1p}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 0 0 0 {name=M7 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 0 {name=l25 lab=ron}
C {lab_pin.sym} 1900 0 0 0 {name=l26 lab=c1}
C {lab_pin.sym} 1940 30 0 0 {name=l27 lab=a1n}
C {lab_pin.sym} 1940 0 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 0 0 0 {name=M8 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2260 30 0 0 {name=l29 lab=ron}
C {lab_pin.sym} 2220 0 0 0 {name=l30 lab=c1b}
C {lab_pin.sym} 2260 -30 0 0 {name=l31 lab=a1n}
C {lab_pin.sym} 2260 0 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 240 0 0 {name=M9 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l33 lab=rop}
C {lab_pin.sym} -20 240 0 0 {name=l34 lab=c2}
C {lab_pin.sym} 20 270 0 0 {name=l35 lab=a2p}
C {lab_pin.sym} 20 240 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 240 0 0 {name=M10 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 270 0 0 {name=l37 lab=rop}
C {lab_pin.sym} 300 240 0 0 {name=l38 lab=c2b}
C {lab_pin.sym} 340 210 0 0 {name=l39 lab=a2p}
C {lab_pin.sym} 340 240 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 240 0 0 {name=M11 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 210 0 0 {name=l41 lab=ron}
C {lab_pin.sym} 620 240 0 0 {name=l42 lab=c2}
C {lab_pin.sym} 660 270 0 0 {name=l43 lab=a2n}
C {lab_pin.sym} 660 240 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 240 0 0 {name=M12 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 270 0 0 {name=l45 lab=ron}
C {lab_pin.sym} 940 240 0 0 {name=l46 lab=c2b}
C {lab_pin.sym} 980 210 0 0 {name=l47 lab=a2n}
C {lab_pin.sym} 980 240 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 240 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 210 0 0 {name=l49 lab=t1p}
C {lab_pin.sym} 1280 270 0 0 {name=l50 lab=a1p}
T {equal to cs} 1320 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 240 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 210 0 0 {name=l51 lab=t1n}
C {lab_pin.sym} 1600 270 0 0 {name=l52 lab=a1n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 240 0 0 {name=C3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1920 210 0 0 {name=l53 lab=t2n}
C {lab_pin.sym} 1920 270 0 0 {name=l54 lab=a2p}
T {second frame, crossed} 1960 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 240 0 0 {name=C4 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2240 210 0 0 {name=l55 lab=t2p}
C {lab_pin.sym} 2240 270 0 0 {name=l56 lab=a2n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 480 0 0 {name=M13 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l57 lab=t1p}
C {lab_pin.sym} -20 480 0 0 {name=l58 lab=s1}
C {lab_pin.sym} 20 510 0 0 {name=l59 lab=vcm}
C {lab_pin.sym} 20 480 0 0 {name=l60 lab=vss}
T {same as bank b tie switch} 40 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 480 0 0 {name=M14 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 510 0 0 {name=l61 lab=t1p}
C {lab_pin.sym} 300 480 0 0 {name=l62 lab=s1b}
C {lab_pin.sym} 340 450 0 0 {name=l63 lab=vcm}
C {lab_pin.sym} 340 480 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 480 0 0 {name=M15 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 450 0 0 {name=l65 lab=t1n}
C {lab_pin.sym} 620 480 0 0 {name=l66 lab=s1}
C {lab_pin.sym} 660 510 0 0 {name=l67 lab=vcm}
C {lab_pin.sym} 660 480 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 480 0 0 {name=M16 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 510 0 0 {name=l69 lab=t1n}
C {lab_pin.sym} 940 480 0 0 {name=l70 lab=s1b}
C {lab_pin.sym} 980 450 0 0 {name=l71 lab=vcm}
C {lab_pin.sym} 980 480 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 480 0 0 {name=M17 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 450 0 0 {name=l73 lab=t2p}
C {lab_pin.sym} 1260 480 0 0 {name=l74 lab=s2}
C {lab_pin.sym} 1300 510 0 0 {name=l75 lab=vcm}
C {lab_pin.sym} 1300 480 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 480 0 0 {name=M18 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 510 0 0 {name=l77 lab=t2p}
C {lab_pin.sym} 1580 480 0 0 {name=l78 lab=s2b}
C {lab_pin.sym} 1620 450 0 0 {name=l79 lab=vcm}
C {lab_pin.sym} 1620 480 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 480 0 0 {name=M19 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 450 0 0 {name=l81 lab=t2n}
C {lab_pin.sym} 1900 480 0 0 {name=l82 lab=s2}
C {lab_pin.sym} 1940 510 0 0 {name=l83 lab=vcm}
C {lab_pin.sym} 1940 480 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 480 0 0 {name=M20 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2260 510 0 0 {name=l85 lab=t2n}
C {lab_pin.sym} 2220 480 0 0 {name=l86 lab=s2b}
C {lab_pin.sym} 2260 450 0 0 {name=l87 lab=vcm}
C {lab_pin.sym} 2260 480 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 720 0 0 {name=M21 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l89 lab=t1p}
C {lab_pin.sym} -20 720 0 0 {name=l90 lab=ev}
C {lab_pin.sym} 20 750 0 0 {name=l91 lab=eip}
C {lab_pin.sym} 20 720 0 0 {name=l92 lab=vss}
T {tops onto the summing nodes} 40 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 720 0 0 {name=M22 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 750 0 0 {name=l93 lab=t1p}
C {lab_pin.sym} 300 720 0 0 {name=l94 lab=evb}
C {lab_pin.sym} 340 690 0 0 {name=l95 lab=eip}
C {lab_pin.sym} 340 720 0 0 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 720 0 0 {name=M23 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 690 0 0 {name=l97 lab=t2p}
C {lab_pin.sym} 620 720 0 0 {name=l98 lab=ev}
C {lab_pin.sym} 660 750 0 0 {name=l99 lab=eip}
C {lab_pin.sym} 660 720 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 720 0 0 {name=M24 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 750 0 0 {name=l101 lab=t2p}
C {lab_pin.sym} 940 720 0 0 {name=l102 lab=evb}
C {lab_pin.sym} 980 690 0 0 {name=l103 lab=eip}
C {lab_pin.sym} 980 720 0 0 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 720 0 0 {name=M25 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 690 0 0 {name=l105 lab=t1n}
C {lab_pin.sym} 1260 720 0 0 {name=l106 lab=ev}
C {lab_pin.sym} 1300 750 0 0 {name=l107 lab=ein}
C {lab_pin.sym} 1300 720 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 720 0 0 {name=M26 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 750 0 0 {name=l109 lab=t1n}
C {lab_pin.sym} 1580 720 0 0 {name=l110 lab=evb}
C {lab_pin.sym} 1620 690 0 0 {name=l111 lab=ein}
C {lab_pin.sym} 1620 720 0 0 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 720 0 0 {name=M27 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 690 0 0 {name=l113 lab=t2n}
C {lab_pin.sym} 1900 720 0 0 {name=l114 lab=ev}
C {lab_pin.sym} 1940 750 0 0 {name=l115 lab=ein}
C {lab_pin.sym} 1940 720 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 720 0 0 {name=M28 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2260 750 0 0 {name=l117 lab=t2n}
C {lab_pin.sym} 2220 720 0 0 {name=l118 lab=evb}
C {lab_pin.sym} 2260 690 0 0 {name=l119 lab=ein}
C {lab_pin.sym} 2260 720 0 0 {name=l120 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=M29 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 990 0 0 {name=l121 lab=s1b}
C {lab_pin.sym} -20 960 0 0 {name=l122 lab=tie}
C {lab_pin.sym} 20 930 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 20 960 0 0 {name=l124 lab=vdd}
T {tie gated by the frame} 40 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 960 0 0 {name=M30 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 990 0 0 {name=l125 lab=s1b}
C {lab_pin.sym} 300 960 0 0 {name=l126 lab=c1}
C {lab_pin.sym} 340 930 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 340 960 0 0 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 640 960 0 0 {name=M31 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 930 0 0 {name=l129 lab=s1b}
C {lab_pin.sym} 620 960 0 0 {name=l130 lab=tie}
C {lab_pin.sym} 660 990 0 0 {name=l131 lab=y1}
C {lab_pin.sym} 660 960 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 960 0 0 {name=M32 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 930 0 0 {name=l133 lab=y1}
C {lab_pin.sym} 940 960 0 0 {name=l134 lab=c1}
C {lab_pin.sym} 980 990 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 980 960 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1280 960 0 0 {name=M33 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 990 0 0 {name=l137 lab=s1}
C {lab_pin.sym} 1260 960 0 0 {name=l138 lab=s1b}
C {lab_pin.sym} 1300 930 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 1300 960 0 0 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 960 0 0 {name=M34 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 930 0 0 {name=l141 lab=s1}
C {lab_pin.sym} 1580 960 0 0 {name=l142 lab=s1b}
C {lab_pin.sym} 1620 990 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1620 960 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1920 960 0 0 {name=M35 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 990 0 0 {name=l145 lab=s2b}
C {lab_pin.sym} 1900 960 0 0 {name=l146 lab=tie}
C {lab_pin.sym} 1940 930 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 1940 960 0 0 {name=l148 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2240 960 0 0 {name=M36 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 990 0 0 {name=l149 lab=s2b}
C {lab_pin.sym} 2220 960 0 0 {name=l150 lab=c2}
C {lab_pin.sym} 2260 930 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 2260 960 0 0 {name=l152 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M37 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l153 lab=s2b}
C {lab_pin.sym} -20 1200 0 0 {name=l154 lab=tie}
C {lab_pin.sym} 20 1230 0 0 {name=l155 lab=y2}
C {lab_pin.sym} 20 1200 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 1200 0 0 {name=M38 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1170 0 0 {name=l157 lab=y2}
C {lab_pin.sym} 300 1200 0 0 {name=l158 lab=c2}
C {lab_pin.sym} 340 1230 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 340 1200 0 0 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 640 1200 0 0 {name=M39 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1230 0 0 {name=l161 lab=s2}
C {lab_pin.sym} 620 1200 0 0 {name=l162 lab=s2b}
C {lab_pin.sym} 660 1170 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 660 1200 0 0 {name=l164 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 960 1200 0 0 {name=M40 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1170 0 0 {name=l165 lab=s2}
C {lab_pin.sym} 940 1200 0 0 {name=l166 lab=s2b}
C {lab_pin.sym} 980 1230 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 980 1200 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 1200 0 0 {name=M41 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 1170 0 0 {name=l169 lab=a1p}
C {lab_pin.sym} 1260 1200 0 0 {name=l170 lab=ev}
C {lab_pin.sym} 1300 1230 0 0 {name=l171 lab=vrefp}
C {lab_pin.sym} 1300 1200 0 0 {name=l172 lab=vss}
T {refs replace the samples} 1320 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1200 0 0 {name=M42 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1230 0 0 {name=l173 lab=a1p}
C {lab_pin.sym} 1580 1200 0 0 {name=l174 lab=evb}
C {lab_pin.sym} 1620 1170 0 0 {name=l175 lab=vrefp}
C {lab_pin.sym} 1620 1200 0 0 {name=l176 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 1200 0 0 {name=M43 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 1170 0 0 {name=l177 lab=a2n}
C {lab_pin.sym} 1900 1200 0 0 {name=l178 lab=ev}
C {lab_pin.sym} 1940 1230 0 0 {name=l179 lab=vrefp}
C {lab_pin.sym} 1940 1200 0 0 {name=l180 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 1200 0 0 {name=M44 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2260 1230 0 0 {name=l181 lab=a2n}
C {lab_pin.sym} 2220 1200 0 0 {name=l182 lab=evb}
C {lab_pin.sym} 2260 1170 0 0 {name=l183 lab=vrefp}
C {lab_pin.sym} 2260 1200 0 0 {name=l184 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1440 0 0 {name=M45 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1410 0 0 {name=l185 lab=a1n}
C {lab_pin.sym} -20 1440 0 0 {name=l186 lab=ev}
C {lab_pin.sym} 20 1470 0 0 {name=l187 lab=vrefn}
C {lab_pin.sym} 20 1440 0 0 {name=l188 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 1440 0 0 {name=M46 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 1470 0 0 {name=l189 lab=a1n}
C {lab_pin.sym} 300 1440 0 0 {name=l190 lab=evb}
C {lab_pin.sym} 340 1410 0 0 {name=l191 lab=vrefn}
C {lab_pin.sym} 340 1440 0 0 {name=l192 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 1440 0 0 {name=M47 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 1410 0 0 {name=l193 lab=a2p}
C {lab_pin.sym} 620 1440 0 0 {name=l194 lab=ev}
C {lab_pin.sym} 660 1470 0 0 {name=l195 lab=vrefn}
C {lab_pin.sym} 660 1440 0 0 {name=l196 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 1440 0 0 {name=M48 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 1470 0 0 {name=l197 lab=a2p}
C {lab_pin.sym} 940 1440 0 0 {name=l198 lab=evb}
C {lab_pin.sym} 980 1410 0 0 {name=l199 lab=vrefn}
C {lab_pin.sym} 980 1440 0 0 {name=l200 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 1440 0 0 {name=M49 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 1410 0 0 {name=l201 lab=eip}
C {lab_pin.sym} 1260 1440 0 0 {name=l202 lab=tie}
C {lab_pin.sym} 1300 1470 0 0 {name=l203 lab=vcm}
C {lab_pin.sym} 1300 1440 0 0 {name=l204 lab=vss}
T {summing nodes held at vcm} 1320 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1440 0 0 {name=M50 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 0 {name=l205 lab=eip}
C {lab_pin.sym} 1580 1440 0 0 {name=l206 lab=tieb}
C {lab_pin.sym} 1620 1410 0 0 {name=l207 lab=vcm}
C {lab_pin.sym} 1620 1440 0 0 {name=l208 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 1440 0 0 {name=M51 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 1410 0 0 {name=l209 lab=ein}
C {lab_pin.sym} 1900 1440 0 0 {name=l210 lab=tie}
C {lab_pin.sym} 1940 1470 0 0 {name=l211 lab=vcm}
C {lab_pin.sym} 1940 1440 0 0 {name=l212 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 1440 0 0 {name=M52 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2260 1470 0 0 {name=l213 lab=ein}
C {lab_pin.sym} 2220 1440 0 0 {name=l214 lab=tieb}
C {lab_pin.sym} 2260 1410 0 0 {name=l215 lab=vcm}
C {lab_pin.sym} 2260 1440 0 0 {name=l216 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1680 0 0 {name=M53 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1650 0 0 {name=l217 lab=a2p}
C {lab_pin.sym} -20 1680 0 0 {name=l218 lab=c1}
C {lab_pin.sym} 20 1710 0 0 {name=l219 lab=vcm}
C {lab_pin.sym} 20 1680 0 0 {name=l220 lab=vss}
T {second pair reset in c1} 40 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 1680 0 0 {name=M54 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 1710 0 0 {name=l221 lab=a2p}
C {lab_pin.sym} 300 1680 0 0 {name=l222 lab=c1b}
C {lab_pin.sym} 340 1650 0 0 {name=l223 lab=vcm}
C {lab_pin.sym} 340 1680 0 0 {name=l224 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 1680 0 0 {name=M55 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 1650 0 0 {name=l225 lab=a2n}
C {lab_pin.sym} 620 1680 0 0 {name=l226 lab=c1}
C {lab_pin.sym} 660 1710 0 0 {name=l227 lab=vcm}
C {lab_pin.sym} 660 1680 0 0 {name=l228 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 1680 0 0 {name=M56 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 1710 0 0 {name=l229 lab=a2n}
C {lab_pin.sym} 940 1680 0 0 {name=l230 lab=c1b}
C {lab_pin.sym} 980 1650 0 0 {name=l231 lab=vcm}
C {lab_pin.sym} 980 1680 0 0 {name=l232 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 1680 0 0 {name=M57 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 1650 0 0 {name=l233 lab=a1p}
C {lab_pin.sym} 1260 1680 0 0 {name=l234 lab=r1}
C {lab_pin.sym} 1300 1710 0 0 {name=l235 lab=vcm}
C {lab_pin.sym} 1300 1680 0 0 {name=l236 lab=vss}
T {first pair reset after ev} 1320 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1680 0 0 {name=M58 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1710 0 0 {name=l237 lab=a1p}
C {lab_pin.sym} 1580 1680 0 0 {name=l238 lab=r1b}
C {lab_pin.sym} 1620 1650 0 0 {name=l239 lab=vcm}
C {lab_pin.sym} 1620 1680 0 0 {name=l240 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 1680 0 0 {name=M59 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 1650 0 0 {name=l241 lab=a1n}
C {lab_pin.sym} 1900 1680 0 0 {name=l242 lab=r1}
C {lab_pin.sym} 1940 1710 0 0 {name=l243 lab=vcm}
C {lab_pin.sym} 1940 1680 0 0 {name=l244 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 1680 0 0 {name=M60 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2260 1710 0 0 {name=l245 lab=a1n}
C {lab_pin.sym} 2220 1680 0 0 {name=l246 lab=r1b}
C {lab_pin.sym} 2260 1650 0 0 {name=l247 lab=vcm}
C {lab_pin.sym} 2260 1680 0 0 {name=l248 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1920 0 0 {name=M61 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1950 0 0 {name=l249 lab=x29}
C {lab_pin.sym} -20 1920 0 0 {name=l250 lab=c1}
C {lab_pin.sym} 20 1890 0 0 {name=l251 lab=vdd}
C {lab_pin.sym} 20 1920 0 0 {name=l252 lab=vdd}
T {reset latch} 40 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1920 0 0 {name=M62 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1950 0 0 {name=l253 lab=q}
C {lab_pin.sym} 300 1920 0 0 {name=l254 lab=qb}
C {lab_pin.sym} 340 1890 0 0 {name=l255 lab=x29}
C {lab_pin.sym} 340 1920 0 0 {name=l256 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 640 1920 0 0 {name=M63 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1890 0 0 {name=l257 lab=q}
C {lab_pin.sym} 620 1920 0 0 {name=l258 lab=c1}
C {lab_pin.sym} 660 1950 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 660 1920 0 0 {name=l260 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 1920 0 0 {name=M64 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1890 0 0 {name=l261 lab=q}
C {lab_pin.sym} 940 1920 0 0 {name=l262 lab=qb}
C {lab_pin.sym} 980 1950 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 980 1920 0 0 {name=l264 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1920 0 0 {name=M65 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1950 0 0 {name=l265 lab=x33}
C {lab_pin.sym} 1260 1920 0 0 {name=l266 lab=ev}
C {lab_pin.sym} 1300 1890 0 0 {name=l267 lab=vdd}
C {lab_pin.sym} 1300 1920 0 0 {name=l268 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1920 0 0 {name=M66 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1950 0 0 {name=l269 lab=qb}
C {lab_pin.sym} 1580 1920 0 0 {name=l270 lab=q}
C {lab_pin.sym} 1620 1890 0 0 {name=l271 lab=x33}
C {lab_pin.sym} 1620 1920 0 0 {name=l272 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1920 0 0 {name=M67 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 1890 0 0 {name=l273 lab=qb}
C {lab_pin.sym} 1900 1920 0 0 {name=l274 lab=ev}
C {lab_pin.sym} 1940 1950 0 0 {name=l275 lab=vss}
C {lab_pin.sym} 1940 1920 0 0 {name=l276 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1920 0 0 {name=M68 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 1890 0 0 {name=l277 lab=qb}
C {lab_pin.sym} 2220 1920 0 0 {name=l278 lab=q}
C {lab_pin.sym} 2260 1950 0 0 {name=l279 lab=vss}
C {lab_pin.sym} 2260 1920 0 0 {name=l280 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2160 0 0 {name=M69 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2190 0 0 {name=l281 lab=x37}
C {lab_pin.sym} -20 2160 0 0 {name=l282 lab=qb}
C {lab_pin.sym} 20 2130 0 0 {name=l283 lab=vdd}
C {lab_pin.sym} 20 2160 0 0 {name=l284 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 320 2160 0 0 {name=M70 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 2190 0 0 {name=l285 lab=r1}
C {lab_pin.sym} 300 2160 0 0 {name=l286 lab=ev}
C {lab_pin.sym} 340 2130 0 0 {name=l287 lab=x37}
C {lab_pin.sym} 340 2160 0 0 {name=l288 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 640 2160 0 0 {name=M71 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 2130 0 0 {name=l289 lab=r1}
C {lab_pin.sym} 620 2160 0 0 {name=l290 lab=qb}
C {lab_pin.sym} 660 2190 0 0 {name=l291 lab=vss}
C {lab_pin.sym} 660 2160 0 0 {name=l292 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 2160 0 0 {name=M72 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 2130 0 0 {name=l293 lab=r1}
C {lab_pin.sym} 940 2160 0 0 {name=l294 lab=ev}
C {lab_pin.sym} 980 2190 0 0 {name=l295 lab=vss}
C {lab_pin.sym} 980 2160 0 0 {name=l296 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1280 2160 0 0 {name=M73 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 2190 0 0 {name=l297 lab=r1b}
C {lab_pin.sym} 1260 2160 0 0 {name=l298 lab=r1}
C {lab_pin.sym} 1300 2130 0 0 {name=l299 lab=vdd}
C {lab_pin.sym} 1300 2160 0 0 {name=l300 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2160 0 0 {name=M74 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2130 0 0 {name=l301 lab=r1b}
C {lab_pin.sym} 1580 2160 0 0 {name=l302 lab=r1}
C {lab_pin.sym} 1620 2190 0 0 {name=l303 lab=vss}
C {lab_pin.sym} 1620 2160 0 0 {name=l304 lab=vss}
C {capa.sym} 1920 2160 0 0 {name=C5 m=1 value=5f}
C {lab_pin.sym} 1920 2130 0 0 {name=l305 lab=eip}
C {lab_pin.sym} 1920 2190 0 0 {name=l306 lab=vss}
T {wire load estimate} 1960 2210 0 0 0.2 0.2 {}
C {capa.sym} 2240 2160 0 0 {name=C6 m=1 value=5f}
C {lab_pin.sym} 2240 2130 0 0 {name=l307 lab=ein}
C {lab_pin.sym} 2240 2190 0 0 {name=l308 lab=vss}
T {wire load estimate} 2280 2210 0 0 0.2 0.2 {}
C {capa.sym} 0 2400 0 0 {name=C7 m=1 value=3f}
C {lab_pin.sym} 0 2370 0 0 {name=l309 lab=t1p}
C {lab_pin.sym} 0 2430 0 0 {name=l310 lab=vss}
T {wire load estimate} 40 2450 0 0 0.2 0.2 {}
C {capa.sym} 320 2400 0 0 {name=C8 m=1 value=3f}
C {lab_pin.sym} 320 2370 0 0 {name=l311 lab=t1n}
C {lab_pin.sym} 320 2430 0 0 {name=l312 lab=vss}
C {capa.sym} 640 2400 0 0 {name=C9 m=1 value=3f}
C {lab_pin.sym} 640 2370 0 0 {name=l313 lab=t2p}
C {lab_pin.sym} 640 2430 0 0 {name=l314 lab=vss}
C {capa.sym} 960 2400 0 0 {name=C10 m=1 value=3f}
C {lab_pin.sym} 960 2370 0 0 {name=l315 lab=t2n}
C {lab_pin.sym} 960 2430 0 0 {name=l316 lab=vss}
