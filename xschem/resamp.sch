v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=vip}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vin}
C {opin.sym} -400 160 0 0 {name=p5 lab=vop}
C {opin.sym} -400 200 0 0 {name=p6 lab=von}
C {ipin.sym} -400 240 0 0 {name=p7 lab=vctrl}
C {ipin.sym} -400 280 0 0 {name=p8 lab=trim3}
C {ipin.sym} -400 320 0 0 {name=p9 lab=trim2}
C {ipin.sym} -400 360 0 0 {name=p10 lab=trim1}
C {ipin.sym} -400 400 0 0 {name=p11 lab=trim0}
C {ipin.sym} -400 440 0 0 {name=p12 lab=ib}
C {ipin.sym} -400 480 0 0 {name=p13 lab=vcm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=400 L=0.25 nf=80 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=von}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vip}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=sp}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=sp}
T {l=0.25: ro off the gain, less process; w=400 for a small vgs over the tails} 40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 0 0 0 {name=M2 W=400 L=0.25 nf=80 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=vop}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=vin}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=sn}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=sn}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=M3 W=1000 L=0.5 nf=100 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=sp}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vss}
T {split tail, 45 times the 20 ua diode, wide for a low vdsat} 680 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=M4 W=1000 L=0.5 nf=100 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=sn}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=M5 W=22.2 L=0.5 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=ib}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=ib}
C {lab_pin.sym} 1300 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M6 W=24 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 lab=sp}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=vctrl}
C {lab_pin.sym} 1620 30 0 0 {name=l23 lab=sn}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=vss}
T {triode degeneration} 1640 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1920 0 0 0 {name=R1 W=5.73 L=9.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1920 -30 0 0 {name=l25 lab=sp}
C {lab_pin.sym} 1920 30 0 0 {name=l26 lab=sn}
C {lab_pin.sym} 1900 0 0 0 {name=l27 lab=vss}
T {fixed degeneration} 1960 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2240 0 0 0 {name=R2 W=2.85 L=7.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2240 -30 0 0 {name=l28 lab=sp}
C {lab_pin.sym} 2240 30 0 0 {name=l29 lab=t3}
C {lab_pin.sym} 2220 0 0 0 {name=l30 lab=vss}
T {trim legs, binary, step under 1%} 2280 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=M7 W=16 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l31 lab=t3}
C {lab_pin.sym} -20 240 0 0 {name=l32 lab=trim3}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=sn}
C {lab_pin.sym} 20 240 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 240 0 0 {name=R3 W=1.41 L=7.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 210 0 0 {name=l35 lab=sp}
C {lab_pin.sym} 320 270 0 0 {name=l36 lab=t2}
C {lab_pin.sym} 300 240 0 0 {name=l37 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 240 0 0 {name=M8 W=8.0 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 210 0 0 {name=l38 lab=t2}
C {lab_pin.sym} 620 240 0 0 {name=l39 lab=trim2}
C {lab_pin.sym} 660 270 0 0 {name=l40 lab=sn}
C {lab_pin.sym} 660 240 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 960 240 0 0 {name=R4 W=0.69 L=7.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 210 0 0 {name=l42 lab=sp}
C {lab_pin.sym} 960 270 0 0 {name=l43 lab=t1}
C {lab_pin.sym} 940 240 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1280 240 0 0 {name=M9 W=4.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 210 0 0 {name=l45 lab=t1}
C {lab_pin.sym} 1260 240 0 0 {name=l46 lab=trim1}
C {lab_pin.sym} 1300 270 0 0 {name=l47 lab=sn}
C {lab_pin.sym} 1300 240 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 240 0 0 {name=R5 W=0.35 L=7.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 210 0 0 {name=l49 lab=sp}
C {lab_pin.sym} 1600 270 0 0 {name=l50 lab=t0}
C {lab_pin.sym} 1580 240 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1920 240 0 0 {name=M10 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 210 0 0 {name=l52 lab=t0}
C {lab_pin.sym} 1900 240 0 0 {name=l53 lab=trim0}
C {lab_pin.sym} 1940 270 0 0 {name=l54 lab=sn}
C {lab_pin.sym} 1940 240 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2240 240 0 0 {name=M11 W=100 L=0.5 nf=10 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 270 0 0 {name=l56 lab=von}
C {lab_pin.sym} 2220 240 0 0 {name=l57 lab=pf}
C {lab_pin.sym} 2260 210 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 2260 240 0 0 {name=l59 lab=vdd}
T {fixed share of the load} 2280 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=M12 W=100 L=0.5 nf=10 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l60 lab=vop}
C {lab_pin.sym} -20 480 0 0 {name=l61 lab=pf}
C {lab_pin.sym} 20 450 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 20 480 0 0 {name=l63 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 320 480 0 0 {name=M13 W=40 L=0.5 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 510 0 0 {name=l64 lab=von}
C {lab_pin.sym} 300 480 0 0 {name=l65 lab=pb}
C {lab_pin.sym} 340 450 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 340 480 0 0 {name=l67 lab=vdd}
T {cmfb share of the load} 360 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 480 0 0 {name=M14 W=40 L=0.5 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 510 0 0 {name=l68 lab=vop}
C {lab_pin.sym} 620 480 0 0 {name=l69 lab=pb}
C {lab_pin.sym} 660 450 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 660 480 0 0 {name=l71 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 960 480 0 0 {name=M15 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 510 0 0 {name=l72 lab=pf}
C {lab_pin.sym} 940 480 0 0 {name=l73 lab=pf}
C {lab_pin.sym} 980 450 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 980 480 0 0 {name=l75 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1280 480 0 0 {name=M16 W=55.5 L=0.5 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 450 0 0 {name=l76 lab=pf}
C {lab_pin.sym} 1260 480 0 0 {name=l77 lab=ib}
C {lab_pin.sym} 1300 510 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 1300 480 0 0 {name=l79 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 480 0 0 {name=R6 W=2.85 L=15.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 450 0 0 {name=l80 lab=vop}
C {lab_pin.sym} 1600 510 0 0 {name=l81 lab=ocm}
C {lab_pin.sym} 1580 480 0 0 {name=l82 lab=vss}
T {load sets the gain, centre tap senses cm} 1640 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1920 480 0 0 {name=R7 W=2.85 L=15.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1920 450 0 0 {name=l83 lab=ocm}
C {lab_pin.sym} 1920 510 0 0 {name=l84 lab=von}
C {lab_pin.sym} 1900 480 0 0 {name=l85 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2240 480 0 0 {name=M17 W=20 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 450 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 2220 480 0 0 {name=l87 lab=cmg}
C {lab_pin.sym} 2260 510 0 0 {name=l88 lab=cs}
C {lab_pin.sym} 2260 480 0 0 {name=l89 lab=vss}
T {cmfb pair, twice as wide: lower vgs over its tail, wider cuts the cm margin} 2280 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=M18 W=20 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l90 lab=pb}
C {lab_pin.sym} -20 720 0 0 {name=l91 lab=vcm}
C {lab_pin.sym} 20 750 0 0 {name=l92 lab=cs}
C {lab_pin.sym} 20 720 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 320 720 0 0 {name=M19 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 750 0 0 {name=l94 lab=pb}
C {lab_pin.sym} 300 720 0 0 {name=l95 lab=pb}
C {lab_pin.sym} 340 690 0 0 {name=l96 lab=vdd}
C {lab_pin.sym} 340 720 0 0 {name=l97 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 640 720 0 0 {name=M20 W=111 L=0.5 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 690 0 0 {name=l98 lab=cs}
C {lab_pin.sym} 620 720 0 0 {name=l99 lab=ib}
C {lab_pin.sym} 660 750 0 0 {name=l100 lab=vss}
C {lab_pin.sym} 660 720 0 0 {name=l101 lab=vss}
C {vsource.sym} 960 720 0 0 {name=V1 value=0 savecurrent=false}
C {lab_pin.sym} 960 690 0 0 {name=l200 lab=ocm}
C {lab_pin.sym} 960 750 0 0 {name=l201 lab=cmg}
T {cm loop break for resamp_ac} 900 770 0 0 0.2 0.2 {}
C {capa.sym} 1280 720 0 0 {name=CW1 m=1 value=20f}
C {lab_pin.sym} 1280 690 0 0 {name=l202 lab=vop}
C {lab_pin.sym} 1280 750 0 0 {name=l203 lab=vss}
C {capa.sym} 1600 720 0 0 {name=CW2 m=1 value=20f}
C {lab_pin.sym} 1600 690 0 0 {name=l204 lab=von}
C {lab_pin.sym} 1600 750 0 0 {name=l205 lab=vss}
C {capa.sym} 1920 720 0 0 {name=CW3 m=1 value=5f}
C {lab_pin.sym} 1920 690 0 0 {name=l206 lab=sp}
C {lab_pin.sym} 1920 750 0 0 {name=l207 lab=vss}
C {capa.sym} 2240 720 0 0 {name=CW4 m=1 value=5f}
C {lab_pin.sym} 2240 690 0 0 {name=l208 lab=sn}
C {lab_pin.sym} 2240 750 0 0 {name=l209 lab=vss}
T {wire load estimate} 1220 770 0 0 0.2 0.2 {}
