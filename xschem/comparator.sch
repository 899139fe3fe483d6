v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -500 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -500 -320 0 0 {name=p3 lab=inp}
C {ipin.sym} -500 -280 0 0 {name=p4 lab=inn}
C {ipin.sym} -500 -240 0 0 {name=p5 lab=refp}
C {ipin.sym} -500 -200 0 0 {name=p6 lab=refn}
C {ipin.sym} -500 -160 0 0 {name=p7 lab=clk}
C {opin.sym} 1360 -150 0 1 {name=p8 lab=outp}
C {opin.sym} 1860 -150 0 1 {name=p9 lab=outn}
N 20 -330 220 -330 {}
N 220 -330 300 -330 {}
N 300 -330 380 -330 {}
N 380 -330 580 -330 {}
N 300 -330 300 -380 {}
N 20 -270 220 -270 {}
N 220 -270 220 -240 {}
N 220 -240 220 -180 {}
N 580 -270 380 -270 {}
N 380 -270 380 -220 {}
N 380 -220 380 -180 {}
N 180 -300 150 -300 {}
N 150 -300 150 -220 {}
N 150 -220 150 -150 {}
N 150 -150 180 -150 {}
N 150 -220 380 -220 {}
N 420 -300 450 -300 {}
N 450 -300 450 -240 {}
N 450 -240 450 -150 {}
N 450 -150 420 -150 {}
N 220 -240 450 -240 {}
N 20 20 20 -20 {}
N 20 -20 220 -20 {}
N 220 -20 460 -20 {}
N 460 -20 460 20 {}
N 220 -120 220 -20 {}
N 140 20 140 0 {}
N 140 0 380 0 {}
N 380 0 580 0 {}
N 580 0 580 20 {}
N 380 -120 380 0 {}
N 20 80 20 110 {}
N 20 110 80 110 {}
N 80 110 140 110 {}
N 140 110 140 80 {}
N 80 110 80 140 {}
N 460 80 460 110 {}
N 460 110 520 110 {}
N 520 110 580 110 {}
N 580 110 580 80 {}
N 520 110 520 140 {}
N 80 200 80 240 {}
N 80 240 300 240 {}
N 300 240 520 240 {}
N 520 240 520 200 {}
N 300 240 300 280 {}
N 930 -300 900 -300 {}
N 900 -300 900 -225 {}
N 900 -225 900 -150 {}
N 900 -150 930 -150 {}
N 970 -270 970 -225 {}
N 970 -225 970 -180 {}
N 970 -270 970 -225 {}
N 970 -225 970 -180 {}
N 970 -225 1010 -225 {}
N 1010 -225 1050 -225 {}
N 1080 -300 1050 -300 {}
N 1050 -300 1050 -225 {}
N 1050 -225 1050 -100 {}
N 1050 -100 1080 -100 {}
N 1120 -270 1120 -230 {}
N 1120 -170 1120 -150 {}
N 1120 -150 1120 -130 {}
N 1120 -150 1240 -150 {}
N 1240 -150 1240 -130 {}
N 1120 -70 1180 -70 {}
N 1180 -70 1240 -70 {}
N 1180 -70 1180 -40 {}
N 1160 -200 1320 -200 {}
N 1320 -200 1320 -180 {}
N 1320 -180 1320 -100 {}
N 1320 -100 1280 -100 {}
N 1240 -150 1360 -150 {}
N 1430 -300 1400 -300 {}
N 1400 -300 1400 -225 {}
N 1400 -225 1400 -150 {}
N 1400 -150 1430 -150 {}
N 1470 -270 1470 -225 {}
N 1470 -225 1470 -180 {}
N 1470 -270 1470 -225 {}
N 1470 -225 1470 -180 {}
N 1470 -225 1510 -225 {}
N 1510 -225 1550 -225 {}
N 1580 -300 1550 -300 {}
N 1550 -300 1550 -225 {}
N 1550 -225 1550 -100 {}
N 1550 -100 1580 -100 {}
N 1620 -270 1620 -230 {}
N 1620 -170 1620 -150 {}
N 1620 -150 1620 -130 {}
N 1620 -150 1740 -150 {}
N 1740 -150 1740 -130 {}
N 1620 -70 1680 -70 {}
N 1680 -70 1740 -70 {}
N 1680 -70 1680 -40 {}
N 1660 -200 1820 -200 {}
N 1820 -200 1820 -180 {}
N 1820 -180 1820 -100 {}
N 1820 -100 1780 -100 {}
N 1740 -150 1860 -150 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M11 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 1 {name=M10 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 1 {name=M12 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 -380 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 220 -300 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 380 -300 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 580 -300 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 620 -300 0 1 {name=l7 lab=clk}
C {sky130_fd_pr/nfet_01v8.sym} 200 -150 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 -150 0 1 {name=M8 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -150 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 380 -150 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 50 0 0 {name=M1 W=2 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 50 0 1 {name=M2 W=2 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 50 0 0 {name=M4 W=2 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 50 0 1 {name=M3 W=2 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 50 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 180 50 0 1 {name=l11 lab=refp}
C {lab_pin.sym} 420 50 0 0 {name=l12 lab=refn}
C {lab_pin.sym} 620 50 0 1 {name=l13 lab=inn}
C {lab_pin.sym} 20 50 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 460 50 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 140 50 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 580 50 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 20 -20 0 0 {name=l18 lab=drain_x}
C {lab_pin.sym} 580 0 0 1 {name=l19 lab=drain_y}
C {sky130_fd_pr/nfet_01v8.sym} 60 170 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 540 170 0 1 {name=M6 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 110 0 0 {name=l20 lab=source_a}
C {lab_pin.sym} 580 110 0 1 {name=l21 lab=source_b}
C {lab_pin.sym} 300 280 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 80 170 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 520 170 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 40 170 0 0 {name=l25 lab=clk}
C {lab_pin.sym} 560 170 0 1 {name=l26 lab=clk}
C {capa.sym} 700 -180 0 0 {name=C1 m=1 value=1f}
C {capa.sym} 780 -180 0 0 {name=C2 m=1 value=1f}
C {lab_pin.sym} 700 -210 0 1 {name=l27 lab=latch_x}
C {lab_pin.sym} 780 -210 0 1 {name=l28 lab=latch_y}
C {lab_pin.sym} 700 -150 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 780 -150 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 220 -270 0 0 {name=l31 lab=latch_x}
C {lab_pin.sym} 380 -270 0 1 {name=l32 lab=latch_y}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 950 -300 0 0 {name=MPI1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 950 -150 0 0 {name=MNI1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 970 -330 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 970 -300 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 970 -120 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 970 -150 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 900 -225 0 0 {name=l37 lab=latch_y}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -300 0 0 {name=MP1 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -200 0 1 {name=MP2 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=MN1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -100 0 1 {name=MN2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1010 -225 0 1 {name=l38 lab=clear}
C {lab_pin.sym} 1120 -330 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1120 -300 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 1120 -200 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1120 -100 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1240 -100 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1180 -40 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 1320 -180 0 1 {name=l45 lab=outn}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1450 -300 0 0 {name=MPI2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1450 -150 0 0 {name=MNI2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 -330 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 1470 -300 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1470 -120 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 1470 -150 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1400 -225 0 0 {name=l50 lab=latch_x}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=MP3 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -200 0 1 {name=MP4 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=MN3 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -100 0 1 {name=MN4 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1510 -225 0 1 {name=l51 lab=set}
C {lab_pin.sym} 1620 -330 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 1620 -300 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1620 -200 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 1620 -100 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1740 -100 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 1680 -40 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1820 -180 0 1 {name=l58 lab=outp}
T {input pairs lvt 2/1: conduct at the outer taps at ss, 2 um2 for offset} 0 320 0 0 0.2 0.2 {}
T {tails 1/0.15: fast edge, split so the pairs' common modes may differ} 0 350 0 0 0.2 0.2 {}
T {no kickback dummies: the track-and-hold keeps the kick off op and on} 0 380 0 0 0.2 0.2 {}
T {latch nmos 1/0.15, pmos 1/0.15: regeneration at 1 mV at ss} 0 410 0 0 0.2 0.2 {}
T {reset pmos 0.5/0.15: latch nodes back at vdd well within the reset} 0 440 0 0 0.2 0.2 {}
T {wire load estimate} 680 -110 0 0 0.2 0.2 {}
T {inverters nmos 1/0.15, hvt pmos 0.42/0.15: switch low, so both stay low} 950 20 0 0 0.2 0.2 {}
T {while the latch nodes sag together, and load them alike whatever the last decision} 950 50 0 0 0.2 0.2 {}
T {nor latch, nmos 0.84/0.15, series pmos 1.68/0.15: drives the tap tree gates and holds through reset} 950 80 0 0 0.2 0.2 {}
