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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=M1 W=2 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l10 lab=drain_p}
C {lab_pin.sym} 20 430 0 0 {name=l11 lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l12 lab=inp}
C {lab_pin.sym} 20 400 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 400 0 0 {name=M2 W=2 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l14 lab=drain_n}
C {lab_pin.sym} 220 430 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 180 400 0 0 {name=l16 lab=refp}
C {lab_pin.sym} 220 400 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 400 0 0 {name=M3 W=2 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l18 lab=drain_p}
C {lab_pin.sym} 420 430 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 380 400 0 0 {name=l20 lab=refn}
C {lab_pin.sym} 420 400 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 400 0 0 {name=M4 W=2 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l22 lab=drain_n}
C {lab_pin.sym} 620 430 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 580 400 0 0 {name=l24 lab=inn}
C {lab_pin.sym} 620 400 0 0 {name=l25 lab=vss}
T {lvt triode: linear down to 0.575 v} 0 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 280 0 0 {name=M5 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 250 0 0 {name=l26 lab=source_p}
C {lab_pin.sym} 120 310 0 0 {name=l27 lab=drain_p}
C {lab_pin.sym} 80 280 0 0 {name=l28 lab=clk}
C {lab_pin.sym} 120 280 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 280 0 0 {name=M6 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 250 0 0 {name=l30 lab=source_n}
C {lab_pin.sym} 520 310 0 0 {name=l31 lab=drain_n}
C {lab_pin.sym} 480 280 0 0 {name=l32 lab=clk}
C {lab_pin.sym} 520 280 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 140 0 0 {name=M7 W=1 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 110 0 0 {name=l34 lab=latch_p}
C {lab_pin.sym} 120 170 0 0 {name=l35 lab=source_p}
C {lab_pin.sym} 80 140 0 0 {name=l36 lab=latch_n}
C {lab_pin.sym} 120 140 0 0 {name=l37 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 140 0 0 {name=M8 W=1 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 110 0 0 {name=l38 lab=latch_n}
C {lab_pin.sym} 520 170 0 0 {name=l39 lab=source_n}
C {lab_pin.sym} 480 140 0 0 {name=l40 lab=latch_p}
C {lab_pin.sym} 520 140 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=M9 W=1 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 30 0 0 {name=l42 lab=latch_p}
C {lab_pin.sym} 120 -30 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 80 0 0 0 {name=l44 lab=latch_n}
C {lab_pin.sym} 120 0 0 0 {name=l45 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M10 W=1 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 30 0 0 {name=l46 lab=latch_n}
C {lab_pin.sym} 520 -30 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 480 0 0 0 {name=l48 lab=latch_p}
C {lab_pin.sym} 520 0 0 0 {name=l49 lab=vdd}
T {long latch for matching} 150 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 -150 0 0 {name=M11 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -120 0 0 {name=l50 lab=latch_p}
C {lab_pin.sym} 270 -180 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 230 -150 0 0 {name=l52 lab=clk}
C {lab_pin.sym} 270 -150 0 0 {name=l53 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -150 0 0 {name=M12 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -120 0 0 {name=l54 lab=latch_n}
C {lab_pin.sym} 420 -180 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 380 -150 0 0 {name=l56 lab=clk}
C {lab_pin.sym} 420 -150 0 0 {name=l57 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -150 200 0 0 {name=M25 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -130 230 0 0 {name=l58 lab=source_p}
C {lab_pin.sym} -130 170 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} -170 200 0 0 {name=l60 lab=clk}
C {lab_pin.sym} -130 200 0 0 {name=l61 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 750 200 0 0 {name=M26 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 230 0 0 {name=l62 lab=source_n}
C {lab_pin.sym} 770 170 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 730 200 0 0 {name=l64 lab=clk}
C {lab_pin.sym} 770 200 0 0 {name=l65 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -270 0 0 {name=l66 lab=set}
C {lab_pin.sym} 920 -330 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 880 -300 0 0 {name=l68 lab=latch_p}
C {lab_pin.sym} 920 -300 0 0 {name=l69 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=M14 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -230 0 0 {name=l70 lab=set}
C {lab_pin.sym} 920 -170 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 880 -200 0 0 {name=l72 lab=latch_p}
C {lab_pin.sym} 920 -200 0 0 {name=l73 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -300 0 0 {name=M15 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -270 0 0 {name=l74 lab=clear}
C {lab_pin.sym} 1120 -330 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1080 -300 0 0 {name=l76 lab=latch_n}
C {lab_pin.sym} 1120 -300 0 0 {name=l77 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -200 0 0 {name=M16 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 0 {name=l78 lab=clear}
C {lab_pin.sym} 1120 -170 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1080 -200 0 0 {name=l80 lab=latch_n}
C {lab_pin.sym} 1120 -200 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=M17 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -70 0 0 {name=l82 lab=stack_p}
C {lab_pin.sym} 1020 -130 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 980 -100 0 0 {name=l84 lab=set}
C {lab_pin.sym} 1020 -100 0 0 {name=l85 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 20 0 0 {name=M18 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 50 0 0 {name=l86 lab=outn}
C {lab_pin.sym} 1020 -10 0 0 {name=l87 lab=stack_p}
C {lab_pin.sym} 980 20 0 0 {name=l88 lab=outp}
C {lab_pin.sym} 1020 20 0 0 {name=l89 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 160 0 0 {name=M19 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 130 0 0 {name=l90 lab=outn}
C {lab_pin.sym} 1020 190 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 980 160 0 0 {name=l92 lab=set}
C {lab_pin.sym} 1020 160 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1150 160 0 0 {name=M20 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1170 130 0 0 {name=l94 lab=outn}
C {lab_pin.sym} 1170 190 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1130 160 0 0 {name=l96 lab=outp}
C {lab_pin.sym} 1170 160 0 0 {name=l97 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -100 0 0 {name=M21 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -70 0 0 {name=l98 lab=stack_n}
C {lab_pin.sym} 1420 -130 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 1380 -100 0 0 {name=l100 lab=clear}
C {lab_pin.sym} 1420 -100 0 0 {name=l101 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 20 0 0 {name=M22 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 50 0 0 {name=l102 lab=outp}
C {lab_pin.sym} 1420 -10 0 0 {name=l103 lab=stack_n}
C {lab_pin.sym} 1380 20 0 0 {name=l104 lab=outn}
C {lab_pin.sym} 1420 20 0 0 {name=l105 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 160 0 0 {name=M23 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 130 0 0 {name=l106 lab=outp}
C {lab_pin.sym} 1420 190 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1380 160 0 0 {name=l108 lab=clear}
C {lab_pin.sym} 1420 160 0 0 {name=l109 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1550 160 0 0 {name=M24 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1570 130 0 0 {name=l110 lab=outp}
C {lab_pin.sym} 1570 190 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1530 160 0 0 {name=l112 lab=outn}
C {lab_pin.sym} 1570 160 0 0 {name=l113 lab=vss}
C {capa.sym} 800 0 0 0 {name=C1 m=1 value=1f}
C {lab_pin.sym} 800 -30 0 0 {name=l114 lab=latch_p}
C {lab_pin.sym} 800 30 0 0 {name=l115 lab=vss}
C {capa.sym} 900 0 0 0 {name=C2 m=1 value=1f}
C {lab_pin.sym} 900 -30 0 0 {name=l116 lab=latch_n}
C {lab_pin.sym} 900 30 0 0 {name=l117 lab=vss}
T {wire load estimate} 800 50 0 0 0.2 0.2 {}
