v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 790 -200 810 {lab=d1}
N -200 710 -200 730 {lab=d2}
N -200 630 -200 650 {lab=d3}
N -200 550 -200 570 {lab=d4}
N -200 1030 -200 1050 {lab=e1}
N -200 950 -200 970 {lab=e2}
N 1260 -170 1260 -140 {lab=ib_err}
N 1260 -140 1460 -140 {lab=ib_err}
N 660 -170 660 -80 {lab=ib_ota}
N 660 -80 1460 -80 {lab=ib_ota}
N 960 -170 960 -110 {lab=ib_res}
N 960 -110 1460 -110 {lab=ib_res}
N 20 -170 20 -140 {lab=ncas}
N 20 -140 20 -120 {lab=ncas}
N 20 -140 130 -140 {lab=ncas}
N 130 -140 130 30 {lab=ncas}
N 130 30 320 30 {lab=ncas}
N -340 150 -300 150 {lab=ng}
N -300 80 -300 150 {lab=ng}
N -300 80 -40 80 {lab=ng}
N -40 80 -40 150 {lab=ng}
N -40 80 20 80 {lab=ng}
N -40 150 -20 150 {lab=ng}
N 20 -60 20 80 {lab=ng}
N 20 80 20 120 {lab=ng}
N 20 80 220 80 {lab=ng}
N 220 80 220 90 {lab=ng}
N 220 150 320 150 {lab=ngate}
N 360 60 360 120 {lab=nmid}
N 360 180 360 220 {lab=nr}
N -40 -270 -40 -200 {lab=pcas}
N -40 -270 300 -270 {lab=pcas}
N -40 -200 -20 -200 {lab=pcas}
N 300 -270 300 -200 {lab=pcas}
N 300 -270 420 -270 {lab=pcas}
N 300 -200 320 -200 {lab=pcas}
N 360 -60 360 -20 {lab=pcas}
N 360 -20 360 0 {lab=pcas}
N 360 -20 420 -20 {lab=pcas}
N 420 -270 420 -20 {lab=pcas}
N 420 -270 600 -270 {lab=pcas}
N 600 -270 600 -200 {lab=pcas}
N 600 -270 900 -270 {lab=pcas}
N 600 -200 620 -200 {lab=pcas}
N 900 -270 900 -200 {lab=pcas}
N 900 -270 1200 -270 {lab=pcas}
N 900 -200 920 -200 {lab=pcas}
N 1200 -270 1200 -200 {lab=pcas}
N 1200 -270 1400 -270 {lab=pcas}
N 1200 -200 1220 -200 {lab=pcas}
N -200 -440 -200 -130 {lab=pg}
N -200 -440 -40 -440 {lab=pg}
N -40 -440 -40 -340 {lab=pg}
N -40 -440 300 -440 {lab=pg}
N -40 -340 -20 -340 {lab=pg}
N 300 -440 300 -340 {lab=pg}
N 300 -440 400 -440 {lab=pg}
N 300 -340 320 -340 {lab=pg}
N 360 -170 360 -140 {lab=pg}
N 360 -140 360 -120 {lab=pg}
N 360 -140 400 -140 {lab=pg}
N 400 -440 400 -140 {lab=pg}
N 400 -440 600 -440 {lab=pg}
N 600 -440 600 -340 {lab=pg}
N 600 -440 900 -440 {lab=pg}
N 600 -340 620 -340 {lab=pg}
N 900 -440 900 -340 {lab=pg}
N 900 -440 1200 -440 {lab=pg}
N 900 -340 920 -340 {lab=pg}
N 1200 -440 1200 -340 {lab=pg}
N 1200 -440 1360 -440 {lab=pg}
N 1200 -340 1220 -340 {lab=pg}
N 20 -310 20 -230 {lab=src1}
N 360 -310 360 -230 {lab=src2}
N 1260 -310 1260 -230 {lab=src_err}
N 660 -310 660 -230 {lab=src_ota}
N 960 -310 960 -230 {lab=src_res}
N -380 -310 -380 -100 {lab=st}
N -380 -100 -380 120 {lab=st}
N -380 -100 -240 -100 {lab=st}
N -200 870 -200 880 {lab=vcmo}
N -200 880 -200 890 {lab=vcmo}
N -200 880 0 880 {lab=vcmo}
N 0 880 1460 880 {lab=vcmo}
N -560 -480 -380 -480 {lab=vdd}
N -380 -480 -380 -370 {lab=vdd}
N -380 -480 20 -480 {lab=vdd}
N 20 -480 20 -370 {lab=vdd}
N 20 -480 360 -480 {lab=vdd}
N 360 -480 360 -370 {lab=vdd}
N 360 -480 660 -480 {lab=vdd}
N 660 -480 660 -370 {lab=vdd}
N 660 -480 960 -480 {lab=vdd}
N 960 -480 960 -370 {lab=vdd}
N 960 -480 1260 -480 {lab=vdd}
N 1260 -480 1260 -370 {lab=vdd}
N -560 1140 -200 1140 {lab=vrefn}
N -200 1110 -200 1140 {lab=vrefn}
N -560 460 -200 460 {lab=vrefp}
N -200 460 -200 490 {lab=vrefp}
N -560 360 -380 360 {lab=vss}
N -380 180 -380 360 {lab=vss}
N -380 360 20 360 {lab=vss}
N 20 180 20 360 {lab=vss}
N 20 360 360 360 {lab=vss}
N 360 280 360 360 {lab=vss}
C {iopin.sym} -560 -480 0 0 {name=p1 lab=vdd}
C {iopin.sym} -560 360 0 0 {name=p2 lab=vss}
C {ipin.sym} -560 460 0 0 {name=p3 lab=vrefp}
C {ipin.sym} -560 1140 0 0 {name=p4 lab=vrefn}
C {opin.sym} 1460 -80 0 1 {name=p5 lab=ib_ota}
C {opin.sym} 1460 -110 0 1 {name=p6 lab=ib_res}
C {opin.sym} 1460 -140 0 1 {name=p7 lab=ib_err}
C {opin.sym} 1460 880 0 1 {name=p8 lab=vcmo}
C {sky130_fd_pr/pfet_01v8.sym} -400 -340 0 0 {name=M14 W=0.42 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -360 150 0 1 {name=M15 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -220 -100 0 0 {name=M16 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -340 0 0 {name=M4 W=20 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=M5 W=40 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 20 -90 0 0 {name=R2 W=0.35 L=24 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 150 0 0 {name=M1 W=6 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 -340 0 0 {name=M6 W=20 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 -200 0 0 {name=M7 W=40 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 360 -90 0 0 {name=R3 W=0.35 L=21 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 30 0 0 {name=M3 W=12 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 150 0 0 {name=M2 W=24 L=1 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 360 250 0 0 {name=R1 W=1.41 L=25.5 model=res_high_po spiceprefix=X mult=1}
C {vsource.sym} 220 120 0 0 {name=V1 value=0 savecurrent=false}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -340 0 0 {name=M8 W=40 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -200 0 0 {name=M9 W=80 L=1 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 -340 0 0 {name=M10 W=40 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 -200 0 0 {name=M11 W=80 L=1 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 -340 0 0 {name=M12 W=40 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 -200 0 0 {name=M13 W=80 L=1 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {capa.sym} 1360 -410 0 0 {name=C2 m=1 value=5f}
C {capa.sym} 1400 -240 0 0 {name=C3 m=1 value=5f}
C {lab_pin.sym} -380 -340 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -340 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 360 -340 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 660 -340 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 960 -340 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 1260 -340 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 20 -200 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 360 -200 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 660 -200 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 960 -200 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 1260 -200 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 20 150 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 360 150 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 360 30 0 1 {name=l16 lab=vss}
C {lab_pin.sym} -380 150 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 340 250 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 0 -90 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 340 -90 0 0 {name=l20 lab=vss}
C {lab_pin.sym} -420 -340 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 1360 -380 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1400 -210 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -200 -70 0 1 {name=l27 lab=vss}
C {lab_pin.sym} -200 -100 0 1 {name=l28 lab=vss}
T {weak kick: no overshoot} -190 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -200 520 0 0 {name=R4 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -200 600 0 0 {name=R5 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -200 680 0 0 {name=R6 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -200 760 0 0 {name=R7 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -200 840 0 0 {name=R8 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -200 920 0 0 {name=R9 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -200 1000 0 0 {name=R10 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -200 1080 0 0 {name=R11 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -220 520 0 0 {name=l29 lab=vss}
C {lab_pin.sym} -220 600 0 0 {name=l30 lab=vss}
C {lab_pin.sym} -220 680 0 0 {name=l31 lab=vss}
C {lab_pin.sym} -220 760 0 0 {name=l32 lab=vss}
C {lab_pin.sym} -220 840 0 0 {name=l33 lab=vss}
C {lab_pin.sym} -220 920 0 0 {name=l34 lab=vss}
C {lab_pin.sym} -220 1000 0 0 {name=l35 lab=vss}
C {lab_pin.sym} -220 1080 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 910 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 940 0 1 {name=l39 lab=vss}
T {start-up: weak pull-up} -370 -295 0 0 0.2 0.2 {}
T {l=2: light pg for start-up} 30 -295 0 0 0.2 0.2 {}
T {twice the core current} 670 -295 0 0 0.2 0.2 {}
T {l=1: cascode gain 70} 30 -160 0 0 0.2 0.2 {}
T {M2 vds about 0.2 v} 30 -45 0 0 0.2 0.2 {}
T {splits vsd of M6 and M7} 150 -80 0 0 0.2 0.2 {}
T {w/l of M1, matched vgs} 370 75 0 0 0.2 0.2 {}
T {four times M1} 370 195 0 0 0.2 0.2 {}
T {10 ua per core branch} 370 295 0 0 0.2 0.2 {}
T {lvt: tracks the resamp pair} 30 195 0 0 0.2 0.2 {}
T {loop break for loops_ac} 60 95 0 0 0.2 0.2 {}
T {wire load estimate} 1340 -190 0 0 0.2 0.2 {}
T {wire load estimate} 1345 -355 0 0 0.2 0.2 {}
T {vcmo divider, 5 of 8} -80 700 0 0 0.2 0.2 {}
T {3 of 8} -80 1020 0 0 0.2 0.2 {}
T {holds vcmo against cmfb kicks} 30 970 0 0 0.2 0.2 {}
C {lab_wire.sym} -200 800 1 0 {name=lw1 lab=d1}
C {lab_wire.sym} -200 720 1 0 {name=lw2 lab=d2}
C {lab_wire.sym} -200 640 1 0 {name=lw3 lab=d3}
C {lab_wire.sym} -200 560 1 0 {name=lw4 lab=d4}
C {lab_wire.sym} -200 1040 1 0 {name=lw5 lab=e1}
C {lab_wire.sym} -200 960 1 0 {name=lw6 lab=e2}
C {lab_wire.sym} 220 30 0 0 {name=lw7 lab=ncas}
C {lab_wire.sym} -170 80 0 0 {name=lw8 lab=ng}
C {lab_wire.sym} 270 150 0 0 {name=lw9 lab=ngate}
C {lab_wire.sym} 360 90 1 0 {name=lw10 lab=nmid}
C {lab_wire.sym} 360 200 1 0 {name=lw11 lab=nr}
C {lab_wire.sym} 130 -270 0 0 {name=lw12 lab=pcas}
C {lab_wire.sym} 130 -440 0 0 {name=lw13 lab=pg}
C {lab_wire.sym} 20 -260 1 0 {name=lw14 lab=src1}
C {lab_wire.sym} 360 -260 1 0 {name=lw15 lab=src2}
C {lab_wire.sym} 1260 -260 1 0 {name=lw16 lab=src_err}
C {lab_wire.sym} 660 -260 1 0 {name=lw17 lab=src_ota}
C {lab_wire.sym} 960 -260 1 0 {name=lw18 lab=src_res}
C {lab_wire.sym} -380 10 1 0 {name=lw19 lab=st}
