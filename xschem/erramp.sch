v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 420 -110 420 -100 {lab=dio}
N 420 -110 490 -110 {lab=dio}
N 460 -140 490 -140 {lab=dio}
N 490 -140 490 -110 {lab=dio}
N 490 -140 520 -140 {lab=dio}
N -100 200 560 200 {lab=ein}
N 560 200 560 230 {lab=ein}
N -100 -60 60 -60 {lab=eip}
N 920 10 920 40 {lab=fm}
N 920 40 1020 40 {lab=fm}
N 1020 10 1020 40 {lab=fm}
N 1020 40 1140 40 {lab=fm}
N 1140 40 1140 50 {lab=fm}
N 560 290 620 290 {lab=gn}
N 600 0 620 0 {lab=gn}
N 620 0 620 290 {lab=gn}
N 620 290 680 290 {lab=gn}
N 680 290 770 290 {lab=gn}
N 770 270 770 290 {lab=gn}
N 60 0 150 0 {lab=gp}
N 150 0 210 0 {lab=gp}
N 160 -70 160 -40 {lab=gp}
N 160 -40 210 -40 {lab=gp}
N 210 -40 210 0 {lab=gp}
N 210 -40 260 -40 {lab=gp}
N 210 0 360 0 {lab=gp}
N 260 -70 260 -40 {lab=gp}
N 360 0 380 0 {lab=gp}
N 720 150 720 180 {lab=gz}
N 720 180 770 180 {lab=gz}
N 770 180 770 210 {lab=gz}
N 770 180 820 180 {lab=gz}
N 820 150 820 180 {lab=gz}
N -100 80 260 80 {lab=ib}
N 260 80 260 130 {lab=ib}
N 260 80 320 80 {lab=ib}
N 260 130 280 130 {lab=ib}
N 320 80 320 100 {lab=ib}
N 320 80 430 80 {lab=ib}
N 430 80 430 130 {lab=ib}
N 430 130 450 130 {lab=ib}
N 560 -110 560 -100 {lab=out}
N 560 -110 720 -110 {lab=out}
N 720 -110 720 -70 {lab=out}
N 720 -70 720 70 {lab=out}
N 720 -70 760 -70 {lab=out}
N 720 70 720 90 {lab=out}
N 720 70 820 70 {lab=out}
N 760 -70 920 -70 {lab=out}
N 820 70 820 90 {lab=out}
N 920 -70 920 -50 {lab=out}
N 920 -70 1020 -70 {lab=out}
N 1020 -70 1020 -50 {lab=out}
N 420 -40 420 -30 {lab=d3}
N 560 -40 560 -30 {lab=d4}
N 420 30 420 45 {lab=tail}
N 420 45 420 60 {lab=tail}
N 420 60 490 60 {lab=tail}
N 490 60 490 100 {lab=tail}
N 490 60 560 60 {lab=tail}
N 560 30 560 60 {lab=tail}
N 160 -160 160 -130 {lab=vctrl}
N 160 -160 210 -160 {lab=vctrl}
N 210 -190 210 -160 {lab=vctrl}
N 210 -160 260 -160 {lab=vctrl}
N 260 -160 260 -130 {lab=vctrl}
N 340 -240 340 -170 {lab=vdd}
N 340 -110 340 -70 {lab=cg}
N 340 -70 380 -70 {lab=cg}
N 380 -70 380 -40 {lab=cg}
N 380 -140 380 -110 {lab=dio}
N 380 -110 420 -110 {lab=dio}
N 340 -10 340 45 {lab=tail}
N 340 45 420 45 {lab=tail}
N 1140 110 1140 140 {lab=vctrl}
N 1140 140 1240 140 {lab=vctrl}
N 1240 140 1340 140 {lab=vctrl}
N 1340 140 1440 140 {lab=vctrl}
N -100 -240 340 -240 {lab=vdd}
N 340 -240 420 -240 {lab=vdd}
N 420 -240 420 -170 {lab=vdd}
N 420 -240 560 -240 {lab=vdd}
N 560 -240 560 -170 {lab=vdd}
N -100 400 320 400 {lab=vss}
N 320 160 320 400 {lab=vss}
N 320 400 490 400 {lab=vss}
N 490 160 490 400 {lab=vss}
N 490 400 680 400 {lab=vss}
N 680 350 680 400 {lab=vss}
N 680 400 1240 400 {lab=vss}
N 1240 200 1240 400 {lab=vss}
N 1240 400 1340 400 {lab=vss}
N 1340 200 1340 400 {lab=vss}
C {iopin.sym} -100 -240 0 0 {name=p1 lab=vdd}
C {iopin.sym} -100 400 0 0 {name=p2 lab=vss}
C {ipin.sym} -100 -60 0 0 {name=p3 lab=eip}
C {ipin.sym} -100 200 0 0 {name=p4 lab=ein}
C {opin.sym} 1440 140 0 1 {name=p5 lab=vctrl}
C {ipin.sym} -100 80 0 0 {name=p6 lab=ib}
C {ipin.sym} -100 480 0 0 {name=p7 lab=eaz}
C {ipin.sym} -100 520 0 0 {name=p8 lab=eazb}
C {ipin.sym} -100 560 0 0 {name=p9 lab=upd}
C {ipin.sym} -100 600 0 0 {name=p10 lab=updb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 -30 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {capa.sym} 150 30 0 0 {name=CW2 m=1 value=3f}
C {sky130_fd_pr/nfet_01v8.sym} 140 -100 2 1 {name=M9 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 280 -100 0 1 {name=M10 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 130 0 0 {name=M1 W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 470 130 0 0 {name=M2 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M3 W=10 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 580 0 0 1 {name=M4 W=10 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -70 0 0 {name=M13 W=20 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 -70 0 1 {name=M14 W=20 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 -140 0 1 {name=M5 W=40 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 -140 0 0 {name=M6 W=40 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 260 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {capa.sym} 760 -40 0 0 {name=CW1 m=1 value=5f}
C {sky130_fd_pr/nfet_01v8.sym} 700 120 2 1 {name=M7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 840 120 0 1 {name=M8 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {vsource.sym} 770 240 0 0 {name=V1 value=0 savecurrent=false}
C {capa.sym} 680 320 0 0 {name=CW3 m=1 value=3f}
C {sky130_fd_pr/nfet_01v8.sym} 900 -20 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -20 2 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1140 80 0 0 {name=R1 W=0.35 L=20.0 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 170 0 0 {name=C3 model=cap_mim_m3_1 W=30.0 L=30.0 MF=1 spiceprefix=X}
C {capa.sym} 1340 170 0 0 {name=CW4 m=1 value=10f}
C {lab_pin.sym} 320 130 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 490 130 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 720 120 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 920 -20 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 560 0 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 420 -70 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 560 -70 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 600 -70 0 1 {name=l30 lab=cg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 -140 0 1 {name=M17 W=10 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 360 -40 0 1 {name=M18 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -140 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 340 -40 0 0 {name=l32 lab=vss}
C {lab_wire.sym} 360 -70 0 0 {name=lw10 lab=cg}
C {lab_pin.sym} 160 -100 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 150 60 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 760 -10 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1120 80 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 420 -140 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 560 -140 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 260 -100 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 820 120 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 1020 -20 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 210 -190 0 1 {name=l20 lab=vctrl}
C {lab_pin.sym} 120 -100 0 0 {name=l21 lab=eaz}
C {lab_pin.sym} 300 -100 0 1 {name=l22 lab=eazb}
C {lab_pin.sym} 680 120 0 0 {name=l23 lab=eaz}
C {lab_pin.sym} 860 120 0 1 {name=l24 lab=eazb}
C {lab_pin.sym} 880 -20 0 0 {name=l26 lab=upd}
C {lab_pin.sym} 1060 -20 0 1 {name=l27 lab=updb}
T {M3, M4 small gate area: little load on the} -20 105 0 0 0.2 0.2 {}
T {input capacitors, 0.23 V or more of drain-source} -20 117 0 0 0.2 0.2 {}
T {M13, M14 lvt cascodes: keep out off the floating gn} 640 -200 0 0 0.2 0.2 {}
T {M17, M18 quarter-current leg: cg sits one narrow gate-source} 640 -186 0 0 0.2 0.2 {}
T {drop above the tail and follows the input common mode,} 640 -172 0 0 0.2 0.2 {}
T {so the output never couples onto vctrl} 640 -158 0 0 0.2 0.2 {}
T {2:1, low overdrive:} 335 166 0 0 0.2 0.2 {}
T {tail saturated at 0.9 V} 335 178 0 0 0.2 0.2 {}
T {M5, M6 long and wide: saturated with out at 1.3 V on 1.71 V} 640 -225 0 0 0.2 0.2 {}
T {input cap, holds the offset} 20 20 0 0 0.2 0.2 {}
T {small: its charge lands on out} 870 200 0 0 0.2 0.2 {}
T {zeroes at vctrl, matches m7} 40 -210 0 0 0.2 0.2 {}
T {update switch} 900 -120 0 0 0.2 0.2 {}
T {low: the pair charges the cap} 1160 100 0 0 0.2 0.2 {}
T {filter cap, loop factor under 0.1 at ff} 1260 200 0 0 0.2 0.2 {}
T {wire load estimate} 1290 250 0 0 0.2 0.2 {}
T {wire load estimate} 770 10 0 0 0.2 0.2 {}
T {wire load estimate} 20 45 0 0 0.2 0.2 {}
T {wire load estimate} 700 360 0 0 0.2 0.2 {}
T {auto-zero loop break for loops_ac} 800 260 0 0 0.2 0.2 {}
C {lab_wire.sym} 450 -110 0 0 {name=lw1 lab=dio}
C {lab_wire.sym} 1080 40 0 0 {name=lw2 lab=fm}
C {lab_wire.sym} 620 140 1 0 {name=lw3 lab=gn}
C {lab_wire.sym} 130 0 0 0 {name=lw4 lab=gp}
C {lab_wire.sym} 740 180 0 0 {name=lw5 lab=gz}
C {lab_wire.sym} 640 -110 0 0 {name=lw6 lab=out}
C {lab_wire.sym} 450 60 0 0 {name=lw7 lab=tail}
C {lab_wire.sym} 420 -35 3 0 {name=lw8 lab=d3}
C {lab_wire.sym} 560 -35 3 0 {name=lw9 lab=d4}
