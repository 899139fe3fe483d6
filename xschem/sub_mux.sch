v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=sp}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=sn}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=rp}
C {ipin.sym} -400 0 0 0 {name=p6 lab=rn}
C {ipin.sym} -400 40 0 0 {name=p7 lab=sel}
C {ipin.sym} -400 80 0 0 {name=p8 lab=selb}
C {opin.sym} -400 120 0 0 {name=p9 lab=op}
C {opin.sym} -400 160 0 0 {name=p10 lab=on}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l11 lab=op}
C {lab_pin.sym} 20 30 0 0 {name=l12 lab=sp}
C {lab_pin.sym} -20 0 0 0 {name=l13 lab=sel}
C {lab_pin.sym} 20 0 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 150 0 0 0 {name=M2 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 30 0 0 {name=l15 lab=op}
C {lab_pin.sym} 170 -30 0 0 {name=l16 lab=sp}
C {lab_pin.sym} 130 0 0 0 {name=l17 lab=selb}
C {lab_pin.sym} 170 0 0 0 {name=l18 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l19 lab=on}
C {lab_pin.sym} 20 180 0 0 {name=l20 lab=sn}
C {lab_pin.sym} -20 150 0 0 {name=l21 lab=sel}
C {lab_pin.sym} 20 150 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 150 150 0 0 {name=M4 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 180 0 0 {name=l23 lab=on}
C {lab_pin.sym} 170 120 0 0 {name=l24 lab=sn}
C {lab_pin.sym} 130 150 0 0 {name=l25 lab=selb}
C {lab_pin.sym} 170 150 0 0 {name=l26 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M5 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l27 lab=op}
C {lab_pin.sym} 420 30 0 0 {name=l28 lab=rp}
C {lab_pin.sym} 380 0 0 0 {name=l29 lab=selb}
C {lab_pin.sym} 420 0 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 550 0 0 0 {name=M6 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 30 0 0 {name=l31 lab=op}
C {lab_pin.sym} 570 -30 0 0 {name=l32 lab=rp}
C {lab_pin.sym} 530 0 0 0 {name=l33 lab=sel}
C {lab_pin.sym} 570 0 0 0 {name=l34 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=M7 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 120 0 0 {name=l35 lab=on}
C {lab_pin.sym} 420 180 0 0 {name=l36 lab=rn}
C {lab_pin.sym} 380 150 0 0 {name=l37 lab=selb}
C {lab_pin.sym} 420 150 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 550 150 0 0 {name=M8 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 180 0 0 {name=l39 lab=on}
C {lab_pin.sym} 570 120 0 0 {name=l40 lab=rn}
C {lab_pin.sym} 530 150 0 0 {name=l41 lab=sel}
C {lab_pin.sym} 570 150 0 0 {name=l42 lab=vdd}
T {small gates to unload the residue amplifier} 0 230 0 0 0.2 0.2 {}
