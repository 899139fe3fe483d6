v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 2180 380 2180 440 {lab=azn}
N 2180 440 2180 460 {lab=azn}
N 2180 440 2230 440 {lab=azn}
N 2180 460 2180 500 {lab=azn}
N 2180 -500 2180 -440 {lab=azp}
N 2180 -440 2180 -420 {lab=azp}
N 2180 -440 2230 -440 {lab=azp}
N 2180 -420 2180 -380 {lab=azp}
N 1680 -140 1680 0 {lab=cmc}
N 1680 0 1680 140 {lab=cmc}
N 1680 0 1880 0 {lab=cmc}
N 1880 0 1900 0 {lab=cmc}
N 1900 -40 1900 0 {lab=cmc}
N 1900 0 1900 40 {lab=cmc}
N 1900 0 2100 0 {lab=cmc}
N 1120 30 1120 190 {lab=foldn}
N 1120 190 1220 190 {lab=foldn}
N 1220 190 1220 220 {lab=foldn}
N 1220 190 1300 190 {lab=foldn}
N 1300 190 1380 190 {lab=foldn}
N 1380 130 1380 190 {lab=foldn}
N 1380 190 1380 220 {lab=foldn}
N 620 130 620 190 {lab=foldp}
N 620 190 620 220 {lab=foldp}
N 620 190 700 190 {lab=foldp}
N 700 190 780 190 {lab=foldp}
N 780 190 780 220 {lab=foldp}
N 780 190 880 190 {lab=foldp}
N 880 30 880 190 {lab=foldp}
N -200 190 80 190 {lab=ib}
N 40 220 40 250 {lab=ib}
N 40 220 80 220 {lab=ib}
N 80 190 80 220 {lab=ib}
N 80 190 180 190 {lab=ib}
N 180 190 180 250 {lab=ib}
N 180 190 420 190 {lab=ib}
N 420 190 420 250 {lab=ib}
N 420 190 560 190 {lab=ib}
N 560 190 560 250 {lab=ib}
N 560 250 580 250 {lab=ib}
N 1900 200 1900 240 {lab=rbn}
N 1900 240 1980 240 {lab=rbn}
N 1980 240 2060 240 {lab=rbn}
N 1900 -240 1900 -200 {lab=rbp}
N 1900 -240 1980 -240 {lab=rbp}
N 1980 -240 2060 -240 {lab=rbp}
N 1900 100 1900 120 {lab=rtn}
N 1900 120 1900 140 {lab=rtn}
N 1900 120 1980 120 {lab=rtn}
N 1980 120 2060 120 {lab=rtn}
N 1900 -140 1900 -120 {lab=rtp}
N 1900 -120 1900 -100 {lab=rtp}
N 1900 -120 1980 -120 {lab=rtp}
N 1980 -120 2060 -120 {lab=rtp}
N 1380 -220 1380 -210 {lab=srcn}
N 1380 -210 1380 -190 {lab=srcn}
N 620 -220 620 -210 {lab=srcp}
N 620 -210 620 -190 {lab=srcp}
N 880 -60 880 -30 {lab=tail}
N 880 -60 1000 -60 {lab=tail}
N 880 -30 880 0 {lab=tail}
N 1000 -60 1020 -60 {lab=tail}
N 1020 -60 1120 -60 {lab=tail}
N 1120 -60 1120 -30 {lab=tail}
N 1120 -30 1120 0 {lab=tail}
N 300 220 300 250 {lab=vbcn}
N 300 220 340 220 {lab=vbcn}
N 340 -220 340 20 {lab=vbcn}
N 340 20 340 100 {lab=vbcn}
N 340 100 340 220 {lab=vbcn}
N 340 100 580 100 {lab=vbcn}
N 420 -250 420 -220 {lab=vbcp}
N 420 -220 460 -220 {lab=vbcp}
N 460 -220 460 -160 {lab=vbcp}
N 460 -160 460 -60 {lab=vbcp}
N 460 -160 580 -160 {lab=vbcp}
N 460 -60 460 220 {lab=vbcp}
N 180 -250 180 -220 {lab=vbp}
N 180 -220 220 -220 {lab=vbp}
N 220 -220 220 -100 {lab=vbp}
N 220 -220 280 -220 {lab=vbp}
N 220 -100 220 220 {lab=vbp}
N 280 -250 280 -220 {lab=vbp}
N 280 -250 300 -250 {lab=vbp}
N -200 -560 220 -560 {lab=vdd}
N 220 -560 220 -280 {lab=vdd}
N 220 -560 340 -560 {lab=vdd}
N 220 -280 220 -250 {lab=vdd}
N 340 -560 340 -280 {lab=vdd}
N 340 -560 460 -560 {lab=vdd}
N 340 -280 340 -250 {lab=vdd}
N 460 -560 460 -280 {lab=vdd}
N 460 -560 620 -560 {lab=vdd}
N 460 -280 460 -250 {lab=vdd}
N 620 -560 620 -280 {lab=vdd}
N 620 -560 1000 -560 {lab=vdd}
N 620 -280 620 -250 {lab=vdd}
N 1000 -560 1000 -120 {lab=vdd}
N 1000 -560 1380 -560 {lab=vdd}
N 1000 -120 1000 -90 {lab=vdd}
N 1380 -560 1380 -280 {lab=vdd}
N 1380 -280 1380 -250 {lab=vdd}
N 1380 -130 1380 40 {lab=von}
N 1380 40 1380 70 {lab=von}
N 1380 40 1560 40 {lab=von}
N 1560 40 1560 320 {lab=von}
N 1560 320 1680 320 {lab=von}
N 1680 200 1680 320 {lab=von}
N 1680 320 1900 320 {lab=von}
N 1900 300 1900 320 {lab=von}
N 1900 320 2120 320 {lab=von}
N 2120 320 2120 380 {lab=von}
N 2120 320 2420 320 {lab=von}
N 2120 380 2120 500 {lab=von}
N 2420 320 2540 320 {lab=von}
N 560 -40 620 -40 {lab=vop}
N 620 -130 620 -40 {lab=vop}
N 620 -40 620 70 {lab=vop}
N 1600 -320 1680 -320 {lab=vop}
N 1680 -320 1680 -200 {lab=vop}
N 1680 -320 1900 -320 {lab=vop}
N 1900 -320 1900 -300 {lab=vop}
N 1900 -320 2120 -320 {lab=vop}
N 2120 -500 2120 -380 {lab=vop}
N 2120 -380 2120 -320 {lab=vop}
N 2120 -320 2420 -320 {lab=vop}
N 2420 -320 2540 -320 {lab=vop}
N -200 560 80 560 {lab=vss}
N 80 250 80 280 {lab=vss}
N 80 280 80 560 {lab=vss}
N 80 560 220 560 {lab=vss}
N 220 250 220 280 {lab=vss}
N 220 280 220 560 {lab=vss}
N 220 560 340 560 {lab=vss}
N 340 250 340 280 {lab=vss}
N 340 280 340 560 {lab=vss}
N 340 560 460 560 {lab=vss}
N 460 250 460 280 {lab=vss}
N 460 280 460 560 {lab=vss}
N 460 560 620 560 {lab=vss}
N 620 250 620 280 {lab=vss}
N 620 280 620 560 {lab=vss}
N 620 560 780 560 {lab=vss}
N 780 250 780 280 {lab=vss}
N 780 280 780 560 {lab=vss}
N 780 560 1220 560 {lab=vss}
N 1220 250 1220 280 {lab=vss}
N 1220 280 1220 560 {lab=vss}
N 1220 560 1380 560 {lab=vss}
N 1380 250 1380 280 {lab=vss}
N 1380 280 1380 560 {lab=vss}
N 1380 560 2420 560 {lab=vss}
N 2420 380 2420 560 {lab=vss}
C {iopin.sym} -200 -560 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 560 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 640 0 0 {name=p3 lab=vip}
C {ipin.sym} -200 680 0 0 {name=p4 lab=vin}
C {opin.sym} 2540 -320 0 1 {name=p5 lab=vop}
C {opin.sym} 2540 320 0 1 {name=p6 lab=von}
C {ipin.sym} -200 720 0 0 {name=p7 lab=vcmo}
C {iopin.sym} -200 190 0 0 {name=p8 lab=ib}
C {ipin.sym} -200 760 0 0 {name=p9 lab=az}
C {ipin.sym} -200 800 0 0 {name=p10 lab=azb}
C {ipin.sym} -200 840 0 0 {name=p11 lab=ck1}
C {ipin.sym} -200 880 0 0 {name=p12 lab=ck1b}
C {ipin.sym} -200 920 0 0 {name=p13 lab=ck2}
C {ipin.sym} -200 960 0 0 {name=p14 lab=ck2b}
C {sky130_fd_pr/pfet_01v8.sym} 200 -250 0 0 {name=M3 W=12 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 320 -250 0 0 {name=M4 W=12 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 440 -250 0 0 {name=M7 W=2.0 L=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 60 250 0 0 {name=M1 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 250 0 0 {name=M2 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 320 250 0 0 {name=M5 W=0.8 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 440 250 0 0 {name=M6 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 -250 0 0 {name=M17 W=120 L=0.5 nf=20 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -250 0 1 {name=M18 W=120 L=0.5 nf=20 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 -160 0 0 {name=M19 W=48 L=0.3 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -160 0 1 {name=M20 W=48 L=0.3 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M15 W=24 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 1 {name=M16 W=24 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=M11 W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 250 0 1 {name=M13 W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 760 250 0 0 {name=M12 W=52 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1240 250 0 1 {name=M14 W=52 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 0 0 0 {name=M9 W=160 L=0.5 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 0 0 1 {name=M10 W=160 L=0.5 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 980 -90 0 0 {name=M8 W=372 L=0.5 nf=62 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -250 0 0 {name=l4 lab=vbp}
C {lab_wire.sym} 220 -100 1 0 {name=l5 lab=vbp}
C {lab_wire.sym} 340 20 1 0 {name=l6 lab=vbcn}
C {lab_wire.sym} 460 -60 1 0 {name=l7 lab=vbcp}
C {lab_pin.sym} 960 -90 0 0 {name=l8 lab=vbp}
C {lab_pin.sym} 1420 -250 0 1 {name=l9 lab=vbp}
C {lab_pin.sym} 1420 -160 0 1 {name=l10 lab=vbcp}
C {lab_pin.sym} 1420 100 0 1 {name=l11 lab=vbcn}
C {lab_pin.sym} 1420 250 0 1 {name=l12 lab=ib}
C {lab_pin.sym} 740 250 0 0 {name=l13 lab=cmg}
C {lab_pin.sym} 1260 250 0 1 {name=l14 lab=cmg}
C {lab_pin.sym} 840 0 0 0 {name=l15 lab=vip}
C {lab_pin.sym} 1160 0 0 1 {name=l16 lab=vin}
C {lab_pin.sym} 620 -160 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1380 -160 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 620 100 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1380 100 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 560 -40 0 0 {name=l21 lab=vop}
C {lab_pin.sym} 1600 -320 0 0 {name=l23 lab=vop}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 -170 2 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 170 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -170 2 0 {name=C3 model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 170 0 0 {name=C4 model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 -270 2 0 {name=M27 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 -70 0 0 {name=M28 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 270 0 0 {name=M31 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 70 2 1 {name=M32 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2040 -210 0 0 {name=M25 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2040 -90 0 0 {name=M26 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2040 210 2 1 {name=M29 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2040 90 2 1 {name=M30 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {vsource.sym} 2130 0 3 0 {name=V1 value=0 savecurrent=false}
C {lab_pin.sym} 2160 0 0 1 {name=l25 lab=cmg}
C {lab_pin.sym} 2060 -180 0 1 {name=l26 lab=vcmo}
C {lab_pin.sym} 2060 180 0 1 {name=l27 lab=vcmo}
C {lab_pin.sym} 2060 -60 0 1 {name=l28 lab=ib}
C {lab_pin.sym} 2060 60 0 1 {name=l29 lab=ib}
C {lab_pin.sym} 2020 -210 0 0 {name=l30 lab=ck1}
C {lab_pin.sym} 2020 -90 0 0 {name=l31 lab=ck1}
C {lab_pin.sym} 2020 210 0 0 {name=l32 lab=ck1}
C {lab_pin.sym} 2020 90 0 0 {name=l33 lab=ck1}
C {lab_pin.sym} 1940 -270 0 1 {name=l34 lab=ck2}
C {lab_pin.sym} 1860 -70 0 0 {name=l35 lab=ck2}
C {lab_pin.sym} 1860 270 0 0 {name=l36 lab=ck2}
C {lab_pin.sym} 1860 70 0 0 {name=l37 lab=ck2}
C {lab_pin.sym} 2060 -210 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 2060 -90 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 2060 210 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 2060 90 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1900 -270 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 1900 -70 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1900 270 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 1900 70 0 1 {name=l45 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2150 -520 3 1 {name=M21 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2150 -360 1 1 {name=M22 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2150 -500 3 0 {name=l46 lab=vss}
C {lab_pin.sym} 2150 -380 1 0 {name=l47 lab=vdd}
C {lab_pin.sym} 2150 -540 1 0 {name=l48 lab=az}
C {lab_pin.sym} 2150 -340 3 0 {name=l49 lab=azb}
C {vsource.sym} 2260 -440 3 0 {name=V2 value=0 savecurrent=false}
C {lab_pin.sym} 2290 -440 0 1 {name=l50 lab=vip}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2150 360 1 0 {name=M24 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2150 520 3 0 {name=M23 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2150 380 3 0 {name=l51 lab=vdd}
C {lab_pin.sym} 2150 500 1 0 {name=l52 lab=vss}
C {lab_pin.sym} 2150 340 1 0 {name=l53 lab=azb}
C {lab_pin.sym} 2150 540 3 0 {name=l54 lab=az}
C {vsource.sym} 2260 440 3 0 {name=V3 value=0 savecurrent=false}
C {lab_pin.sym} 2290 440 0 1 {name=l55 lab=vin}
C {capa.sym} 2420 -290 0 0 {name=C5 m=1 value=5f}
C {capa.sym} 2420 350 0 0 {name=C6 m=1 value=5f}
C {lab_pin.sym} 2420 -260 0 1 {name=l56 lab=vss}
T {20 ua reference diode} -60 300 0 0 0.2 0.2 {}
T {weak diode sets cascode gate: sink and cascode both saturated, ss to ff, passives high or low} 240 300 0 0 0.2 0.2 {}
T {weak diode sets source vsd} 380 -320 0 0 0.2 0.2 {}
T {620 ua tail, 20 ua diode times 31: low vdsat for bank b hold at ss 0 c} 1010 -330 0 0 0.2 0.2 {}
T {lvt, wide: small vsg keeps the tail saturated at input cm 0.85 v} 900 90 0 0 0.2 0.2 {}
T {fixed half of the sink} 540 320 0 0 0.2 0.2 {}
T {cmfb half of the sink} 800 290 0 0 0.2 0.2 {}
T {200 ua a side} 640 -300 0 0 0.2 0.2 {}
T {refresh cap, cc over 4} 1700 -260 0 0 0.2 0.2 {}
T {lvt switches near 0.8 v} 2100 -280 0 0 0.2 0.2 {}
T {lvt, passes 0.8 v} 2200 -520 0 0 0.2 0.2 {}
T {cm loop break for sha_stb} 2100 30 0 0 0.2 0.2 {}
T {auto-zero loop break for sha_stb} 2220 470 0 0 0.2 0.2 {}
T {wire load estimate} 2450 -250 0 0 0.2 0.2 {}
T {wire load estimate} 2450 390 0 0 0.2 0.2 {}
C {lab_wire.sym} 2180 460 1 0 {name=l66 lab=azn}
C {lab_wire.sym} 2180 -420 1 0 {name=l67 lab=azp}
C {lab_wire.sym} 1880 0 0 0 {name=l68 lab=cmc}
C {lab_wire.sym} 1300 190 0 0 {name=l69 lab=foldn}
C {lab_wire.sym} 700 190 0 0 {name=l70 lab=foldp}
C {lab_wire.sym} 1980 240 0 0 {name=l71 lab=rbn}
C {lab_wire.sym} 1980 -240 0 0 {name=l72 lab=rbp}
C {lab_wire.sym} 1980 120 0 0 {name=l73 lab=rtn}
C {lab_wire.sym} 1980 -120 0 0 {name=l74 lab=rtp}
C {lab_wire.sym} 1380 -210 1 0 {name=l75 lab=srcn}
C {lab_wire.sym} 620 -210 1 0 {name=l76 lab=srcp}
C {lab_wire.sym} 1020 -60 0 0 {name=l77 lab=tail}
