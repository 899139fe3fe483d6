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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=6 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ng}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ng}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {lvt: tracks the resamp pair} 40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 0 0 0 {name=M2 W=24 L=1 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=nmid}
C {lab_pin.sym} 340 30 0 0 {name=l6 lab=nr}
C {lab_pin.sym} 300 0 0 0 {name=l7 lab=ngate}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
T {four times M1} 360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 0 0 0 {name=M3 W=12 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=pcas}
C {lab_pin.sym} 660 30 0 0 {name=l10 lab=nmid}
C {lab_pin.sym} 620 0 0 0 {name=l11 lab=ncas}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vss}
T {w/l of M1, matched vgs} 680 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 0 0 0 {name=R1 W=1.41 L=25.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 -30 0 0 {name=l13 lab=nr}
C {lab_pin.sym} 960 30 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 940 0 0 0 {name=l15 lab=vss}
T {10 ua per core branch} 1000 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1280 0 0 0 {name=R2 W=0.35 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 -30 0 0 {name=l16 lab=ncas}
C {lab_pin.sym} 1280 30 0 0 {name=l17 lab=ng}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=vss}
T {M2 vds about 0.2 v} 1320 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=R3 W=0.35 L=21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l19 lab=pg}
C {lab_pin.sym} 1600 30 0 0 {name=l20 lab=pcas}
C {lab_pin.sym} 1580 0 0 0 {name=l21 lab=vss}
T {splits vsd of M6 and M7} 1640 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 240 0 0 {name=M4 W=20 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l22 lab=src1}
C {lab_pin.sym} 20 210 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} -20 240 0 0 {name=l24 lab=pg}
C {lab_pin.sym} 20 240 0 0 {name=l25 lab=vdd}
T {l=2: light pg for start-up} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 240 0 0 {name=M5 W=40 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 270 0 0 {name=l26 lab=ncas}
C {lab_pin.sym} 340 210 0 0 {name=l27 lab=src1}
C {lab_pin.sym} 300 240 0 0 {name=l28 lab=pcas}
C {lab_pin.sym} 340 240 0 0 {name=l29 lab=vdd}
T {l=1: cascode gain 70} 360 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 240 0 0 {name=M6 W=20 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 270 0 0 {name=l30 lab=src2}
C {lab_pin.sym} 660 210 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 620 240 0 0 {name=l32 lab=pg}
C {lab_pin.sym} 660 240 0 0 {name=l33 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 240 0 0 {name=M7 W=40 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 270 0 0 {name=l34 lab=pg}
C {lab_pin.sym} 980 210 0 0 {name=l35 lab=src2}
C {lab_pin.sym} 940 240 0 0 {name=l36 lab=pcas}
C {lab_pin.sym} 980 240 0 0 {name=l37 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 480 0 0 {name=M8 W=40 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l38 lab=src_ota}
C {lab_pin.sym} 20 450 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} -20 480 0 0 {name=l40 lab=pg}
C {lab_pin.sym} 20 480 0 0 {name=l41 lab=vdd}
T {twice the core current} 40 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 480 0 0 {name=M9 W=80 L=1 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 510 0 0 {name=l42 lab=ib_ota}
C {lab_pin.sym} 340 450 0 0 {name=l43 lab=src_ota}
C {lab_pin.sym} 300 480 0 0 {name=l44 lab=pcas}
C {lab_pin.sym} 340 480 0 0 {name=l45 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 480 0 0 {name=M10 W=40 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 510 0 0 {name=l46 lab=src_res}
C {lab_pin.sym} 660 450 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 620 480 0 0 {name=l48 lab=pg}
C {lab_pin.sym} 660 480 0 0 {name=l49 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 480 0 0 {name=M11 W=80 L=1 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 510 0 0 {name=l50 lab=ib_res}
C {lab_pin.sym} 980 450 0 0 {name=l51 lab=src_res}
C {lab_pin.sym} 940 480 0 0 {name=l52 lab=pcas}
C {lab_pin.sym} 980 480 0 0 {name=l53 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 480 0 0 {name=M12 W=40 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 510 0 0 {name=l54 lab=src_err}
C {lab_pin.sym} 1300 450 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1260 480 0 0 {name=l56 lab=pg}
C {lab_pin.sym} 1300 480 0 0 {name=l57 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 480 0 0 {name=M13 W=80 L=1 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 510 0 0 {name=l58 lab=ib_err}
C {lab_pin.sym} 1620 450 0 0 {name=l59 lab=src_err}
C {lab_pin.sym} 1580 480 0 0 {name=l60 lab=pcas}
C {lab_pin.sym} 1620 480 0 0 {name=l61 lab=vdd}
C {capa.sym} 1280 240 0 0 {name=C2 m=1 value=5f}
C {lab_pin.sym} 1280 210 0 0 {name=l62 lab=pg}
C {lab_pin.sym} 1280 270 0 0 {name=l63 lab=vss}
C {capa.sym} 1600 240 0 0 {name=C3 m=1 value=5f}
C {lab_pin.sym} 1600 210 0 0 {name=l64 lab=pcas}
C {lab_pin.sym} 1600 270 0 0 {name=l65 lab=vss}
T {wire load estimate} 1320 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=M14 W=0.42 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l66 lab=st}
C {lab_pin.sym} 20 690 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} -20 720 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 20 720 0 0 {name=l69 lab=vdd}
T {start-up: weak pull-up} 40 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 720 0 0 {name=M15 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 690 0 0 {name=l70 lab=st}
C {lab_pin.sym} 340 750 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 300 720 0 0 {name=l72 lab=ng}
C {lab_pin.sym} 340 720 0 0 {name=l73 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 720 0 0 {name=M16 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 690 0 0 {name=l74 lab=pg}
C {lab_pin.sym} 660 750 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 620 720 0 0 {name=l76 lab=st}
C {lab_pin.sym} 660 720 0 0 {name=l77 lab=vss}
T {weak kick: no overshoot} 680 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 960 0 0 {name=R4 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 930 0 0 {name=l78 lab=vrefp}
C {lab_pin.sym} 0 990 0 0 {name=l79 lab=d4}
C {lab_pin.sym} -20 960 0 0 {name=l80 lab=vss}
T {vcmo divider, 5 of 8} 40 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 960 0 0 {name=R5 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 930 0 0 {name=l81 lab=d4}
C {lab_pin.sym} 320 990 0 0 {name=l82 lab=d3}
C {lab_pin.sym} 300 960 0 0 {name=l83 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 640 960 0 0 {name=R6 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 640 930 0 0 {name=l84 lab=d3}
C {lab_pin.sym} 640 990 0 0 {name=l85 lab=d2}
C {lab_pin.sym} 620 960 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 960 960 0 0 {name=R7 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 930 0 0 {name=l87 lab=d2}
C {lab_pin.sym} 960 990 0 0 {name=l88 lab=d1}
C {lab_pin.sym} 940 960 0 0 {name=l89 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1280 960 0 0 {name=R8 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 930 0 0 {name=l90 lab=d1}
C {lab_pin.sym} 1280 990 0 0 {name=l91 lab=vcmo}
C {lab_pin.sym} 1260 960 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=R9 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1170 0 0 {name=l93 lab=vcmo}
C {lab_pin.sym} 0 1230 0 0 {name=l94 lab=e2}
C {lab_pin.sym} -20 1200 0 0 {name=l95 lab=vss}
T {3 of 8} 40 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 1200 0 0 {name=R10 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 1170 0 0 {name=l96 lab=e2}
C {lab_pin.sym} 320 1230 0 0 {name=l97 lab=e1}
C {lab_pin.sym} 300 1200 0 0 {name=l98 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 640 1200 0 0 {name=R11 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 640 1170 0 0 {name=l99 lab=e1}
C {lab_pin.sym} 640 1230 0 0 {name=l100 lab=vrefn}
C {lab_pin.sym} 620 1200 0 0 {name=l101 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 1200 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 1170 0 0 {name=l102 lab=vcmo}
C {lab_pin.sym} 960 1230 0 0 {name=l103 lab=vss}
T {holds vcmo against cmfb kicks} 1000 1250 0 0 0.2 0.2 {}
C {vsource.sym} 1920 1200 0 0 {name=V1 value=0 savecurrent=false}
C {lab_pin.sym} 1920 1170 0 0 {name=l200 lab=ng}
C {lab_pin.sym} 1920 1230 0 0 {name=l201 lab=ngate}
T {loop break for loops_ac} 1860 1250 0 0 0.2 0.2 {}
