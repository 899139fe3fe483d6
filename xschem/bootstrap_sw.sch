v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 420 30 420 70 {lab=bot}
N 420 70 420 100 {lab=bot}
N 420 70 480 70 {lab=bot}
N 480 70 480 170 {lab=bot}
N 480 170 580 170 {lab=bot}
N 580 140 580 170 {lab=bot}
N 580 170 620 170 {lab=bot}
N 180 -200 180 -30 {lab=gate}
N 180 -200 340 -200 {lab=gate}
N 340 -200 340 -130 {lab=gate}
N 340 -200 520 -200 {lab=gate}
N 340 -130 380 -130 {lab=gate}
N 520 -200 520 -10 {lab=gate}
N 520 -200 800 -200 {lab=gate}
N 520 -10 540 -10 {lab=gate}
N 660 200 800 200 {lab=gate}
N 740 20 740 40 {lab=gate}
N 740 40 800 40 {lab=gate}
N 800 -200 800 40 {lab=gate}
N 800 40 800 60 {lab=gate}
N 800 60 800 200 {lab=gate}
N 800 60 880 60 {lab=gate}
N 880 60 880 110 {lab=gate}
N 880 60 980 60 {lab=gate}
N -300 270 620 270 {lab=in}
N 620 230 620 270 {lab=in}
N 620 270 1020 270 {lab=in}
N 1020 90 1020 270 {lab=in}
N 180 30 180 90 {lab=mid}
N 20 -90 20 60 {lab=offb}
N 20 60 20 90 {lab=offb}
N 20 60 100 60 {lab=offb}
N 100 60 100 120 {lab=offb}
N 100 60 340 60 {lab=offb}
N 100 120 140 120 {lab=offb}
N 340 60 340 130 {lab=offb}
N 340 130 380 130 {lab=offb}
N -300 0 -60 0 {lab=on}
N -60 -120 -60 0 {lab=on}
N -60 -120 -20 -120 {lab=on}
N -60 0 -60 120 {lab=on}
N -60 120 -20 120 {lab=on}
N 1020 0 1020 30 {lab=out}
N 1020 0 1200 0 {lab=out}
N 580 20 580 50 {lab=pull}
N 580 50 580 80 {lab=pull}
N 580 50 660 50 {lab=pull}
N 660 -10 660 50 {lab=pull}
N 660 -10 700 -10 {lab=pull}
N 420 -100 420 -70 {lab=top}
N 420 -70 420 -30 {lab=top}
N 420 -70 580 -70 {lab=top}
N 580 -70 580 -40 {lab=top}
N 580 -70 740 -70 {lab=top}
N 740 -70 740 -40 {lab=top}
N 740 -70 960 -70 {lab=top}
N -300 -240 20 -240 {lab=vdd}
N 20 -240 20 -150 {lab=vdd}
N 20 -240 420 -240 {lab=vdd}
N 420 -240 420 -160 {lab=vdd}
N -300 320 20 320 {lab=vss}
N 20 150 20 320 {lab=vss}
N 20 320 180 320 {lab=vss}
N 180 150 180 320 {lab=vss}
N 180 320 420 320 {lab=vss}
N 420 160 420 320 {lab=vss}
C {iopin.sym} -300 -240 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 320 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 0 0 0 {name=p3 lab=on}
C {ipin.sym} -300 270 0 0 {name=p4 lab=in}
C {opin.sym} 1200 0 0 1 {name=p5 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 0 -120 0 0 {name=M11 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=M10 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 160 0 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 160 120 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 -130 0 0 {name=M4 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 0 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 130 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 960 -40 0 0 {name=C2 m=1 value=5f}
C {sky130_fd_pr/pfet_01v8.sym} 560 -10 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 110 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 720 -10 0 0 {name=M5 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 200 0 1 {name=M2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 880 140 0 0 {name=C3 m=1 value=3f}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 60 0 0 {name=M1 W=16 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -120 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 120 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 180 0 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 180 120 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 420 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 580 110 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 1020 60 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 420 -130 0 1 {name=l11 lab=top}
C {lab_pin.sym} 580 -10 0 1 {name=l12 lab=top}
C {lab_pin.sym} 740 -10 0 1 {name=l13 lab=top}
C {lab_pin.sym} 960 -10 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 880 170 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 540 110 0 0 {name=l17 lab=on}
C {lab_pin.sym} 140 0 0 0 {name=l18 lab=vdd}
C {lab_wire.sym} 960 -70 0 1 {name=l19 lab=top}
T {ron under 100 ohm at ss} 1040 90 0 0 0.2 0.2 {}
T {boost ratio against gate load} 250 -60 0 0 0.2 0.2 {}
T {well on the boosted node} 440 -180 0 0 0.2 0.2 {}
T {weak against m6} 590 -62 0 0 0.2 0.2 {}
T {cascode keeps m9 below vdd} 30 -50 0 0 0.2 0.2 {}
T {well and wire load estimate} 870 -120 0 0 0.2 0.2 {}
T {wire load estimate} 895 200 0 0 0.2 0.2 {}
C {lab_wire.sym} 480 120 1 0 {name=lw1 lab=bot}
C {lab_wire.sym} 660 -200 0 0 {name=lw2 lab=gate}
C {lab_wire.sym} 180 70 1 0 {name=lw3 lab=mid}
C {lab_wire.sym} 220 60 0 0 {name=lw4 lab=offb}
C {lab_wire.sym} 620 50 0 0 {name=lw5 lab=pull}
