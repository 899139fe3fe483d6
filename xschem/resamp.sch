v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 1380 330 1380 400 {lab=cs}
N 1380 400 1440 400 {lab=cs}
N 1440 400 1440 530 {lab=cs}
N 1440 400 1480 400 {lab=cs}
N 1480 400 1580 400 {lab=cs}
N 1580 330 1580 400 {lab=cs}
N -200 920 120 920 {lab=ib}
N 80 970 80 1000 {lab=ib}
N 80 970 120 970 {lab=ib}
N 120 920 120 970 {lab=ib}
N 120 920 440 920 {lab=ib}
N 440 920 440 1000 {lab=ib}
N 440 1000 460 1000 {lab=ib}
N 620 -120 660 -120 {lab=ocm}
N 660 -120 680 -120 {lab=ocm}
N 680 -120 700 -120 {lab=ocm}
N 1340 -80 1340 -50 {lab=pb}
N 1340 -50 1380 -50 {lab=pb}
N 1380 -50 1380 120 {lab=pb}
N 1380 120 1380 270 {lab=pb}
N 540 -250 660 -250 {lab=pf}
N 660 -250 780 -250 {lab=pf}
N 1180 -80 1180 -50 {lab=pf}
N 1180 -50 1220 -50 {lab=pf}
N 1220 -50 1220 400 {lab=pf}
N 1220 400 1220 970 {lab=pf}
N 690 100 820 100 {lab=sn}
N 690 240 820 240 {lab=sn}
N 770 380 820 380 {lab=sn}
N 770 540 820 540 {lab=sn}
N 770 700 820 700 {lab=sn}
N 770 860 820 860 {lab=sn}
N 820 0 820 30 {lab=sn}
N 820 30 820 100 {lab=sn}
N 820 100 820 240 {lab=sn}
N 820 240 820 310 {lab=sn}
N 820 310 820 380 {lab=sn}
N 820 310 900 310 {lab=sn}
N 820 380 820 500 {lab=sn}
N 820 500 820 540 {lab=sn}
N 820 540 820 700 {lab=sn}
N 820 700 820 860 {lab=sn}
N 820 860 820 970 {lab=sn}
N 420 310 500 310 {lab=sp}
N 500 0 500 30 {lab=sp}
N 500 30 500 100 {lab=sp}
N 500 100 500 240 {lab=sp}
N 500 100 630 100 {lab=sp}
N 500 240 500 310 {lab=sp}
N 500 240 630 240 {lab=sp}
N 500 310 500 380 {lab=sp}
N 500 380 500 500 {lab=sp}
N 500 380 550 380 {lab=sp}
N 500 500 500 540 {lab=sp}
N 500 540 500 700 {lab=sp}
N 500 540 550 540 {lab=sp}
N 500 700 500 860 {lab=sp}
N 500 700 550 700 {lab=sp}
N 500 860 500 970 {lab=sp}
N 500 860 550 860 {lab=sp}
N 610 860 660 860 {lab=t0}
N 660 860 710 860 {lab=t0}
N 610 700 660 700 {lab=t1}
N 660 700 710 700 {lab=t1}
N 610 540 660 540 {lab=t2}
N 660 540 710 540 {lab=t2}
N 610 380 660 380 {lab=t3}
N 660 380 710 380 {lab=t3}
N -200 -400 320 -400 {lab=vdd}
N 320 -400 320 -280 {lab=vdd}
N 320 -400 500 -400 {lab=vdd}
N 320 -280 320 -250 {lab=vdd}
N 500 -400 500 -280 {lab=vdd}
N 500 -400 820 -400 {lab=vdd}
N 500 -280 500 -250 {lab=vdd}
N 820 -400 820 -280 {lab=vdd}
N 820 -400 1000 -400 {lab=vdd}
N 820 -280 820 -250 {lab=vdd}
N 1000 -400 1000 -280 {lab=vdd}
N 1000 -400 1220 -400 {lab=vdd}
N 1000 -280 1000 -250 {lab=vdd}
N 1220 -400 1220 -110 {lab=vdd}
N 1220 -400 1380 -400 {lab=vdd}
N 1220 -110 1220 -80 {lab=vdd}
N 1380 -400 1380 -110 {lab=vdd}
N 1380 -400 1580 -400 {lab=vdd}
N 1380 -110 1380 -80 {lab=vdd}
N 1580 -400 1580 270 {lab=vdd}
N -200 0 460 0 {lab=vip}
N -200 -160 300 -160 {lab=von}
N 300 -160 500 -160 {lab=von}
N 320 -220 500 -220 {lab=von}
N 500 -220 500 -160 {lab=von}
N 500 -160 500 -120 {lab=von}
N 500 -120 500 -30 {lab=von}
N 500 -120 560 -120 {lab=von}
N 760 -120 820 -120 {lab=vop}
N 820 -220 820 -160 {lab=vop}
N 820 -220 1000 -220 {lab=vop}
N 820 -160 820 -120 {lab=vop}
N 820 -160 1100 -160 {lab=vop}
N 820 -120 820 -30 {lab=vop}
N 1100 -160 1760 -160 {lab=vop}
N -200 1120 120 1120 {lab=vss}
N 120 1000 120 1030 {lab=vss}
N 120 1030 120 1120 {lab=vss}
N 120 1120 500 1120 {lab=vss}
N 500 1000 500 1030 {lab=vss}
N 500 1030 500 1120 {lab=vss}
N 500 1120 820 1120 {lab=vss}
N 820 1000 820 1030 {lab=vss}
N 820 1030 820 1120 {lab=vss}
N 820 1120 1220 1120 {lab=vss}
N 1220 1000 1220 1030 {lab=vss}
N 1220 1030 1220 1120 {lab=vss}
N 1220 1120 1440 1120 {lab=vss}
N 1440 560 1440 590 {lab=vss}
N 1440 590 1440 1120 {lab=vss}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 1120 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 0 0 0 {name=p3 lab=vip}
C {ipin.sym} -200 1200 0 0 {name=p4 lab=vin}
C {opin.sym} 1760 -160 0 1 {name=p5 lab=vop}
C {opin.sym} -200 -160 0 0 {name=p6 lab=von}
C {ipin.sym} -200 1240 0 0 {name=p7 lab=vctrl}
C {ipin.sym} -200 1280 0 0 {name=p8 lab=trim3}
C {ipin.sym} -200 1320 0 0 {name=p9 lab=trim2}
C {ipin.sym} -200 1360 0 0 {name=p10 lab=trim1}
C {ipin.sym} -200 1400 0 0 {name=p11 lab=trim0}
C {ipin.sym} -200 920 0 0 {name=p12 lab=ib}
C {ipin.sym} -200 1440 0 0 {name=p13 lab=vcm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 0 0 0 {name=M1 W=500 L=0.25 nf=100 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 0 0 1 {name=M2 W=500 L=0.25 nf=100 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -250 0 0 {name=M13 W=120 L=0.5 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 520 -250 0 1 {name=M11 W=300 L=0.5 nf=30 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 800 -250 0 0 {name=M12 W=300 L=0.5 nf=30 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -250 0 1 {name=M14 W=120 L=0.5 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 0 0 1 {name=l4 lab=vin}
C {lab_wire.sym} 660 -250 0 0 {name=l5 lab=pf}
C {lab_pin.sym} 280 -250 0 0 {name=l6 lab=pb}
C {lab_pin.sym} 1040 -250 0 1 {name=l7 lab=pb}
C {sky130_fd_pr/res_high_po.sym} 590 -120 1 0 {name=R7 W=2.85 L=14.0 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 730 -120 1 0 {name=R6 W=2.85 L=14.0 model=res_high_po spiceprefix=X mult=1}
C {vsource.sym} 660 -90 0 0 {name=V1 value=0 savecurrent=false}
C {lab_pin.sym} 590 -140 1 0 {name=l10 lab=vss}
C {lab_pin.sym} 730 -140 1 0 {name=l11 lab=vss}
C {lab_pin.sym} 660 -60 3 0 {name=l12 lab=cmg}
C {capa.sym} 300 -130 0 0 {name=CW2 m=1 value=20f}
C {capa.sym} 1100 -130 0 0 {name=CW1 m=1 value=20f}
C {lab_pin.sym} 300 -100 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 1100 -100 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 120 3 0 {name=M6 W=28.6 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 140 3 0 {name=l15 lab=vctrl}
C {lab_pin.sym} 660 100 1 0 {name=l16 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 660 240 3 0 {name=R1 W=5.73 L=8.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 660 260 3 0 {name=l17 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 580 380 3 0 {name=R2 W=2.85 L=6.19 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 740 400 3 0 {name=M7 W=16 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 400 3 0 {name=l18 lab=vss}
C {lab_pin.sym} 740 420 3 0 {name=l19 lab=trim3}
C {lab_pin.sym} 740 380 1 0 {name=l20 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 580 540 3 0 {name=R3 W=1.41 L=6.19 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 740 560 3 0 {name=M8 W=8.0 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 560 3 0 {name=l21 lab=vss}
C {lab_pin.sym} 740 580 3 0 {name=l22 lab=trim2}
C {lab_pin.sym} 740 540 1 0 {name=l23 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 580 700 3 0 {name=R4 W=0.69 L=6.19 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 740 720 3 0 {name=M9 W=4.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 720 3 0 {name=l24 lab=vss}
C {lab_pin.sym} 740 740 3 0 {name=l25 lab=trim1}
C {lab_pin.sym} 740 700 1 0 {name=l26 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 580 860 3 0 {name=R5 W=0.35 L=6.19 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 740 880 3 0 {name=M10 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 880 3 0 {name=l27 lab=vss}
C {lab_pin.sym} 740 900 3 0 {name=l28 lab=trim0}
C {lab_pin.sym} 740 860 1 0 {name=l29 lab=vss}
C {capa.sym} 420 340 0 0 {name=CW3 m=1 value=5f}
C {capa.sym} 900 340 0 0 {name=CW4 m=1 value=5f}
C {lab_pin.sym} 420 370 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 900 370 0 1 {name=l31 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 1000 0 0 {name=M3 W=3000 L=0.5 nf=300 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 840 1000 0 1 {name=M4 W=3000 L=0.5 nf=300 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 1000 0 0 {name=M5 W=66.6 L=0.5 nf=15 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1000 0 1 {name=l33 lab=ib}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -80 0 0 {name=M15 W=24 L=0.5 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=M16 W=166.5 L=0.5 nf=15 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -80 0 0 {name=M19 W=24 L=0.5 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 300 0 0 {name=M18 W=20 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 300 0 1 {name=M17 W=20 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1420 560 0 0 {name=M20 W=333 L=0.5 nf=30 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 1220 400 1 0 {name=l34 lab=pf}
C {lab_pin.sym} 1180 1000 0 0 {name=l35 lab=ib}
C {lab_wire.sym} 1380 120 1 0 {name=l36 lab=pb}
C {lab_pin.sym} 1340 300 0 0 {name=l37 lab=vcm}
C {lab_pin.sym} 1620 300 0 1 {name=l38 lab=cmg}
C {lab_pin.sym} 1400 560 0 0 {name=l39 lab=ib}
C {lab_pin.sym} 1380 300 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 1580 300 0 0 {name=l41 lab=vss}
T {l=0.25: ro off the gain, less process; w=500 for a small vgs over the tails} 100 50 0 0 0.2 0.2 {}
T {split tail, 45 times the diode, w=3000 for a low vdsat} 520 1050 0 0 0.2 0.2 {}
T {triode degeneration} 840 140 0 0 0.2 0.2 {}
T {fixed degeneration} 840 260 0 0 0.2 0.2 {}
T {trim legs, binary, step under 1%} 840 440 0 0 0.2 0.2 {}
T {fixed share of the load, wide: saturated at the top of the swing at 1.71 v} 440 -330 0 0 0.2 0.2 {}
T {cmfb share of the load} 200 -300 0 0 0.2 0.2 {}
T {load sets the gain, centre tap senses cm} 840 -110 0 0 0.2 0.2 {}
T {cmfb pair, lvt for a low vgs over its tail; wider cuts the cm margin} 1460 450 0 0 0.2 0.2 {}
T {cm loop break for resamp_ac} 560 -210 0 0 0.2 0.2 {}
T {wire load estimate} 930 380 0 0 0.2 0.2 {}
T {wire load estimate} 280 380 0 0 0.2 0.2 {}
T {wire load estimate} 250 -80 0 0 0.2 0.2 {}
T {wire load estimate} 1040 -60 0 0 0.2 0.2 {}
C {lab_wire.sym} 1480 400 0 0 {name=l49 lab=cs}
C {lab_wire.sym} 680 -120 0 0 {name=l50 lab=ocm}
C {lab_wire.sym} 820 500 1 0 {name=l51 lab=sn}
C {lab_wire.sym} 500 500 1 0 {name=l52 lab=sp}
C {lab_wire.sym} 660 860 0 0 {name=l53 lab=t0}
C {lab_wire.sym} 660 700 0 0 {name=l54 lab=t1}
C {lab_wire.sym} 660 540 0 0 {name=l55 lab=t2}
C {lab_wire.sym} 660 380 0 0 {name=l56 lab=t3}
