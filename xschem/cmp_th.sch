v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} 50 110 0 0 {name=p5 lab=inp}
C {ipin.sym} 1100 110 0 0 {name=p11 lab=inn}
C {ipin.sym} 400 110 0 0 {name=p7 lab=refp}
C {ipin.sym} 750 110 0 0 {name=p9 lab=refn}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=trk}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=trkb}
C {opin.sym} 50 -170 0 1 {name=p6 lab=heldp}
C {opin.sym} 1100 -170 0 1 {name=p12 lab=heldn}
C {opin.sym} 400 -170 0 1 {name=p8 lab=heldrefp}
C {opin.sym} 750 -170 0 1 {name=p10 lab=heldrefn}
N 20 -30 20 -60 {}
N 20 -60 50 -60 {}
N 50 -60 80 -60 {}
N 80 -60 80 -30 {}
N 20 30 20 60 {}
N 20 60 50 60 {}
N 50 60 80 60 {}
N 80 60 80 30 {}
N 50 60 50 110 {}
N 50 -60 50 -120 {}
N 50 -120 50 -170 {}
N 50 -120 170 -120 {}
N 370 -30 370 -60 {}
N 370 -60 400 -60 {}
N 400 -60 430 -60 {}
N 430 -60 430 -30 {}
N 370 30 370 60 {}
N 370 60 400 60 {}
N 400 60 430 60 {}
N 430 60 430 30 {}
N 400 60 400 110 {}
N 400 -60 400 -120 {}
N 400 -120 400 -170 {}
N 400 -120 520 -120 {}
N 720 -30 720 -60 {}
N 720 -60 750 -60 {}
N 750 -60 780 -60 {}
N 780 -60 780 -30 {}
N 720 30 720 60 {}
N 720 60 750 60 {}
N 750 60 780 60 {}
N 780 60 780 30 {}
N 750 60 750 110 {}
N 750 -60 750 -120 {}
N 750 -120 750 -170 {}
N 750 -120 870 -120 {}
N 1070 -30 1070 -60 {}
N 1070 -60 1100 -60 {}
N 1100 -60 1130 -60 {}
N 1130 -60 1130 -30 {}
N 1070 30 1070 60 {}
N 1070 60 1100 60 {}
N 1100 60 1130 60 {}
N 1130 60 1130 30 {}
N 1100 60 1100 110 {}
N 1100 -60 1100 -120 {}
N 1100 -120 1100 -170 {}
N 1100 -120 1220 -120 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 0 0 1 {name=MP1 W=1.26 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 170 -90 0 0 {name=C1 model=cap_mim_m3_1 W=2.7 L=2.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 170 -60 0 1 {name=l1 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=trk}
C {lab_pin.sym} 120 0 0 1 {name=l3 lab=trkb}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 80 0 0 0 {name=l5 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 350 0 0 0 {name=MN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 0 0 1 {name=MP2 W=1.26 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -90 0 0 {name=C2 model=cap_mim_m3_1 W=2.7 L=2.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 -60 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 330 0 0 0 {name=l7 lab=trk}
C {lab_pin.sym} 470 0 0 1 {name=l8 lab=trkb}
C {lab_pin.sym} 370 0 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 430 0 0 0 {name=l10 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 0 {name=MN3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 1 {name=MP3 W=1.26 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 870 -90 0 0 {name=C3 model=cap_mim_m3_1 W=2.7 L=2.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 870 -60 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 680 0 0 0 {name=l12 lab=trk}
C {lab_pin.sym} 820 0 0 1 {name=l13 lab=trkb}
C {lab_pin.sym} 720 0 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l15 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1050 0 0 0 {name=MN4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1150 0 0 1 {name=MP4 W=1.26 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 -90 0 0 {name=C4 model=cap_mim_m3_1 W=2.7 L=2.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1220 -60 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 1030 0 0 0 {name=l17 lab=trk}
C {lab_pin.sym} 1170 0 0 1 {name=l18 lab=trkb}
C {lab_pin.sym} 1070 0 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1130 0 0 0 {name=l20 lab=vdd}
T {lvt gates: on at any tap and either swing at ss} 0 160 0 0 0.2 0.2 {}
T {nmos 0.42/0.15: least charge onto op and on as the hold opens} 0 190 0 0 0.2 0.2 {}
T {pmos 1.26/0.35: carries the upper taps, lag behind bank A within the aperture budget} 0 220 0 0 0.2 0.2 {}
T {mim 2.7 x 2.7 um, about 16 fF: kickback and kT/C against the residue amplifier's load} 0 250 0 0 0.2 0.2 {}
T {the four held nodes sit pairwise equal at threshold, so their pedestals cancel there} 0 280 0 0 0.2 0.2 {}
