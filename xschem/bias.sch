v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=vrefp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vrefn}
C {opin.sym} -400 160 0 0 {name=p5 lab=ib_ota}
C {opin.sym} -400 200 0 0 {name=p6 lab=ib_res}
C {opin.sym} -400 240 0 0 {name=p7 lab=ib_err}
C {opin.sym} -400 280 0 0 {name=p8 lab=vcmo}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=2 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ng}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ng}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {lvt: tracks the resamp pair} 40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 0 0 0 {name=M2 W=8 L=1 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=pg}
C {lab_pin.sym} 340 30 0 0 {name=l6 lab=nr}
C {lab_pin.sym} 300 0 0 0 {name=l7 lab=ng}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
T {four times M1} 360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=M3 W=4 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 30 0 0 {name=l9 lab=ng}
C {lab_pin.sym} 660 -30 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l11 lab=pg}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=M4 W=4 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 30 0 0 {name=l13 lab=pg}
C {lab_pin.sym} 980 -30 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 940 0 0 0 {name=l15 lab=pg}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1280 0 0 0 {name=R1 W=1.41 L=45 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 -30 0 0 {name=l17 lab=nr}
C {lab_pin.sym} 1280 30 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1260 0 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M5 W=8 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l20 lab=ib_ota}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=pg}
C {lab_pin.sym} 1620 0 0 0 {name=l23 lab=vdd}
T {twice the core current} 1640 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 0 0 0 {name=M6 W=8 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 30 0 0 {name=l24 lab=ib_res}
C {lab_pin.sym} 1940 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1900 0 0 0 {name=l26 lab=pg}
C {lab_pin.sym} 1940 0 0 0 {name=l27 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2240 0 0 0 {name=M7 W=8 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 30 0 0 {name=l28 lab=ib_err}
C {lab_pin.sym} 2260 -30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 2220 0 0 0 {name=l30 lab=pg}
C {lab_pin.sym} 2260 0 0 0 {name=l31 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=M8 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l32 lab=st}
C {lab_pin.sym} 20 210 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -20 240 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 20 240 0 0 {name=l35 lab=vdd}
T {start-up: weak pull-up} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 240 0 0 {name=M9 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 210 0 0 {name=l36 lab=st}
C {lab_pin.sym} 340 270 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 300 240 0 0 {name=l38 lab=ng}
C {lab_pin.sym} 340 240 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 240 0 0 {name=M10 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 210 0 0 {name=l40 lab=pg}
C {lab_pin.sym} 660 270 0 0 {name=l41 lab=ng}
C {lab_pin.sym} 620 240 0 0 {name=l42 lab=st}
C {lab_pin.sym} 660 240 0 0 {name=l43 lab=vss}
T {kicks the core on} 680 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 240 0 0 {name=R2 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 210 0 0 {name=l44 lab=vrefp}
C {lab_pin.sym} 960 270 0 0 {name=l45 lab=d4}
C {lab_pin.sym} 940 240 0 0 {name=l46 lab=vss}
T {vcmo divider, 5 of 8} 1000 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1280 240 0 0 {name=R3 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 210 0 0 {name=l47 lab=d4}
C {lab_pin.sym} 1280 270 0 0 {name=l48 lab=d3}
C {lab_pin.sym} 1260 240 0 0 {name=l49 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 240 0 0 {name=R4 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 210 0 0 {name=l50 lab=d3}
C {lab_pin.sym} 1600 270 0 0 {name=l51 lab=d2}
C {lab_pin.sym} 1580 240 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1920 240 0 0 {name=R5 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1920 210 0 0 {name=l53 lab=d2}
C {lab_pin.sym} 1920 270 0 0 {name=l54 lab=d1}
C {lab_pin.sym} 1900 240 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2240 240 0 0 {name=R6 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2240 210 0 0 {name=l56 lab=d1}
C {lab_pin.sym} 2240 270 0 0 {name=l57 lab=vcmo}
C {lab_pin.sym} 2220 240 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 480 0 0 {name=R7 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 450 0 0 {name=l59 lab=vcmo}
C {lab_pin.sym} 0 510 0 0 {name=l60 lab=e2}
C {lab_pin.sym} -20 480 0 0 {name=l61 lab=vss}
T {3 of 8} 40 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 480 0 0 {name=R8 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 450 0 0 {name=l62 lab=e2}
C {lab_pin.sym} 320 510 0 0 {name=l63 lab=e1}
C {lab_pin.sym} 300 480 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 640 480 0 0 {name=R9 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 640 450 0 0 {name=l65 lab=e1}
C {lab_pin.sym} 640 510 0 0 {name=l66 lab=vrefn}
C {lab_pin.sym} 620 480 0 0 {name=l67 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 480 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 450 0 0 {name=l68 lab=vcmo}
C {lab_pin.sym} 960 510 0 0 {name=l69 lab=vss}
T {holds vcmo against cmfb kicks} 1000 530 0 0 0.2 0.2 {}
