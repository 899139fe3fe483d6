v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -220 0 0 {name=p3 lab=inp}
C {ipin.sym} -600 -180 0 0 {name=p4 lab=inn}
C {ipin.sym} -600 -140 0 0 {name=p5 lab=refp}
C {ipin.sym} -600 -100 0 0 {name=p6 lab=refn}
C {ipin.sym} -600 -60 0 0 {name=p7 lab=clk}
C {opin.sym} -600 -20 0 0 {name=p8 lab=outp}
C {opin.sym} -600 20 0 0 {name=p9 lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M1 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l1 lab=drain_x}
C {lab_pin.sym} -20 400 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 430 0 1 {name=l3 lab=source_a}
C {lab_pin.sym} 20 400 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M2 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l5 lab=drain_y}
C {lab_pin.sym} 180 400 0 0 {name=l6 lab=refp}
C {lab_pin.sym} 220 430 0 1 {name=l7 lab=source_a}
C {lab_pin.sym} 220 400 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M3 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l9 lab=drain_y}
C {lab_pin.sym} 380 400 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 420 430 0 1 {name=l11 lab=source_b}
C {lab_pin.sym} 420 400 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M4 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l13 lab=drain_x}
C {lab_pin.sym} 580 400 0 0 {name=l14 lab=refn}
C {lab_pin.sym} 620 430 0 1 {name=l15 lab=source_b}
C {lab_pin.sym} 620 400 0 1 {name=l16 lab=vss}
T {each pair balanced at threshold} 0 460 0 0 0.2 0.2 {}
T {2 um2 each for offset} 0 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 560 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 530 0 1 {name=l17 lab=source_a}
C {lab_pin.sym} 80 560 0 0 {name=l18 lab=clk}
C {lab_pin.sym} 120 590 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 120 560 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 560 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 530 0 1 {name=l21 lab=source_b}
C {lab_pin.sym} 480 560 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 520 590 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 520 560 0 1 {name=l24 lab=vss}
T {split tails: pair common modes differ} 100 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=M19 W=2 L=0.36 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l25 lab=clk}
C {lab_pin.sym} 880 400 0 0 {name=l26 lab=inp}
C {lab_pin.sym} 920 430 0 1 {name=l27 lab=clk}
C {lab_pin.sym} 920 400 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1050 400 0 0 {name=M20 W=2 L=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 370 0 1 {name=l29 lab=clk}
C {lab_pin.sym} 1030 400 0 0 {name=l30 lab=refp}
C {lab_pin.sym} 1070 430 0 1 {name=l31 lab=clk}
C {lab_pin.sym} 1070 400 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=M21 W=2 L=0.36 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l33 lab=clk}
C {lab_pin.sym} 1180 400 0 0 {name=l34 lab=inn}
C {lab_pin.sym} 1220 430 0 1 {name=l35 lab=clk}
C {lab_pin.sym} 1220 400 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1350 400 0 0 {name=M22 W=2 L=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 370 0 1 {name=l37 lab=clk}
C {lab_pin.sym} 1330 400 0 0 {name=l38 lab=refn}
C {lab_pin.sym} 1370 430 0 1 {name=l39 lab=clk}
C {lab_pin.sym} 1370 400 0 1 {name=l40 lab=vss}
T {cancel the pair channel kickback} 900 460 0 0 0.2 0.2 {}
T {lengths set on subadc_tran thresholds} 900 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=M7 W=1 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l41 lab=latch_x}
C {lab_pin.sym} 80 200 0 0 {name=l42 lab=latch_y}
C {lab_pin.sym} 120 230 0 1 {name=l43 lab=drain_x}
C {lab_pin.sym} 120 200 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=M8 W=1 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l45 lab=latch_y}
C {lab_pin.sym} 480 200 0 0 {name=l46 lab=latch_x}
C {lab_pin.sym} 520 230 0 1 {name=l47 lab=drain_y}
C {lab_pin.sym} 520 200 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 50 0 0 {name=M9 W=1 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 80 0 1 {name=l49 lab=latch_x}
C {lab_pin.sym} 80 50 0 0 {name=l50 lab=latch_y}
C {lab_pin.sym} 120 20 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 120 50 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 50 0 0 {name=M10 W=1 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 80 0 1 {name=l53 lab=latch_y}
C {lab_pin.sym} 480 50 0 0 {name=l54 lab=latch_x}
C {lab_pin.sym} 520 20 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 520 50 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 250 -100 0 0 {name=M11 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -70 0 1 {name=l57 lab=latch_x}
C {lab_pin.sym} 230 -100 0 0 {name=l58 lab=clk}
C {lab_pin.sym} 270 -130 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 270 -100 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=M12 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -70 0 1 {name=l61 lab=latch_y}
C {lab_pin.sym} 380 -100 0 0 {name=l62 lab=clk}
C {lab_pin.sym} 420 -130 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 420 -100 0 1 {name=l64 lab=vdd}
T {drains recharge through the latch nfets} 100 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 -100 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 920 -70 0 1 {name=l65 lab=outp}
C {lab_pin.sym} 880 -100 0 0 {name=l66 lab=latch_x}
C {lab_pin.sym} 920 -130 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 920 -100 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 -100 0 0 {name=M14 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1320 -70 0 1 {name=l69 lab=outn}
C {lab_pin.sym} 1280 -100 0 0 {name=l70 lab=latch_y}
C {lab_pin.sym} 1320 -130 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1320 -100 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 50 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 80 0 1 {name=l73 lab=outp}
C {lab_pin.sym} 880 50 0 0 {name=l74 lab=outn}
C {lab_pin.sym} 920 20 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 920 50 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M16 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l77 lab=outp}
C {lab_pin.sym} 880 200 0 0 {name=l78 lab=outn}
C {lab_pin.sym} 920 230 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 920 200 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 50 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 80 0 1 {name=l81 lab=outn}
C {lab_pin.sym} 1280 50 0 0 {name=l82 lab=outp}
C {lab_pin.sym} 1320 20 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1320 50 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=M18 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l85 lab=outn}
C {lab_pin.sym} 1280 200 0 0 {name=l86 lab=outp}
C {lab_pin.sym} 1320 230 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1320 200 0 1 {name=l88 lab=vss}
T {weak keeper: set pfet wins} 900 260 0 0 0.2 0.2 {}
T {hvt: off while both latch nodes sag} 900 -160 0 0 0.2 0.2 {}
C {capa.sym} 700 50 0 0 {name=C1 m=1 value=1f}
C {lab_pin.sym} 700 20 0 0 {name=l89 lab=latch_x}
C {lab_pin.sym} 700 80 0 0 {name=l90 lab=vss}
C {capa.sym} 780 50 0 0 {name=C2 m=1 value=1f}
C {lab_pin.sym} 780 20 0 0 {name=l91 lab=latch_y}
C {lab_pin.sym} 780 80 0 0 {name=l92 lab=vss}
T {wire load estimate} 700 100 0 0 0.2 0.2 {}
