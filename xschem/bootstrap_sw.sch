v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=on}
C {ipin.sym} -400 120 0 0 {name=p4 lab=in}
C {opin.sym} -400 160 0 0 {name=p5 lab=out}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=16 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=out}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gate}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=in}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {ron under 100 ohm at ss} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l5 lab=top}
C {lab_pin.sym} 300 30 0 0 {name=l6 lab=bot}
T {boost ratio against gate load} 240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l7 lab=bot}
C {lab_pin.sym} 580 0 0 0 {name=l8 lab=gate}
C {lab_pin.sym} 620 30 0 0 {name=l9 lab=in}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l11 lab=bot}
C {lab_pin.sym} 880 0 0 0 {name=l12 lab=offb}
C {lab_pin.sym} 920 30 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M4 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=top}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=gate}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l18 lab=top}
T {well on the boosted node} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M5 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l19 lab=gate}
C {lab_pin.sym} 1480 0 0 0 {name=l20 lab=pull}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=top}
C {lab_pin.sym} 1520 0 0 0 {name=l22 lab=top}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l23 lab=pull}
C {lab_pin.sym} 1780 0 0 0 {name=l24 lab=on}
C {lab_pin.sym} 1820 30 0 0 {name=l25 lab=bot}
C {lab_pin.sym} 1820 0 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l27 lab=pull}
C {lab_pin.sym} 2080 0 0 0 {name=l28 lab=gate}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=top}
C {lab_pin.sym} 2120 0 0 0 {name=l30 lab=top}
T {weak against m6} 2040 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l31 lab=gate}
C {lab_pin.sym} -20 300 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 20 330 0 0 {name=l33 lab=mid}
C {lab_pin.sym} 20 300 0 0 {name=l34 lab=vss}
T {cascode keeps m9 below vdd} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l35 lab=mid}
C {lab_pin.sym} 280 300 0 0 {name=l36 lab=offb}
C {lab_pin.sym} 320 330 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 320 300 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M10 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l39 lab=offb}
C {lab_pin.sym} 580 300 0 0 {name=l40 lab=on}
C {lab_pin.sym} 620 330 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=M11 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 330 0 0 {name=l43 lab=offb}
C {lab_pin.sym} 880 300 0 0 {name=l44 lab=on}
C {lab_pin.sym} 920 270 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 920 300 0 0 {name=l46 lab=vdd}
C {capa.sym} 1200 300 0 0 {name=C2 m=1 value=5f}
C {lab_pin.sym} 1200 270 0 0 {name=l47 lab=top}
C {lab_pin.sym} 1200 330 0 0 {name=l48 lab=vss}
T {well and wire load estimate} 1140 350 0 0 0.2 0.2 {}
C {capa.sym} 1500 300 0 0 {name=C3 m=1 value=3f}
C {lab_pin.sym} 1500 270 0 0 {name=l49 lab=gate}
C {lab_pin.sym} 1500 330 0 0 {name=l50 lab=vss}
T {wire load estimate} 1440 350 0 0 0.2 0.2 {}
