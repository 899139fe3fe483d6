v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 130 2100 130 2180 {lab=a1n}
N 130 2180 130 2260 {lab=a1n}
N 130 2180 230 2180 {lab=a1n}
N 230 1900 230 2060 {lab=a1n}
N 230 2060 230 2180 {lab=a1n}
N 230 2180 390 2180 {lab=a1n}
N 390 1900 390 2060 {lab=a1n}
N 390 2060 390 2180 {lab=a1n}
N 390 2180 550 2180 {lab=a1n}
N 130 220 130 300 {lab=a1p}
N 130 300 130 380 {lab=a1p}
N 130 300 230 300 {lab=a1p}
N 230 300 230 420 {lab=a1p}
N 230 300 390 300 {lab=a1p}
N 230 420 230 580 {lab=a1p}
N 390 300 390 420 {lab=a1p}
N 390 300 550 300 {lab=a1p}
N 390 420 390 580 {lab=a1p}
N 130 1560 130 1640 {lab=a2n}
N 130 1640 130 1720 {lab=a2n}
N 130 1640 230 1640 {lab=a2n}
N 230 1360 230 1520 {lab=a2n}
N 230 1520 230 1640 {lab=a2n}
N 230 1640 390 1640 {lab=a2n}
N 390 1360 390 1520 {lab=a2n}
N 390 1520 390 1640 {lab=a2n}
N 390 1640 550 1640 {lab=a2n}
N 130 760 130 840 {lab=a2p}
N 130 840 130 920 {lab=a2p}
N 130 840 230 840 {lab=a2p}
N 230 840 230 960 {lab=a2p}
N 230 840 390 840 {lab=a2p}
N 230 960 230 1120 {lab=a2p}
N 390 840 390 960 {lab=a2p}
N 390 840 550 840 {lab=a2p}
N 390 960 390 1120 {lab=a2p}
N 530 2400 530 2480 {lab=bn}
N 530 2480 530 2560 {lab=bn}
N 530 2480 2200 2480 {lab=bn}
N 530 -80 530 0 {lab=bp}
N 530 0 530 80 {lab=bp}
N 530 0 2200 0 {lab=bp}
N -300 2480 470 2480 {lab=dacn}
N 470 2400 470 2480 {lab=dacn}
N 470 2480 470 2560 {lab=dacn}
N -300 0 470 0 {lab=dacp}
N 470 -80 470 0 {lab=dacp}
N 470 0 470 80 {lab=dacp}
N 970 760 970 840 {lab=ein}
N 970 840 970 920 {lab=ein}
N 970 840 1100 840 {lab=ein}
N 970 2100 970 2180 {lab=ein}
N 970 2180 970 2260 {lab=ein}
N 970 2180 1100 2180 {lab=ein}
N 1100 840 1100 2180 {lab=ein}
N 1100 2180 1670 2180 {lab=ein}
N 1670 1900 1670 2060 {lab=ein}
N 1670 2060 1670 2180 {lab=ein}
N 1670 2180 1900 2180 {lab=ein}
N 1900 2150 1900 2180 {lab=ein}
N 1900 2180 2200 2180 {lab=ein}
N 970 220 970 300 {lab=eip}
N 970 300 970 380 {lab=eip}
N 970 300 1040 300 {lab=eip}
N 970 1560 970 1640 {lab=eip}
N 970 1640 970 1720 {lab=eip}
N 970 1640 1040 1640 {lab=eip}
N 1040 300 1040 1640 {lab=eip}
N 1040 300 1670 300 {lab=eip}
N 1670 300 1670 420 {lab=eip}
N 1670 300 1900 300 {lab=eip}
N 1670 420 1670 580 {lab=eip}
N 1900 300 1900 330 {lab=eip}
N 1900 300 2200 300 {lab=eip}
N 1100 2950 1100 3010 {lab=q}
N 1100 3010 1100 3070 {lab=q}
N 1100 3010 1220 3010 {lab=q}
N 1220 2970 1220 3010 {lab=q}
N 1220 3010 1220 3070 {lab=q}
N 1440 2950 1440 3010 {lab=qb}
N 1440 3010 1440 3070 {lab=qb}
N 1440 3010 1560 3010 {lab=qb}
N 1560 2970 1560 3010 {lab=qb}
N 1560 3010 1560 3070 {lab=qb}
N 1560 3010 1720 3010 {lab=qb}
N 1720 2820 1720 3010 {lab=qb}
N 1720 2820 1780 2820 {lab=qb}
N 1720 3010 1720 3100 {lab=qb}
N 1720 3100 1780 3100 {lab=qb}
N 1820 2950 1820 3010 {lab=r1}
N 1820 3010 1820 3070 {lab=r1}
N 1820 3010 1940 3010 {lab=r1}
N 1940 3010 1940 3070 {lab=r1}
N 1940 3010 2000 3010 {lab=r1}
N 2000 3010 2000 3050 {lab=r1}
N 2000 3010 2060 3010 {lab=r1}
N 2060 2820 2060 3010 {lab=r1}
N 2060 2820 2080 2820 {lab=r1}
N 2060 3010 2060 3100 {lab=r1}
N 2060 3100 2080 3100 {lab=r1}
N 2120 2850 2120 2960 {lab=r1b}
N 2120 2960 2120 3070 {lab=r1b}
N 2120 2960 2160 2960 {lab=r1b}
N -300 2180 20 2180 {lab=ron}
N 20 1640 20 2180 {lab=ron}
N 20 1640 70 1640 {lab=ron}
N 20 2180 70 2180 {lab=ron}
N 70 1560 70 1640 {lab=ron}
N 70 1640 70 1720 {lab=ron}
N 70 2100 70 2180 {lab=ron}
N 70 2180 70 2260 {lab=ron}
N -300 300 20 300 {lab=rop}
N 20 300 20 840 {lab=rop}
N 20 300 70 300 {lab=rop}
N 20 840 70 840 {lab=rop}
N 70 220 70 300 {lab=rop}
N 70 300 70 380 {lab=rop}
N 70 760 70 840 {lab=rop}
N 70 840 70 920 {lab=rop}
N 340 2850 340 2960 {lab=s1}
N 340 2960 340 3070 {lab=s1}
N 340 2960 380 2960 {lab=s1}
N 20 2850 20 2900 {lab=s1b}
N 20 2900 20 2970 {lab=s1b}
N 20 2900 140 2900 {lab=s1b}
N 140 2850 140 2900 {lab=s1b}
N 140 2900 140 2940 {lab=s1b}
N 140 2900 280 2900 {lab=s1b}
N 280 2820 280 2900 {lab=s1b}
N 280 2820 300 2820 {lab=s1b}
N 280 2900 280 3100 {lab=s1b}
N 280 3100 300 3100 {lab=s1b}
N 860 2850 860 2960 {lab=s2}
N 860 2960 860 3070 {lab=s2}
N 860 2960 900 2960 {lab=s2}
N 540 2850 540 2900 {lab=s2b}
N 540 2900 540 2970 {lab=s2b}
N 540 2900 660 2900 {lab=s2b}
N 660 2850 660 2900 {lab=s2b}
N 660 2900 660 2940 {lab=s2b}
N 660 2900 800 2900 {lab=s2b}
N 800 2820 800 2900 {lab=s2b}
N 800 2820 820 2820 {lab=s2b}
N 800 2900 800 3100 {lab=s2b}
N 800 3100 820 3100 {lab=s2b}
N 610 2180 660 2180 {lab=t1n}
N 660 2150 660 2180 {lab=t1n}
N 660 2180 750 2180 {lab=t1n}
N 750 1900 750 2060 {lab=t1n}
N 750 2060 750 2180 {lab=t1n}
N 750 2180 910 2180 {lab=t1n}
N 910 2100 910 2180 {lab=t1n}
N 910 2180 910 2260 {lab=t1n}
N 610 300 660 300 {lab=t1p}
N 660 300 660 330 {lab=t1p}
N 660 300 750 300 {lab=t1p}
N 750 300 750 420 {lab=t1p}
N 750 300 910 300 {lab=t1p}
N 750 420 750 580 {lab=t1p}
N 910 220 910 300 {lab=t1p}
N 910 300 910 380 {lab=t1p}
N 610 840 660 840 {lab=t2n}
N 660 840 660 870 {lab=t2n}
N 660 840 750 840 {lab=t2n}
N 750 840 750 960 {lab=t2n}
N 750 840 910 840 {lab=t2n}
N 750 960 750 1120 {lab=t2n}
N 910 760 910 840 {lab=t2n}
N 910 840 910 920 {lab=t2n}
N 610 1640 660 1640 {lab=t2p}
N 660 1610 660 1640 {lab=t2p}
N 660 1640 750 1640 {lab=t2p}
N 750 1360 750 1520 {lab=t2p}
N 750 1520 750 1640 {lab=t2p}
N 750 1640 910 1640 {lab=t2p}
N 910 1560 910 1640 {lab=t2p}
N 910 1640 910 1720 {lab=t2p}
N -60 2820 -40 2820 {lab=tie}
N -40 2820 -40 3000 {lab=tie}
N -40 2820 -20 2820 {lab=tie}
N -40 3000 -20 3000 {lab=tie}
N 460 2820 480 2820 {lab=tie}
N 480 2820 480 3000 {lab=tie}
N 480 2820 500 2820 {lab=tie}
N 480 3000 500 3000 {lab=tie}
N 450 420 450 500 {lab=vcm}
N 450 500 450 580 {lab=vcm}
N 450 960 450 1040 {lab=vcm}
N 450 1040 450 1120 {lab=vcm}
N 450 1360 450 1440 {lab=vcm}
N 450 1440 450 1520 {lab=vcm}
N 450 1900 450 1980 {lab=vcm}
N 450 1980 450 2060 {lab=vcm}
N 810 420 810 500 {lab=vcm}
N 810 500 810 580 {lab=vcm}
N 810 960 810 1040 {lab=vcm}
N 810 1040 810 1120 {lab=vcm}
N 810 1360 810 1440 {lab=vcm}
N 810 1440 810 1520 {lab=vcm}
N 810 1900 810 1980 {lab=vcm}
N 810 1980 810 2060 {lab=vcm}
N 1730 420 1730 500 {lab=vcm}
N 1730 500 1730 580 {lab=vcm}
N 1730 1900 1730 1980 {lab=vcm}
N 1730 1980 1730 2060 {lab=vcm}
N -300 2720 20 2720 {lab=vdd}
N 20 2720 20 2790 {lab=vdd}
N 20 2720 140 2720 {lab=vdd}
N 140 2720 140 2790 {lab=vdd}
N 140 2720 340 2720 {lab=vdd}
N 340 2720 340 2790 {lab=vdd}
N 340 2720 540 2720 {lab=vdd}
N 540 2720 540 2790 {lab=vdd}
N 540 2720 660 2720 {lab=vdd}
N 660 2720 660 2790 {lab=vdd}
N 660 2720 860 2720 {lab=vdd}
N 860 2720 860 2790 {lab=vdd}
N 860 2720 1100 2720 {lab=vdd}
N 1100 2720 1100 2790 {lab=vdd}
N 1100 2720 1440 2720 {lab=vdd}
N 1440 2720 1440 2790 {lab=vdd}
N 1440 2720 1820 2720 {lab=vdd}
N 1820 2720 1820 2790 {lab=vdd}
N 1820 2720 2120 2720 {lab=vdd}
N 2120 2720 2120 2790 {lab=vdd}
N 290 960 290 1040 {lab=vrefn}
N 290 1040 290 1120 {lab=vrefn}
N 290 1900 290 1980 {lab=vrefn}
N 290 1980 290 2060 {lab=vrefn}
N 290 420 290 500 {lab=vrefp}
N 290 500 290 580 {lab=vrefp}
N 290 1360 290 1440 {lab=vrefp}
N 290 1440 290 1520 {lab=vrefp}
N -300 3220 20 3220 {lab=vss}
N 20 3130 20 3220 {lab=vss}
N 20 3220 340 3220 {lab=vss}
N 340 3130 340 3220 {lab=vss}
N 340 3220 540 3220 {lab=vss}
N 540 3130 540 3220 {lab=vss}
N 540 3220 860 3220 {lab=vss}
N 860 3130 860 3220 {lab=vss}
N 860 3220 1100 3220 {lab=vss}
N 1100 3130 1100 3220 {lab=vss}
N 1100 3220 1220 3220 {lab=vss}
N 1220 3130 1220 3220 {lab=vss}
N 1220 3220 1440 3220 {lab=vss}
N 1440 3130 1440 3220 {lab=vss}
N 1440 3220 1560 3220 {lab=vss}
N 1560 3130 1560 3220 {lab=vss}
N 1560 3220 1820 3220 {lab=vss}
N 1820 3130 1820 3220 {lab=vss}
N 1820 3220 1940 3220 {lab=vss}
N 1940 3130 1940 3220 {lab=vss}
N 1940 3220 2120 3220 {lab=vss}
N 2120 3130 2120 3220 {lab=vss}
N 1100 2850 1100 2890 {lab=x29}
N 1440 2850 1440 2890 {lab=x33}
N 1820 2850 1820 2890 {lab=x37}
N 20 3030 20 3070 {lab=y1}
N 540 3030 540 3070 {lab=y2}
C {iopin.sym} -300 2720 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 3220 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 300 0 0 {name=p3 lab=rop}
C {ipin.sym} -300 2180 0 0 {name=p4 lab=ron}
C {ipin.sym} -300 0 0 0 {name=p5 lab=dacp}
C {ipin.sym} -300 2480 0 0 {name=p6 lab=dacn}
C {iopin.sym} 2200 0 0 1 {name=p7 lab=bp}
C {iopin.sym} 2200 2480 0 1 {name=p8 lab=bn}
C {ipin.sym} -300 900 0 0 {name=p9 lab=vcm}
C {ipin.sym} -300 940 0 0 {name=p10 lab=vrefp}
C {ipin.sym} -300 980 0 0 {name=p11 lab=vrefn}
C {opin.sym} 2200 300 0 1 {name=p12 lab=eip}
C {opin.sym} 2200 2180 0 1 {name=p13 lab=ein}
C {ipin.sym} -300 1020 0 0 {name=p14 lab=cs}
C {ipin.sym} -300 1060 0 0 {name=p15 lab=csb}
C {ipin.sym} -300 1100 0 0 {name=p16 lab=c1}
C {ipin.sym} -300 1140 0 0 {name=p17 lab=c1b}
C {ipin.sym} -300 1180 0 0 {name=p18 lab=c2}
C {ipin.sym} -300 1220 0 0 {name=p19 lab=c2b}
C {ipin.sym} -300 1260 0 0 {name=p20 lab=ev}
C {ipin.sym} -300 1300 0 0 {name=p21 lab=evb}
C {ipin.sym} -300 1340 0 0 {name=p22 lab=tie}
C {ipin.sym} -300 1380 0 0 {name=p23 lab=tieb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 200 1 0 {name=M6 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 400 3 0 {name=M5 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 220 3 0 {name=l1 lab=vdd}
C {lab_pin.sym} 100 380 1 0 {name=l2 lab=vss}
C {lab_pin.sym} 100 180 1 0 {name=l3 lab=c1b}
C {lab_pin.sym} 100 420 3 0 {name=l4 lab=c1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 300 1 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 400 1 0 {name=M42 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 600 3 0 {name=M41 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 420 3 0 {name=l5 lab=vdd}
C {lab_pin.sym} 260 580 1 0 {name=l6 lab=vss}
C {lab_pin.sym} 260 380 1 0 {name=l7 lab=evb}
C {lab_pin.sym} 260 620 3 0 {name=l8 lab=ev}
C {lab_pin.sym} 290 500 0 1 {name=l9 lab=vrefp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 400 1 0 {name=M58 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 600 3 0 {name=M57 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 420 3 0 {name=l10 lab=vdd}
C {lab_pin.sym} 420 580 1 0 {name=l11 lab=vss}
C {lab_pin.sym} 420 380 1 0 {name=l12 lab=r1b}
C {lab_pin.sym} 420 620 3 0 {name=l13 lab=r1}
C {lab_pin.sym} 450 500 0 1 {name=l14 lab=vcm}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 400 1 0 {name=M14 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 600 3 0 {name=M13 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 420 3 0 {name=l15 lab=vdd}
C {lab_pin.sym} 780 580 1 0 {name=l16 lab=vss}
C {lab_pin.sym} 780 380 1 0 {name=l17 lab=s1b}
C {lab_pin.sym} 780 620 3 0 {name=l18 lab=s1}
C {lab_pin.sym} 810 500 0 1 {name=l19 lab=vcm}
C {capa.sym} 660 360 0 0 {name=C7 m=1 value=3f}
C {lab_pin.sym} 660 390 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 200 1 0 {name=M22 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 400 3 0 {name=M21 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 220 3 0 {name=l21 lab=vdd}
C {lab_pin.sym} 940 380 1 0 {name=l22 lab=vss}
C {lab_pin.sym} 940 180 1 0 {name=l23 lab=evb}
C {lab_pin.sym} 940 420 3 0 {name=l24 lab=ev}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 740 1 0 {name=M10 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 940 3 0 {name=M9 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 760 3 0 {name=l25 lab=vdd}
C {lab_pin.sym} 100 920 1 0 {name=l26 lab=vss}
C {lab_pin.sym} 100 720 1 0 {name=l27 lab=c2b}
C {lab_pin.sym} 100 960 3 0 {name=l28 lab=c2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 840 1 0 {name=C3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 940 1 0 {name=M48 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 1140 3 0 {name=M47 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 960 3 0 {name=l29 lab=vdd}
C {lab_pin.sym} 260 1120 1 0 {name=l30 lab=vss}
C {lab_pin.sym} 260 920 1 0 {name=l31 lab=evb}
C {lab_pin.sym} 260 1160 3 0 {name=l32 lab=ev}
C {lab_pin.sym} 290 1040 0 1 {name=l33 lab=vrefn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 940 1 0 {name=M54 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1140 3 0 {name=M53 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 960 3 0 {name=l34 lab=vdd}
C {lab_pin.sym} 420 1120 1 0 {name=l35 lab=vss}
C {lab_pin.sym} 420 920 1 0 {name=l36 lab=c1b}
C {lab_pin.sym} 420 1160 3 0 {name=l37 lab=c1}
C {lab_pin.sym} 450 1040 0 1 {name=l38 lab=vcm}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 940 1 0 {name=M20 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 1140 3 0 {name=M19 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 960 3 0 {name=l39 lab=vdd}
C {lab_pin.sym} 780 1120 1 0 {name=l40 lab=vss}
C {lab_pin.sym} 780 920 1 0 {name=l41 lab=s2b}
C {lab_pin.sym} 780 1160 3 0 {name=l42 lab=s2}
C {lab_pin.sym} 810 1040 0 1 {name=l43 lab=vcm}
C {capa.sym} 660 900 0 0 {name=C10 m=1 value=3f}
C {lab_pin.sym} 660 930 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 740 1 0 {name=M28 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 940 3 0 {name=M27 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 760 3 0 {name=l45 lab=vdd}
C {lab_pin.sym} 940 920 1 0 {name=l46 lab=vss}
C {lab_pin.sym} 940 720 1 0 {name=l47 lab=evb}
C {lab_pin.sym} 940 960 3 0 {name=l48 lab=ev}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1540 3 1 {name=M11 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1740 1 1 {name=M12 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 1560 3 0 {name=l49 lab=vss}
C {lab_pin.sym} 100 1720 1 0 {name=l50 lab=vdd}
C {lab_pin.sym} 100 1520 1 0 {name=l51 lab=c2}
C {lab_pin.sym} 100 1760 3 0 {name=l52 lab=c2b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 1640 1 0 {name=C4 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 1340 3 1 {name=M43 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 1540 1 1 {name=M44 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 1360 3 0 {name=l53 lab=vss}
C {lab_pin.sym} 260 1520 1 0 {name=l54 lab=vdd}
C {lab_pin.sym} 260 1320 1 0 {name=l55 lab=ev}
C {lab_pin.sym} 260 1560 3 0 {name=l56 lab=evb}
C {lab_pin.sym} 290 1440 0 1 {name=l57 lab=vrefp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1340 3 1 {name=M55 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1540 1 1 {name=M56 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1360 3 0 {name=l58 lab=vss}
C {lab_pin.sym} 420 1520 1 0 {name=l59 lab=vdd}
C {lab_pin.sym} 420 1320 1 0 {name=l60 lab=c1}
C {lab_pin.sym} 420 1560 3 0 {name=l61 lab=c1b}
C {lab_pin.sym} 450 1440 0 1 {name=l62 lab=vcm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 1340 3 1 {name=M17 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 1540 1 1 {name=M18 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 1360 3 0 {name=l63 lab=vss}
C {lab_pin.sym} 780 1520 1 0 {name=l64 lab=vdd}
C {lab_pin.sym} 780 1320 1 0 {name=l65 lab=s2}
C {lab_pin.sym} 780 1560 3 0 {name=l66 lab=s2b}
C {lab_pin.sym} 810 1440 0 1 {name=l67 lab=vcm}
C {capa.sym} 660 1580 2 0 {name=C9 m=1 value=3f}
C {lab_pin.sym} 660 1550 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 1540 3 1 {name=M23 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 1740 1 1 {name=M24 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 1560 3 0 {name=l69 lab=vss}
C {lab_pin.sym} 940 1720 1 0 {name=l70 lab=vdd}
C {lab_pin.sym} 940 1520 1 0 {name=l71 lab=ev}
C {lab_pin.sym} 940 1760 3 0 {name=l72 lab=evb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 2080 3 1 {name=M7 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 2280 1 1 {name=M8 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 2100 3 0 {name=l73 lab=vss}
C {lab_pin.sym} 100 2260 1 0 {name=l74 lab=vdd}
C {lab_pin.sym} 100 2060 1 0 {name=l75 lab=c1}
C {lab_pin.sym} 100 2300 3 0 {name=l76 lab=c1b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 2180 1 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 1880 3 1 {name=M45 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 2080 1 1 {name=M46 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 1900 3 0 {name=l77 lab=vss}
C {lab_pin.sym} 260 2060 1 0 {name=l78 lab=vdd}
C {lab_pin.sym} 260 1860 1 0 {name=l79 lab=ev}
C {lab_pin.sym} 260 2100 3 0 {name=l80 lab=evb}
C {lab_pin.sym} 290 1980 0 1 {name=l81 lab=vrefn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1880 3 1 {name=M59 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 2080 1 1 {name=M60 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1900 3 0 {name=l82 lab=vss}
C {lab_pin.sym} 420 2060 1 0 {name=l83 lab=vdd}
C {lab_pin.sym} 420 1860 1 0 {name=l84 lab=r1}
C {lab_pin.sym} 420 2100 3 0 {name=l85 lab=r1b}
C {lab_pin.sym} 450 1980 0 1 {name=l86 lab=vcm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 1880 3 1 {name=M15 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 2080 1 1 {name=M16 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 1900 3 0 {name=l87 lab=vss}
C {lab_pin.sym} 780 2060 1 0 {name=l88 lab=vdd}
C {lab_pin.sym} 780 1860 1 0 {name=l89 lab=s1}
C {lab_pin.sym} 780 2100 3 0 {name=l90 lab=s1b}
C {lab_pin.sym} 810 1980 0 1 {name=l91 lab=vcm}
C {capa.sym} 660 2120 2 0 {name=C8 m=1 value=3f}
C {lab_pin.sym} 660 2090 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 2080 3 1 {name=M25 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 2280 1 1 {name=M26 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 2100 3 0 {name=l93 lab=vss}
C {lab_pin.sym} 940 2260 1 0 {name=l94 lab=vdd}
C {lab_pin.sym} 940 2060 1 0 {name=l95 lab=ev}
C {lab_pin.sym} 940 2300 3 0 {name=l96 lab=evb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 400 1 0 {name=M50 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 600 3 0 {name=M49 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 420 3 0 {name=l101 lab=vdd}
C {lab_pin.sym} 1700 580 1 0 {name=l102 lab=vss}
C {lab_pin.sym} 1700 380 1 0 {name=l103 lab=tieb}
C {lab_pin.sym} 1700 620 3 0 {name=l104 lab=tie}
C {lab_pin.sym} 1730 500 0 1 {name=l105 lab=vcm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 1880 3 1 {name=M51 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 2080 1 1 {name=M52 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 1900 3 0 {name=l106 lab=vss}
C {lab_pin.sym} 1700 2060 1 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1700 1860 1 0 {name=l108 lab=tie}
C {lab_pin.sym} 1700 2100 3 0 {name=l109 lab=tieb}
C {lab_pin.sym} 1730 1980 0 1 {name=l110 lab=vcm}
C {capa.sym} 1900 360 0 0 {name=C5 m=1 value=5f}
C {lab_pin.sym} 1900 390 0 1 {name=l111 lab=vss}
C {capa.sym} 1900 2120 2 0 {name=C6 m=1 value=5f}
C {lab_pin.sym} 1900 2090 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -100 1 0 {name=M2 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 100 3 0 {name=M1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 -80 3 0 {name=l114 lab=vdd}
C {lab_pin.sym} 500 80 1 0 {name=l115 lab=vss}
C {lab_pin.sym} 500 -120 1 0 {name=l116 lab=csb}
C {lab_pin.sym} 500 120 3 0 {name=l117 lab=cs}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 2380 3 1 {name=M3 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 2580 1 1 {name=M4 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 2400 3 0 {name=l120 lab=vss}
C {lab_pin.sym} 500 2560 1 0 {name=l121 lab=vdd}
C {lab_pin.sym} 500 2360 1 0 {name=l122 lab=cs}
C {lab_pin.sym} 500 2600 3 0 {name=l123 lab=csb}
C {sky130_fd_pr/pfet_01v8.sym} 0 2820 0 0 {name=M29 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 120 2820 0 0 {name=M30 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 3000 0 0 {name=M31 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 3100 0 0 {name=M32 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2820 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 140 2820 0 1 {name=l128 lab=vdd}
C {lab_pin.sym} 20 3100 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 20 3000 0 1 {name=l130 lab=vss}
C {lab_pin.sym} -60 2820 0 0 {name=l131 lab=tie}
C {lab_pin.sym} 100 2820 0 0 {name=l132 lab=c1}
C {lab_pin.sym} -20 3100 0 0 {name=l133 lab=c1}
C {lab_pin.sym} 140 2940 3 0 {name=l134 lab=s1b}
C {sky130_fd_pr/pfet_01v8.sym} 320 2820 0 0 {name=M33 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 320 3100 0 0 {name=M34 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 2820 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 340 3100 0 1 {name=l136 lab=vss}
C {lab_pin.sym} 380 2960 0 1 {name=l137 lab=s1}
C {sky130_fd_pr/pfet_01v8.sym} 520 2820 0 0 {name=M35 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 640 2820 0 0 {name=M36 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 3000 0 0 {name=M37 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 3100 0 0 {name=M38 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2820 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 660 2820 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 540 3100 0 1 {name=l140 lab=vss}
C {lab_pin.sym} 540 3000 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 460 2820 0 0 {name=l142 lab=tie}
C {lab_pin.sym} 620 2820 0 0 {name=l143 lab=c2}
C {lab_pin.sym} 500 3100 0 0 {name=l144 lab=c2}
C {lab_pin.sym} 660 2940 3 0 {name=l145 lab=s2b}
C {sky130_fd_pr/pfet_01v8.sym} 840 2820 0 0 {name=M39 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 840 3100 0 0 {name=M40 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2820 0 1 {name=l146 lab=vdd}
C {lab_pin.sym} 860 3100 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 900 2960 0 1 {name=l148 lab=s2}
C {sky130_fd_pr/pfet_01v8.sym} 1080 2820 0 0 {name=M61 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1080 2920 0 0 {name=M62 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1080 3100 0 0 {name=M63 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3100 0 0 {name=M64 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 2820 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 1100 2920 0 1 {name=l150 lab=vdd}
C {lab_pin.sym} 1100 3100 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1220 3100 0 1 {name=l152 lab=vss}
C {lab_pin.sym} 1060 2820 0 0 {name=l153 lab=c1}
C {lab_pin.sym} 1060 3100 0 0 {name=l154 lab=c1}
C {lab_pin.sym} 1060 2920 0 0 {name=l155 lab=qb}
C {lab_pin.sym} 1180 3100 0 0 {name=l156 lab=qb}
C {lab_pin.sym} 1220 2970 1 0 {name=l157 lab=q}
C {sky130_fd_pr/pfet_01v8.sym} 1420 2820 0 0 {name=M65 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1420 2920 0 0 {name=M66 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1420 3100 0 0 {name=M67 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1540 3100 0 0 {name=M68 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 2820 0 1 {name=l158 lab=vdd}
C {lab_pin.sym} 1440 2920 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 1440 3100 0 1 {name=l160 lab=vss}
C {lab_pin.sym} 1560 3100 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 1400 2820 0 0 {name=l162 lab=ev}
C {lab_pin.sym} 1400 3100 0 0 {name=l163 lab=ev}
C {lab_pin.sym} 1400 2920 0 0 {name=l164 lab=q}
C {lab_pin.sym} 1520 3100 0 0 {name=l165 lab=q}
C {lab_pin.sym} 1560 2970 1 0 {name=l166 lab=qb}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2820 0 0 {name=M69 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2920 0 0 {name=M70 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3100 0 0 {name=M71 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1920 3100 0 0 {name=M72 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2820 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 1820 2920 0 1 {name=l168 lab=vdd}
C {lab_pin.sym} 1820 3100 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 1940 3100 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 1780 2920 0 0 {name=l171 lab=ev}
C {lab_pin.sym} 1900 3100 0 0 {name=l172 lab=ev}
C {lab_pin.sym} 2000 3050 3 0 {name=l173 lab=r1}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2820 0 0 {name=M73 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2100 3100 0 0 {name=M74 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2820 0 1 {name=l174 lab=vdd}
C {lab_pin.sym} 2120 3100 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 2160 2960 0 1 {name=l176 lab=r1b}
T {lvt: dac levels are mid rail} 540 20 0 0 0.2 0.2 {}
T {lvt: same as bank b input switch} 40 125 0 0 0.2 0.2 {}
T {tops onto the summing nodes} 880 125 0 0 0.2 0.2 {}
T {equal to cs} 620 260 0 0 0.2 0.2 {}
T {second frame, crossed} 620 800 0 0 0.2 0.2 {}
T {refs replace the samples} 200 690 0 0 0.2 0.2 {}
T {first pair reset after ev} 380 715 0 0 0.2 0.2 {}
T {same as bank b tie switch} 740 690 0 0 0.2 0.2 {}
T {second pair reset in c1} 380 1230 0 0 0.2 0.2 {}
T {summing nodes held at vcm} 1640 690 0 0 0.2 0.2 {}
T {wire load estimate} 640 430 0 0 0.2 0.2 {}
T {wire load estimate} 640 970 0 0 0.2 0.2 {}
T {wire load estimate} 640 1500 0 0 0.2 0.2 {}
T {wire load estimate} 640 2040 0 0 0.2 0.2 {}
T {wire load estimate} 1880 430 0 0 0.2 0.2 {}
T {wire load estimate} 1880 2040 0 0 0.2 0.2 {}
T {tie gated by the frame} 0 3280 0 0 0.2 0.2 {}
T {reset latch} 1060 3280 0 0 0.2 0.2 {}
C {lab_wire.sym} 230 1980 1 0 {name=lw1 lab=a1n}
C {lab_wire.sym} 310 300 0 0 {name=lw2 lab=a1p}
C {lab_wire.sym} 230 1440 1 0 {name=lw3 lab=a2n}
C {lab_wire.sym} 310 840 0 0 {name=lw4 lab=a2p}
C {lab_wire.sym} 750 1980 1 0 {name=lw5 lab=t1n}
C {lab_wire.sym} 830 300 0 0 {name=lw6 lab=t1p}
C {lab_wire.sym} 830 840 0 0 {name=lw7 lab=t2n}
C {lab_wire.sym} 750 1440 1 0 {name=lw8 lab=t2p}
C {lab_wire.sym} 1100 2870 1 0 {name=lw9 lab=x29}
C {lab_wire.sym} 1440 2870 1 0 {name=lw10 lab=x33}
C {lab_wire.sym} 1820 2870 1 0 {name=lw11 lab=x37}
C {lab_wire.sym} 20 3050 1 0 {name=lw12 lab=y1}
C {lab_wire.sym} 540 3050 1 0 {name=lw13 lab=y2}
