v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=eip}
C {ipin.sym} -400 120 0 0 {name=p4 lab=ein}
C {opin.sym} -400 160 0 0 {name=p5 lab=vctrl}
C {ipin.sym} -400 200 0 0 {name=p6 lab=ib}
C {ipin.sym} -400 240 0 0 {name=p7 lab=eaz}
C {ipin.sym} -400 280 0 0 {name=p8 lab=eazb}
C {ipin.sym} -400 320 0 0 {name=p9 lab=upd}
C {ipin.sym} -400 360 0 0 {name=p10 lab=updb}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=M2 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=tail}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 0 0 0 {name=M3 W=8 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=dio}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=gp}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vss}
T {lvt: tail headroom at low vctrl} 680 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 0 0 0 {name=M4 W=8 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=out}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=gn}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 0 0 0 {name=M5 W=8 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 30 0 0 {name=l17 lab=dio}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=dio}
C {lab_pin.sym} 1300 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=vdd}
T {long channel for gain} 1320 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=M6 W=8 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l21 lab=out}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=dio}
C {lab_pin.sym} 1620 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 0 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 0 {name=l25 lab=eip}
C {lab_pin.sym} 1920 30 0 0 {name=l26 lab=gp}
T {input cap, holds the offset} 1960 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 0 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 2240 -30 0 0 {name=l27 lab=ein}
C {lab_pin.sym} 2240 30 0 0 {name=l28 lab=gn}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l29 lab=gz}
C {lab_pin.sym} -20 240 0 0 {name=l30 lab=eaz}
C {lab_pin.sym} 20 270 0 0 {name=l31 lab=out}
C {lab_pin.sym} 20 240 0 0 {name=l32 lab=vss}
T {small: its charge lands on out} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 240 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 270 0 0 {name=l33 lab=gz}
C {lab_pin.sym} 300 240 0 0 {name=l34 lab=eazb}
C {lab_pin.sym} 340 210 0 0 {name=l35 lab=out}
C {lab_pin.sym} 340 240 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 640 240 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 210 0 0 {name=l37 lab=gp}
C {lab_pin.sym} 620 240 0 0 {name=l38 lab=eaz}
C {lab_pin.sym} 660 270 0 0 {name=l39 lab=vctrl}
C {lab_pin.sym} 660 240 0 0 {name=l40 lab=vss}
T {zeroes at vctrl, matches m7} 680 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 240 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 270 0 0 {name=l41 lab=gp}
C {lab_pin.sym} 940 240 0 0 {name=l42 lab=eazb}
C {lab_pin.sym} 980 210 0 0 {name=l43 lab=vctrl}
C {lab_pin.sym} 980 240 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1280 240 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 210 0 0 {name=l45 lab=out}
C {lab_pin.sym} 1260 240 0 0 {name=l46 lab=upd}
C {lab_pin.sym} 1300 270 0 0 {name=l47 lab=fm}
C {lab_pin.sym} 1300 240 0 0 {name=l48 lab=vss}
T {update switch} 1320 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 240 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l49 lab=out}
C {lab_pin.sym} 1580 240 0 0 {name=l50 lab=updb}
C {lab_pin.sym} 1620 210 0 0 {name=l51 lab=fm}
C {lab_pin.sym} 1620 240 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1920 240 0 0 {name=R1 W=0.35 L=20.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1920 210 0 0 {name=l53 lab=fm}
C {lab_pin.sym} 1920 270 0 0 {name=l54 lab=vctrl}
C {lab_pin.sym} 1900 240 0 0 {name=l55 lab=vss}
T {low: the pair charges the cap} 1960 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 240 0 0 {name=C3 model=cap_mim_m3_1 W=27.0 L=27.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 2240 210 0 0 {name=l56 lab=vctrl}
C {lab_pin.sym} 2240 270 0 0 {name=l57 lab=vss}
T {filter cap, sets the loop factor} 2280 290 0 0 0.2 0.2 {}
C {capa.sym} 0 480 0 0 {name=CW1 m=1 value=5f}
C {lab_pin.sym} 0 450 0 0 {name=l100 lab=out}
C {lab_pin.sym} 0 510 0 0 {name=l101 lab=vss}
C {capa.sym} 320 480 0 0 {name=CW2 m=1 value=3f}
C {lab_pin.sym} 320 450 0 0 {name=l102 lab=gp}
C {lab_pin.sym} 320 510 0 0 {name=l103 lab=vss}
C {capa.sym} 640 480 0 0 {name=CW3 m=1 value=3f}
C {lab_pin.sym} 640 450 0 0 {name=l104 lab=gn}
C {lab_pin.sym} 640 510 0 0 {name=l105 lab=vss}
C {capa.sym} 960 480 0 0 {name=CW4 m=1 value=10f}
C {lab_pin.sym} 960 450 0 0 {name=l106 lab=vctrl}
C {lab_pin.sym} 960 510 0 0 {name=l107 lab=vss}
T {wire load estimate} -60 530 0 0 0.2 0.2 {}
C {vsource.sym} 1280 480 0 0 {name=V1 value=0 savecurrent=false}
C {lab_pin.sym} 1280 450 0 0 {name=l108 lab=gz}
C {lab_pin.sym} 1280 510 0 0 {name=l109 lab=gn}
T {auto-zero loop break for loops_ac} 1220 530 0 0 0.2 0.2 {}
