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
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1n W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=dacp}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=bp}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=cs}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {dac level onto bank a} 40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=M1p W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 30 0 0 {name=l5 lab=dacp}
C {lab_pin.sym} 340 -30 0 0 {name=l6 lab=bp}
C {lab_pin.sym} 300 0 0 0 {name=l7 lab=csb}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=M2n W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=dacn}
C {lab_pin.sym} 660 30 0 0 {name=l10 lab=bn}
C {lab_pin.sym} 620 0 0 0 {name=l11 lab=cs}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=M2p W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 30 0 0 {name=l13 lab=dacn}
C {lab_pin.sym} 980 -30 0 0 {name=l14 lab=bn}
C {lab_pin.sym} 940 0 0 0 {name=l15 lab=csb}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=M3n W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=rop}
C {lab_pin.sym} 1300 30 0 0 {name=l18 lab=a1p}
C {lab_pin.sym} 1260 0 0 0 {name=l19 lab=c1}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=vss}
T {same as bank b input switch} 1320 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M3p W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l21 lab=rop}
C {lab_pin.sym} 1620 -30 0 0 {name=l22 lab=a1p}
C {lab_pin.sym} 1580 0 0 0 {name=l23 lab=c1b}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1920 0 0 0 {name=M4n W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 0 {name=l25 lab=ron}
C {lab_pin.sym} 1940 30 0 0 {name=l26 lab=a1n}
C {lab_pin.sym} 1900 0 0 0 {name=l27 lab=c1}
C {lab_pin.sym} 1940 0 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2240 0 0 0 {name=M4p W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 30 0 0 {name=l29 lab=ron}
C {lab_pin.sym} 2260 -30 0 0 {name=l30 lab=a1n}
C {lab_pin.sym} 2220 0 0 0 {name=l31 lab=c1b}
C {lab_pin.sym} 2260 0 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=M5n W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l33 lab=rop}
C {lab_pin.sym} 20 270 0 0 {name=l34 lab=a2p}
C {lab_pin.sym} -20 240 0 0 {name=l35 lab=c2}
C {lab_pin.sym} 20 240 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 320 240 0 0 {name=M5p W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 270 0 0 {name=l37 lab=rop}
C {lab_pin.sym} 340 210 0 0 {name=l38 lab=a2p}
C {lab_pin.sym} 300 240 0 0 {name=l39 lab=c2b}
C {lab_pin.sym} 340 240 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 640 240 0 0 {name=M6n W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 210 0 0 {name=l41 lab=ron}
C {lab_pin.sym} 660 270 0 0 {name=l42 lab=a2n}
C {lab_pin.sym} 620 240 0 0 {name=l43 lab=c2}
C {lab_pin.sym} 660 240 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 240 0 0 {name=M6p W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 270 0 0 {name=l45 lab=ron}
C {lab_pin.sym} 980 210 0 0 {name=l46 lab=a2n}
C {lab_pin.sym} 940 240 0 0 {name=l47 lab=c2b}
C {lab_pin.sym} 980 240 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 240 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 210 0 0 {name=l49 lab=eip}
C {lab_pin.sym} 1280 270 0 0 {name=l50 lab=a1p}
T {equal to cs} 1320 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 240 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 210 0 0 {name=l51 lab=ein}
C {lab_pin.sym} 1600 270 0 0 {name=l52 lab=a1n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 240 0 0 {name=C3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1920 210 0 0 {name=l53 lab=ein}
C {lab_pin.sym} 1920 270 0 0 {name=l54 lab=a2p}
T {second frame, crossed} 1960 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 240 0 0 {name=C4 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2240 210 0 0 {name=l55 lab=eip}
C {lab_pin.sym} 2240 270 0 0 {name=l56 lab=a2n}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=M7n W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l57 lab=a1p}
C {lab_pin.sym} 20 510 0 0 {name=l58 lab=vrefp}
C {lab_pin.sym} -20 480 0 0 {name=l59 lab=ev}
C {lab_pin.sym} 20 480 0 0 {name=l60 lab=vss}
T {refs replace the samples} 40 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 480 0 0 {name=M7p W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 510 0 0 {name=l61 lab=a1p}
C {lab_pin.sym} 340 450 0 0 {name=l62 lab=vrefp}
C {lab_pin.sym} 300 480 0 0 {name=l63 lab=evb}
C {lab_pin.sym} 340 480 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 640 480 0 0 {name=M8n W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 450 0 0 {name=l65 lab=a2n}
C {lab_pin.sym} 660 510 0 0 {name=l66 lab=vrefp}
C {lab_pin.sym} 620 480 0 0 {name=l67 lab=ev}
C {lab_pin.sym} 660 480 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 480 0 0 {name=M8p W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 510 0 0 {name=l69 lab=a2n}
C {lab_pin.sym} 980 450 0 0 {name=l70 lab=vrefp}
C {lab_pin.sym} 940 480 0 0 {name=l71 lab=evb}
C {lab_pin.sym} 980 480 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1280 480 0 0 {name=M9n W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 450 0 0 {name=l73 lab=a1n}
C {lab_pin.sym} 1300 510 0 0 {name=l74 lab=vrefn}
C {lab_pin.sym} 1260 480 0 0 {name=l75 lab=ev}
C {lab_pin.sym} 1300 480 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 480 0 0 {name=M9p W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 510 0 0 {name=l77 lab=a1n}
C {lab_pin.sym} 1620 450 0 0 {name=l78 lab=vrefn}
C {lab_pin.sym} 1580 480 0 0 {name=l79 lab=evb}
C {lab_pin.sym} 1620 480 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1920 480 0 0 {name=M10n W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 450 0 0 {name=l81 lab=a2p}
C {lab_pin.sym} 1940 510 0 0 {name=l82 lab=vrefn}
C {lab_pin.sym} 1900 480 0 0 {name=l83 lab=ev}
C {lab_pin.sym} 1940 480 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2240 480 0 0 {name=M10p W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 510 0 0 {name=l85 lab=a2p}
C {lab_pin.sym} 2260 450 0 0 {name=l86 lab=vrefn}
C {lab_pin.sym} 2220 480 0 0 {name=l87 lab=evb}
C {lab_pin.sym} 2260 480 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=M11n W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l89 lab=eip}
C {lab_pin.sym} 20 750 0 0 {name=l90 lab=vcm}
C {lab_pin.sym} -20 720 0 0 {name=l91 lab=evb}
C {lab_pin.sym} 20 720 0 0 {name=l92 lab=vss}
T {summing nodes held at vcm} 40 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 720 0 0 {name=M11p W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 750 0 0 {name=l93 lab=eip}
C {lab_pin.sym} 340 690 0 0 {name=l94 lab=vcm}
C {lab_pin.sym} 300 720 0 0 {name=l95 lab=ev}
C {lab_pin.sym} 340 720 0 0 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 640 720 0 0 {name=M12n W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 690 0 0 {name=l97 lab=ein}
C {lab_pin.sym} 660 750 0 0 {name=l98 lab=vcm}
C {lab_pin.sym} 620 720 0 0 {name=l99 lab=evb}
C {lab_pin.sym} 660 720 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 720 0 0 {name=M12p W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 750 0 0 {name=l101 lab=ein}
C {lab_pin.sym} 980 690 0 0 {name=l102 lab=vcm}
C {lab_pin.sym} 940 720 0 0 {name=l103 lab=ev}
C {lab_pin.sym} 980 720 0 0 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1280 720 0 0 {name=M13n W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 690 0 0 {name=l105 lab=a2p}
C {lab_pin.sym} 1300 750 0 0 {name=l106 lab=vcm}
C {lab_pin.sym} 1260 720 0 0 {name=l107 lab=c1}
C {lab_pin.sym} 1300 720 0 0 {name=l108 lab=vss}
T {second pair reset in c1} 1320 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 720 0 0 {name=M13p W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 750 0 0 {name=l109 lab=a2p}
C {lab_pin.sym} 1620 690 0 0 {name=l110 lab=vcm}
C {lab_pin.sym} 1580 720 0 0 {name=l111 lab=c1b}
C {lab_pin.sym} 1620 720 0 0 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1920 720 0 0 {name=M14n W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 690 0 0 {name=l113 lab=a2n}
C {lab_pin.sym} 1940 750 0 0 {name=l114 lab=vcm}
C {lab_pin.sym} 1900 720 0 0 {name=l115 lab=c1}
C {lab_pin.sym} 1940 720 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2240 720 0 0 {name=M14p W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 750 0 0 {name=l117 lab=a2n}
C {lab_pin.sym} 2260 690 0 0 {name=l118 lab=vcm}
C {lab_pin.sym} 2220 720 0 0 {name=l119 lab=c1b}
C {lab_pin.sym} 2260 720 0 0 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=M15n W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l121 lab=a1p}
C {lab_pin.sym} 20 990 0 0 {name=l122 lab=vcm}
C {lab_pin.sym} -20 960 0 0 {name=l123 lab=r1}
C {lab_pin.sym} 20 960 0 0 {name=l124 lab=vss}
T {first pair reset after ev} 40 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 960 0 0 {name=M15p W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 990 0 0 {name=l125 lab=a1p}
C {lab_pin.sym} 340 930 0 0 {name=l126 lab=vcm}
C {lab_pin.sym} 300 960 0 0 {name=l127 lab=r1b}
C {lab_pin.sym} 340 960 0 0 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 640 960 0 0 {name=M16n W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 930 0 0 {name=l129 lab=a1n}
C {lab_pin.sym} 660 990 0 0 {name=l130 lab=vcm}
C {lab_pin.sym} 620 960 0 0 {name=l131 lab=r1}
C {lab_pin.sym} 660 960 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 960 0 0 {name=M16p W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 990 0 0 {name=l133 lab=a1n}
C {lab_pin.sym} 980 930 0 0 {name=l134 lab=vcm}
C {lab_pin.sym} 940 960 0 0 {name=l135 lab=r1b}
C {lab_pin.sym} 980 960 0 0 {name=l136 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1280 960 0 0 {name=M17 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 990 0 0 {name=l137 lab=x17}
C {lab_pin.sym} 1300 930 0 0 {name=l138 lab=vdd}
C {lab_pin.sym} 1260 960 0 0 {name=l139 lab=c1}
C {lab_pin.sym} 1300 960 0 0 {name=l140 lab=vdd}
T {reset latch} 1320 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 960 0 0 {name=M18 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 990 0 0 {name=l141 lab=q}
C {lab_pin.sym} 1620 930 0 0 {name=l142 lab=x17}
C {lab_pin.sym} 1580 960 0 0 {name=l143 lab=qb}
C {lab_pin.sym} 1620 960 0 0 {name=l144 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1920 960 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 930 0 0 {name=l145 lab=q}
C {lab_pin.sym} 1940 990 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 1900 960 0 0 {name=l147 lab=c1}
C {lab_pin.sym} 1940 960 0 0 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2240 960 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 930 0 0 {name=l149 lab=q}
C {lab_pin.sym} 2260 990 0 0 {name=l150 lab=vss}
C {lab_pin.sym} 2220 960 0 0 {name=l151 lab=qb}
C {lab_pin.sym} 2260 960 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M21 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l153 lab=x21}
C {lab_pin.sym} 20 1170 0 0 {name=l154 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l155 lab=ev}
C {lab_pin.sym} 20 1200 0 0 {name=l156 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 320 1200 0 0 {name=M22 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1230 0 0 {name=l157 lab=qb}
C {lab_pin.sym} 340 1170 0 0 {name=l158 lab=x21}
C {lab_pin.sym} 300 1200 0 0 {name=l159 lab=q}
C {lab_pin.sym} 340 1200 0 0 {name=l160 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 640 1200 0 0 {name=M23 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1170 0 0 {name=l161 lab=qb}
C {lab_pin.sym} 660 1230 0 0 {name=l162 lab=vss}
C {lab_pin.sym} 620 1200 0 0 {name=l163 lab=ev}
C {lab_pin.sym} 660 1200 0 0 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 1200 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1170 0 0 {name=l165 lab=qb}
C {lab_pin.sym} 980 1230 0 0 {name=l166 lab=vss}
C {lab_pin.sym} 940 1200 0 0 {name=l167 lab=q}
C {lab_pin.sym} 980 1200 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1200 0 0 {name=M25 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1230 0 0 {name=l169 lab=x25}
C {lab_pin.sym} 1300 1170 0 0 {name=l170 lab=vdd}
C {lab_pin.sym} 1260 1200 0 0 {name=l171 lab=qb}
C {lab_pin.sym} 1300 1200 0 0 {name=l172 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=M26 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1230 0 0 {name=l173 lab=r1}
C {lab_pin.sym} 1620 1170 0 0 {name=l174 lab=x25}
C {lab_pin.sym} 1580 1200 0 0 {name=l175 lab=ev}
C {lab_pin.sym} 1620 1200 0 0 {name=l176 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1200 0 0 {name=M27 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 1170 0 0 {name=l177 lab=r1}
C {lab_pin.sym} 1940 1230 0 0 {name=l178 lab=vss}
C {lab_pin.sym} 1900 1200 0 0 {name=l179 lab=qb}
C {lab_pin.sym} 1940 1200 0 0 {name=l180 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1200 0 0 {name=M28 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 1170 0 0 {name=l181 lab=r1}
C {lab_pin.sym} 2260 1230 0 0 {name=l182 lab=vss}
C {lab_pin.sym} 2220 1200 0 0 {name=l183 lab=ev}
C {lab_pin.sym} 2260 1200 0 0 {name=l184 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1440 0 0 {name=M29 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l185 lab=r1b}
C {lab_pin.sym} 20 1410 0 0 {name=l186 lab=vdd}
C {lab_pin.sym} -20 1440 0 0 {name=l187 lab=r1}
C {lab_pin.sym} 20 1440 0 0 {name=l188 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 320 1440 0 0 {name=M30 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1410 0 0 {name=l189 lab=r1b}
C {lab_pin.sym} 340 1470 0 0 {name=l190 lab=vss}
C {lab_pin.sym} 300 1440 0 0 {name=l191 lab=r1}
C {lab_pin.sym} 340 1440 0 0 {name=l192 lab=vss}
C {capa.sym} 640 1440 0 0 {name=C5 m=1 value=5f}
C {lab_pin.sym} 640 1410 0 0 {name=l193 lab=eip}
C {lab_pin.sym} 640 1470 0 0 {name=l194 lab=vss}
T {wire load estimate} 680 1490 0 0 0.2 0.2 {}
C {capa.sym} 960 1440 0 0 {name=C6 m=1 value=5f}
C {lab_pin.sym} 960 1410 0 0 {name=l195 lab=ein}
C {lab_pin.sym} 960 1470 0 0 {name=l196 lab=vss}
T {wire load estimate} 1000 1490 0 0 0.2 0.2 {}
