v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=t1}
C {ipin.sym} -400 120 0 0 {name=p4 lab=t2}
C {ipin.sym} -400 160 0 0 {name=p5 lab=t3}
C {ipin.sym} -400 200 0 0 {name=p6 lab=t4}
C {ipin.sym} -400 240 0 0 {name=p7 lab=t5}
C {ipin.sym} -400 280 0 0 {name=p8 lab=t6}
C {ipin.sym} -400 320 0 0 {name=p9 lab=t7}
C {ipin.sym} -400 360 0 0 {name=p10 lab=t8}
C {ipin.sym} -400 400 0 0 {name=p11 lab=t9}
C {ipin.sym} -400 440 0 0 {name=p12 lab=t10}
C {ipin.sym} -400 480 0 0 {name=p13 lab=t11}
C {ipin.sym} -400 520 0 0 {name=p14 lab=t12}
C {ipin.sym} -400 560 0 0 {name=p15 lab=t13}
C {ipin.sym} -400 600 0 0 {name=p16 lab=t14}
C {ipin.sym} -400 640 0 0 {name=p17 lab=t1b}
C {ipin.sym} -400 680 0 0 {name=p18 lab=t2b}
C {ipin.sym} -400 720 0 0 {name=p19 lab=t3b}
C {ipin.sym} -400 760 0 0 {name=p20 lab=t4b}
C {ipin.sym} -400 800 0 0 {name=p21 lab=t5b}
C {ipin.sym} -400 840 0 0 {name=p22 lab=t6b}
C {ipin.sym} -400 880 0 0 {name=p23 lab=t7b}
C {ipin.sym} -400 920 0 0 {name=p24 lab=t8b}
C {ipin.sym} -400 960 0 0 {name=p25 lab=t9b}
C {ipin.sym} -400 1000 0 0 {name=p26 lab=t10b}
C {ipin.sym} -400 1040 0 0 {name=p27 lab=t11b}
C {ipin.sym} -400 1080 0 0 {name=p28 lab=t12b}
C {ipin.sym} -400 1120 0 0 {name=p29 lab=t13b}
C {ipin.sym} -400 1160 0 0 {name=p30 lab=t14b}
C {ipin.sym} -400 1200 0 0 {name=p31 lab=ovr}
C {ipin.sym} -400 1240 0 0 {name=p32 lab=ovrb}
C {ipin.sym} -400 1280 0 0 {name=p33 lab=ovp}
C {ipin.sym} -400 1320 0 0 {name=p34 lab=ovn}
C {ipin.sym} -400 1360 0 0 {name=p35 lab=tap2}
C {ipin.sym} -400 1400 0 0 {name=p36 lab=tap4}
C {ipin.sym} -400 1440 0 0 {name=p37 lab=tap6}
C {ipin.sym} -400 1480 0 0 {name=p38 lab=tap8}
C {ipin.sym} -400 1520 0 0 {name=p39 lab=tap10}
C {ipin.sym} -400 1560 0 0 {name=p40 lab=tap12}
C {ipin.sym} -400 1600 0 0 {name=p41 lab=tap14}
C {ipin.sym} -400 1640 0 0 {name=p42 lab=tap16}
C {ipin.sym} -400 1680 0 0 {name=p43 lab=tap18}
C {ipin.sym} -400 1720 0 0 {name=p44 lab=tap20}
C {ipin.sym} -400 1760 0 0 {name=p45 lab=tap22}
C {ipin.sym} -400 1800 0 0 {name=p46 lab=tap24}
C {ipin.sym} -400 1840 0 0 {name=p47 lab=tap26}
C {ipin.sym} -400 1880 0 0 {name=p48 lab=tap28}
C {ipin.sym} -400 1920 0 0 {name=p49 lab=tap30}
C {opin.sym} -400 1960 0 0 {name=p50 lab=dacp}
C {opin.sym} -400 2000 0 0 {name=p51 lab=dacn}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mp2_1 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=treep}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=t1b}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=tap2}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {taps up to 0.75 v} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Mp4_1 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=p4}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=t1}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=tap4}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=Mp4_2 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=treep}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=t2b}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=p4}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=Mp6_1 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=p6}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=t2}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=tap6}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Mp6_2 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=treep}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=t3b}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=p6}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=Mp8_1 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=p8}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=t3}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=tap8}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=Mp8_2 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=treep}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=t4b}
C {lab_pin.sym} 1820 30 0 0 {name=l27 lab=p8}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=Mp10_1 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=p10}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=t4}
C {lab_pin.sym} 2120 30 0 0 {name=l31 lab=tap10}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=Mp10_2 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l33 lab=treep}
C {lab_pin.sym} 2380 0 0 0 {name=l34 lab=t5b}
C {lab_pin.sym} 2420 30 0 0 {name=l35 lab=p10}
C {lab_pin.sym} 2420 0 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 0 0 0 {name=Mp12_1 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 0 {name=l37 lab=p12}
C {lab_pin.sym} 2680 0 0 0 {name=l38 lab=t5}
C {lab_pin.sym} 2720 30 0 0 {name=l39 lab=tap12}
C {lab_pin.sym} 2720 0 0 0 {name=l40 lab=vss}
T {lvt near mid rail} 2640 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=Mp12_2 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l41 lab=treep}
C {lab_pin.sym} -20 300 0 0 {name=l42 lab=t6b}
C {lab_pin.sym} 20 330 0 0 {name=l43 lab=p12}
C {lab_pin.sym} 20 300 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 300 0 0 {name=Mp14_1 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l45 lab=p14}
C {lab_pin.sym} 280 300 0 0 {name=l46 lab=t6}
C {lab_pin.sym} 320 330 0 0 {name=l47 lab=tap14}
C {lab_pin.sym} 320 300 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 300 0 0 {name=Mp14_2 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l49 lab=treep}
C {lab_pin.sym} 580 300 0 0 {name=l50 lab=t7b}
C {lab_pin.sym} 620 330 0 0 {name=l51 lab=p14}
C {lab_pin.sym} 620 300 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 300 0 0 {name=Mp16_1 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l53 lab=p16}
C {lab_pin.sym} 880 300 0 0 {name=l54 lab=t7}
C {lab_pin.sym} 920 330 0 0 {name=l55 lab=tap16}
C {lab_pin.sym} 920 300 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 300 0 0 {name=Mp16_2 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l57 lab=treep}
C {lab_pin.sym} 1180 300 0 0 {name=l58 lab=t8b}
C {lab_pin.sym} 1220 330 0 0 {name=l59 lab=p16}
C {lab_pin.sym} 1220 300 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 300 0 0 {name=Mp18_1 W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 330 0 0 {name=l61 lab=p18}
C {lab_pin.sym} 1480 300 0 0 {name=l62 lab=t8b}
C {lab_pin.sym} 1520 270 0 0 {name=l63 lab=tap18}
C {lab_pin.sym} 1520 300 0 0 {name=l64 lab=vdd}
T {lvt, taps from 0.95 v} 1440 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 300 0 0 {name=Mp18_2 W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 330 0 0 {name=l65 lab=treep}
C {lab_pin.sym} 1780 300 0 0 {name=l66 lab=t9}
C {lab_pin.sym} 1820 270 0 0 {name=l67 lab=p18}
C {lab_pin.sym} 1820 300 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 300 0 0 {name=Mp20_1 W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 330 0 0 {name=l69 lab=p20}
C {lab_pin.sym} 2080 300 0 0 {name=l70 lab=t9b}
C {lab_pin.sym} 2120 270 0 0 {name=l71 lab=tap20}
C {lab_pin.sym} 2120 300 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 300 0 0 {name=Mp20_2 W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 330 0 0 {name=l73 lab=treep}
C {lab_pin.sym} 2380 300 0 0 {name=l74 lab=t10}
C {lab_pin.sym} 2420 270 0 0 {name=l75 lab=p20}
C {lab_pin.sym} 2420 300 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 300 0 0 {name=Mp22_1 W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 330 0 0 {name=l77 lab=p22}
C {lab_pin.sym} 2680 300 0 0 {name=l78 lab=t10b}
C {lab_pin.sym} 2720 270 0 0 {name=l79 lab=tap22}
C {lab_pin.sym} 2720 300 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=Mp22_2 W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l81 lab=treep}
C {lab_pin.sym} -20 600 0 0 {name=l82 lab=t11}
C {lab_pin.sym} 20 570 0 0 {name=l83 lab=p22}
C {lab_pin.sym} 20 600 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 600 0 0 {name=Mp24_1 W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 630 0 0 {name=l85 lab=p24}
C {lab_pin.sym} 280 600 0 0 {name=l86 lab=t11b}
C {lab_pin.sym} 320 570 0 0 {name=l87 lab=tap24}
C {lab_pin.sym} 320 600 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 600 0 0 {name=Mp24_2 W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 630 0 0 {name=l89 lab=treep}
C {lab_pin.sym} 580 600 0 0 {name=l90 lab=t12}
C {lab_pin.sym} 620 570 0 0 {name=l91 lab=p24}
C {lab_pin.sym} 620 600 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 600 0 0 {name=Mp26_1 W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 630 0 0 {name=l93 lab=p26}
C {lab_pin.sym} 880 600 0 0 {name=l94 lab=t12b}
C {lab_pin.sym} 920 570 0 0 {name=l95 lab=tap26}
C {lab_pin.sym} 920 600 0 0 {name=l96 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 600 0 0 {name=Mp26_2 W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=l97 lab=treep}
C {lab_pin.sym} 1180 600 0 0 {name=l98 lab=t13}
C {lab_pin.sym} 1220 570 0 0 {name=l99 lab=p26}
C {lab_pin.sym} 1220 600 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 600 0 0 {name=Mp28_1 W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 630 0 0 {name=l101 lab=p28}
C {lab_pin.sym} 1480 600 0 0 {name=l102 lab=t13b}
C {lab_pin.sym} 1520 570 0 0 {name=l103 lab=tap28}
C {lab_pin.sym} 1520 600 0 0 {name=l104 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 600 0 0 {name=Mp28_2 W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 630 0 0 {name=l105 lab=treep}
C {lab_pin.sym} 1780 600 0 0 {name=l106 lab=t14}
C {lab_pin.sym} 1820 570 0 0 {name=l107 lab=p28}
C {lab_pin.sym} 1820 600 0 0 {name=l108 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 600 0 0 {name=Mp30_1 W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 630 0 0 {name=l109 lab=treep}
C {lab_pin.sym} 2080 600 0 0 {name=l110 lab=t14b}
C {lab_pin.sym} 2120 570 0 0 {name=l111 lab=tap30}
C {lab_pin.sym} 2120 600 0 0 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 600 0 0 {name=Mrootp W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=l113 lab=treep}
C {lab_pin.sym} 2380 600 0 0 {name=l114 lab=ovrb}
C {lab_pin.sym} 2420 630 0 0 {name=l115 lab=dacp}
C {lab_pin.sym} 2420 600 0 0 {name=l116 lab=vss}
T {tree released by ovrb} 2340 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 600 0 0 {name=Mrootpp W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 630 0 0 {name=l117 lab=treep}
C {lab_pin.sym} 2680 600 0 0 {name=l118 lab=ovr}
C {lab_pin.sym} 2720 570 0 0 {name=l119 lab=dacp}
C {lab_pin.sym} 2720 600 0 0 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=Movpp W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l121 lab=ovrp}
C {lab_pin.sym} -20 900 0 0 {name=l122 lab=ovp}
C {lab_pin.sym} 20 930 0 0 {name=l123 lab=tap18}
C {lab_pin.sym} 20 900 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 900 0 0 {name=Movnp W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l125 lab=ovrp}
C {lab_pin.sym} 280 900 0 0 {name=l126 lab=ovn}
C {lab_pin.sym} 320 930 0 0 {name=l127 lab=tap14}
C {lab_pin.sym} 320 900 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 900 0 0 {name=Movzp W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l129 lab=ovrp}
C {lab_pin.sym} 580 900 0 0 {name=l130 lab=ovz}
C {lab_pin.sym} 620 930 0 0 {name=l131 lab=tap16}
C {lab_pin.sym} 620 900 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 900 0 0 {name=Movrp W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 870 0 0 {name=l133 lab=ovrp}
C {lab_pin.sym} 880 900 0 0 {name=l134 lab=ovr}
C {lab_pin.sym} 920 930 0 0 {name=l135 lab=dacp}
C {lab_pin.sym} 920 900 0 0 {name=l136 lab=vss}
T {override levels 0.85 to 0.95 v} 840 950 0 0 0.2 0.2 {}
C {capa.sym} 1200 900 0 0 {name=Cwp m=1 value=10f}
C {lab_pin.sym} 1200 870 0 0 {name=l137 lab=dacp}
C {lab_pin.sym} 1200 930 0 0 {name=l138 lab=vss}
T {wire load estimate} 1140 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 900 0 0 {name=Mn30_1 W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 930 0 0 {name=l139 lab=treen}
C {lab_pin.sym} 1480 900 0 0 {name=l140 lab=t1}
C {lab_pin.sym} 1520 870 0 0 {name=l141 lab=tap30}
C {lab_pin.sym} 1520 900 0 0 {name=l142 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 900 0 0 {name=Mn28_1 W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 930 0 0 {name=l143 lab=n28}
C {lab_pin.sym} 1780 900 0 0 {name=l144 lab=t1b}
C {lab_pin.sym} 1820 870 0 0 {name=l145 lab=tap28}
C {lab_pin.sym} 1820 900 0 0 {name=l146 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 900 0 0 {name=Mn28_2 W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 930 0 0 {name=l147 lab=treen}
C {lab_pin.sym} 2080 900 0 0 {name=l148 lab=t2}
C {lab_pin.sym} 2120 870 0 0 {name=l149 lab=n28}
C {lab_pin.sym} 2120 900 0 0 {name=l150 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 900 0 0 {name=Mn26_1 W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 930 0 0 {name=l151 lab=n26}
C {lab_pin.sym} 2380 900 0 0 {name=l152 lab=t2b}
C {lab_pin.sym} 2420 870 0 0 {name=l153 lab=tap26}
C {lab_pin.sym} 2420 900 0 0 {name=l154 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 900 0 0 {name=Mn26_2 W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 930 0 0 {name=l155 lab=treen}
C {lab_pin.sym} 2680 900 0 0 {name=l156 lab=t3}
C {lab_pin.sym} 2720 870 0 0 {name=l157 lab=n26}
C {lab_pin.sym} 2720 900 0 0 {name=l158 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=Mn24_1 W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l159 lab=n24}
C {lab_pin.sym} -20 1200 0 0 {name=l160 lab=t3b}
C {lab_pin.sym} 20 1170 0 0 {name=l161 lab=tap24}
C {lab_pin.sym} 20 1200 0 0 {name=l162 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1200 0 0 {name=Mn24_2 W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1230 0 0 {name=l163 lab=treen}
C {lab_pin.sym} 280 1200 0 0 {name=l164 lab=t4}
C {lab_pin.sym} 320 1170 0 0 {name=l165 lab=n24}
C {lab_pin.sym} 320 1200 0 0 {name=l166 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1200 0 0 {name=Mn22_1 W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1230 0 0 {name=l167 lab=n22}
C {lab_pin.sym} 580 1200 0 0 {name=l168 lab=t4b}
C {lab_pin.sym} 620 1170 0 0 {name=l169 lab=tap22}
C {lab_pin.sym} 620 1200 0 0 {name=l170 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1200 0 0 {name=Mn22_2 W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 1230 0 0 {name=l171 lab=treen}
C {lab_pin.sym} 880 1200 0 0 {name=l172 lab=t5}
C {lab_pin.sym} 920 1170 0 0 {name=l173 lab=n22}
C {lab_pin.sym} 920 1200 0 0 {name=l174 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1200 0 0 {name=Mn20_1 W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 0 {name=l175 lab=n20}
C {lab_pin.sym} 1180 1200 0 0 {name=l176 lab=t5b}
C {lab_pin.sym} 1220 1170 0 0 {name=l177 lab=tap20}
C {lab_pin.sym} 1220 1200 0 0 {name=l178 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1200 0 0 {name=Mn20_2 W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 1230 0 0 {name=l179 lab=treen}
C {lab_pin.sym} 1480 1200 0 0 {name=l180 lab=t6}
C {lab_pin.sym} 1520 1170 0 0 {name=l181 lab=n20}
C {lab_pin.sym} 1520 1200 0 0 {name=l182 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1200 0 0 {name=Mn18_1 W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1230 0 0 {name=l183 lab=n18}
C {lab_pin.sym} 1780 1200 0 0 {name=l184 lab=t6b}
C {lab_pin.sym} 1820 1170 0 0 {name=l185 lab=tap18}
C {lab_pin.sym} 1820 1200 0 0 {name=l186 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1200 0 0 {name=Mn18_2 W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 1230 0 0 {name=l187 lab=treen}
C {lab_pin.sym} 2080 1200 0 0 {name=l188 lab=t7}
C {lab_pin.sym} 2120 1170 0 0 {name=l189 lab=n18}
C {lab_pin.sym} 2120 1200 0 0 {name=l190 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 1200 0 0 {name=Mn16_1 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 0 {name=l191 lab=n16}
C {lab_pin.sym} 2380 1200 0 0 {name=l192 lab=t7}
C {lab_pin.sym} 2420 1230 0 0 {name=l193 lab=tap16}
C {lab_pin.sym} 2420 1200 0 0 {name=l194 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 1200 0 0 {name=Mn16_2 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 1170 0 0 {name=l195 lab=treen}
C {lab_pin.sym} 2680 1200 0 0 {name=l196 lab=t8b}
C {lab_pin.sym} 2720 1230 0 0 {name=l197 lab=n16}
C {lab_pin.sym} 2720 1200 0 0 {name=l198 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1500 0 0 {name=Mn14_1 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l199 lab=n14}
C {lab_pin.sym} -20 1500 0 0 {name=l200 lab=t8}
C {lab_pin.sym} 20 1530 0 0 {name=l201 lab=tap14}
C {lab_pin.sym} 20 1500 0 0 {name=l202 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1500 0 0 {name=Mn14_2 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1470 0 0 {name=l203 lab=treen}
C {lab_pin.sym} 280 1500 0 0 {name=l204 lab=t9b}
C {lab_pin.sym} 320 1530 0 0 {name=l205 lab=n14}
C {lab_pin.sym} 320 1500 0 0 {name=l206 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1500 0 0 {name=Mn12_1 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l207 lab=n12}
C {lab_pin.sym} 580 1500 0 0 {name=l208 lab=t9}
C {lab_pin.sym} 620 1530 0 0 {name=l209 lab=tap12}
C {lab_pin.sym} 620 1500 0 0 {name=l210 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1500 0 0 {name=Mn12_2 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 1470 0 0 {name=l211 lab=treen}
C {lab_pin.sym} 880 1500 0 0 {name=l212 lab=t10b}
C {lab_pin.sym} 920 1530 0 0 {name=l213 lab=n12}
C {lab_pin.sym} 920 1500 0 0 {name=l214 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=Mn10_1 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l215 lab=n10}
C {lab_pin.sym} 1180 1500 0 0 {name=l216 lab=t10}
C {lab_pin.sym} 1220 1530 0 0 {name=l217 lab=tap10}
C {lab_pin.sym} 1220 1500 0 0 {name=l218 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1500 0 0 {name=Mn10_2 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1470 0 0 {name=l219 lab=treen}
C {lab_pin.sym} 1480 1500 0 0 {name=l220 lab=t11b}
C {lab_pin.sym} 1520 1530 0 0 {name=l221 lab=n10}
C {lab_pin.sym} 1520 1500 0 0 {name=l222 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1500 0 0 {name=Mn8_1 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1470 0 0 {name=l223 lab=n8}
C {lab_pin.sym} 1780 1500 0 0 {name=l224 lab=t11}
C {lab_pin.sym} 1820 1530 0 0 {name=l225 lab=tap8}
C {lab_pin.sym} 1820 1500 0 0 {name=l226 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1500 0 0 {name=Mn8_2 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1470 0 0 {name=l227 lab=treen}
C {lab_pin.sym} 2080 1500 0 0 {name=l228 lab=t12b}
C {lab_pin.sym} 2120 1530 0 0 {name=l229 lab=n8}
C {lab_pin.sym} 2120 1500 0 0 {name=l230 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1500 0 0 {name=Mn6_1 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1470 0 0 {name=l231 lab=n6}
C {lab_pin.sym} 2380 1500 0 0 {name=l232 lab=t12}
C {lab_pin.sym} 2420 1530 0 0 {name=l233 lab=tap6}
C {lab_pin.sym} 2420 1500 0 0 {name=l234 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1500 0 0 {name=Mn6_2 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 1470 0 0 {name=l235 lab=treen}
C {lab_pin.sym} 2680 1500 0 0 {name=l236 lab=t13b}
C {lab_pin.sym} 2720 1530 0 0 {name=l237 lab=n6}
C {lab_pin.sym} 2720 1500 0 0 {name=l238 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=Mn4_1 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l239 lab=n4}
C {lab_pin.sym} -20 1800 0 0 {name=l240 lab=t13}
C {lab_pin.sym} 20 1830 0 0 {name=l241 lab=tap4}
C {lab_pin.sym} 20 1800 0 0 {name=l242 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1800 0 0 {name=Mn4_2 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1770 0 0 {name=l243 lab=treen}
C {lab_pin.sym} 280 1800 0 0 {name=l244 lab=t14b}
C {lab_pin.sym} 320 1830 0 0 {name=l245 lab=n4}
C {lab_pin.sym} 320 1800 0 0 {name=l246 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1800 0 0 {name=Mn2_1 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1770 0 0 {name=l247 lab=treen}
C {lab_pin.sym} 580 1800 0 0 {name=l248 lab=t14}
C {lab_pin.sym} 620 1830 0 0 {name=l249 lab=tap2}
C {lab_pin.sym} 620 1800 0 0 {name=l250 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1800 0 0 {name=Mrootn W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 1770 0 0 {name=l251 lab=treen}
C {lab_pin.sym} 880 1800 0 0 {name=l252 lab=ovrb}
C {lab_pin.sym} 920 1830 0 0 {name=l253 lab=dacn}
C {lab_pin.sym} 920 1800 0 0 {name=l254 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1800 0 0 {name=Mrootpn W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1830 0 0 {name=l255 lab=treen}
C {lab_pin.sym} 1180 1800 0 0 {name=l256 lab=ovr}
C {lab_pin.sym} 1220 1770 0 0 {name=l257 lab=dacn}
C {lab_pin.sym} 1220 1800 0 0 {name=l258 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1800 0 0 {name=Movpn W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 1770 0 0 {name=l259 lab=ovrn}
C {lab_pin.sym} 1480 1800 0 0 {name=l260 lab=ovp}
C {lab_pin.sym} 1520 1830 0 0 {name=l261 lab=tap14}
C {lab_pin.sym} 1520 1800 0 0 {name=l262 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1800 0 0 {name=Movnn W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1770 0 0 {name=l263 lab=ovrn}
C {lab_pin.sym} 1780 1800 0 0 {name=l264 lab=ovn}
C {lab_pin.sym} 1820 1830 0 0 {name=l265 lab=tap18}
C {lab_pin.sym} 1820 1800 0 0 {name=l266 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 1800 0 0 {name=Movzn W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 1770 0 0 {name=l267 lab=ovrn}
C {lab_pin.sym} 2080 1800 0 0 {name=l268 lab=ovz}
C {lab_pin.sym} 2120 1830 0 0 {name=l269 lab=tap16}
C {lab_pin.sym} 2120 1800 0 0 {name=l270 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 1800 0 0 {name=Movrn W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 1770 0 0 {name=l271 lab=ovrn}
C {lab_pin.sym} 2380 1800 0 0 {name=l272 lab=ovr}
C {lab_pin.sym} 2420 1830 0 0 {name=l273 lab=dacn}
C {lab_pin.sym} 2420 1800 0 0 {name=l274 lab=vss}
C {capa.sym} 2700 1800 0 0 {name=Cwn m=1 value=10f}
C {lab_pin.sym} 2700 1770 0 0 {name=l275 lab=dacn}
C {lab_pin.sym} 2700 1830 0 0 {name=l276 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2100 0 0 {name=Mnor1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2130 0 0 {name=l277 lab=norx}
C {lab_pin.sym} -20 2100 0 0 {name=l278 lab=ovp}
C {lab_pin.sym} 20 2070 0 0 {name=l279 lab=vdd}
C {lab_pin.sym} 20 2100 0 0 {name=l280 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 2100 0 0 {name=Mnor2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2130 0 0 {name=l281 lab=ovz}
C {lab_pin.sym} 280 2100 0 0 {name=l282 lab=ovn}
C {lab_pin.sym} 320 2070 0 0 {name=l283 lab=norx}
C {lab_pin.sym} 320 2100 0 0 {name=l284 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 2100 0 0 {name=Mnor3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2070 0 0 {name=l285 lab=ovz}
C {lab_pin.sym} 580 2100 0 0 {name=l286 lab=ovp}
C {lab_pin.sym} 620 2130 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 620 2100 0 0 {name=l288 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 2100 0 0 {name=Mnor4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2070 0 0 {name=l289 lab=ovz}
C {lab_pin.sym} 880 2100 0 0 {name=l290 lab=ovn}
C {lab_pin.sym} 920 2130 0 0 {name=l291 lab=vss}
C {lab_pin.sym} 920 2100 0 0 {name=l292 lab=vss}
