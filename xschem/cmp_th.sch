v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1000 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1000 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -1000 -520 0 0 {name=p3 lab=trk}
C {ipin.sym} -1000 -480 0 0 {name=p4 lab=trkb}
C {ipin.sym} 680 560 0 0 {name=p15 lab=signal}
C {ipin.sym} 1580 560 0 0 {name=p16 lab=tap}
C {ipin.sym} 2520 400 0 0 {name=p12 lab=twin_signal}
C {ipin.sym} 2770 400 0 0 {name=p14 lab=twin_tap}
C {ipin.sym} 2420 0 0 0 {name=p11 lab=twin_signal_gate}
C {ipin.sym} 2670 0 0 0 {name=p13 lab=twin_tap_gate}
C {opin.sym} 2270 -170 0 1 {name=p6 lab=held_signal}
C {opin.sym} 2020 -170 0 1 {name=p5 lab=held_tap}
C {opin.sym} 2520 -170 0 1 {name=p7 lab=held_twin_signal}
C {opin.sym} 2770 -170 0 1 {name=p8 lab=held_twin_tap}
C {opin.sym} 2190 -540 0 1 {name=p9 lab=signal_gate}
C {opin.sym} 1940 -580 0 1 {name=p10 lab=tap_gate}
N -720 -120 -740 -120 {}
N -740 -120 -740 -60 {}
N -740 -60 -740 0 {}
N -740 0 -720 0 {}
N -680 -90 -680 -60 {}
N -680 -60 -680 -30 {}
N -520 -120 -540 -120 {}
N -540 -120 -540 -60 {}
N -540 -60 -540 0 {}
N -540 0 -520 0 {}
N -480 -90 -480 -60 {}
N -480 -60 -480 -30 {}
N -680 -60 -610 -60 {}
N -610 -60 -540 -60 {}
N -480 -60 -480 -60 {}
N 20 -270 20 -240 {}
N 20 -240 20 -210 {}
N 20 -150 20 -120 {}
N 20 -120 20 -90 {}
N 20 -240 270 -240 {}
N 270 -240 300 -240 {}
N 300 -240 520 -240 {}
N 270 -210 270 -240 {}
N 520 -210 520 -240 {}
N 270 -150 270 -120 {}
N 270 -120 270 -90 {}
N 270 -120 400 -120 {}
N 400 -120 400 -150 {}
N 400 -150 400 -180 {}
N 400 -180 480 -180 {}
N 400 -120 400 -60 {}
N 520 -150 520 -100 {}
N 520 -100 520 -30 {}
N 520 30 520 60 {}
N 520 60 520 90 {}
N -20 -300 -60 -300 {}
N -60 -300 -60 -420 {}
N -60 -420 200 -420 {}
N 200 -420 600 -420 {}
N 600 -420 600 -100 {}
N 600 -100 600 250 {}
N 230 -180 200 -180 {}
N 200 -180 200 -420 {}
N 520 -100 600 -100 {}
N 600 250 640 250 {}
N 20 -120 100 -120 {}
N 100 -120 100 0 {}
N 100 0 100 200 {}
N 100 200 270 200 {}
N 270 200 680 200 {}
N 680 200 680 220 {}
N 270 -30 270 200 {}
N 920 -270 920 -240 {}
N 920 -240 920 -210 {}
N 920 -150 920 -120 {}
N 920 -120 920 -90 {}
N 920 -240 1170 -240 {}
N 1170 -240 1200 -240 {}
N 1200 -240 1420 -240 {}
N 1170 -210 1170 -240 {}
N 1420 -210 1420 -240 {}
N 1170 -150 1170 -120 {}
N 1170 -120 1170 -90 {}
N 1170 -120 1300 -120 {}
N 1300 -120 1300 -150 {}
N 1300 -150 1300 -180 {}
N 1300 -180 1380 -180 {}
N 1300 -120 1300 -60 {}
N 1420 -150 1420 -100 {}
N 1420 -100 1420 -30 {}
N 1420 30 1420 60 {}
N 1420 60 1420 90 {}
N 880 -300 840 -300 {}
N 840 -300 840 -420 {}
N 840 -420 1100 -420 {}
N 1100 -420 1500 -420 {}
N 1500 -420 1500 -100 {}
N 1500 -100 1500 250 {}
N 1130 -180 1100 -180 {}
N 1100 -180 1100 -420 {}
N 1420 -100 1500 -100 {}
N 1500 250 1540 250 {}
N 920 -120 1000 -120 {}
N 1000 -120 1000 0 {}
N 1000 0 1000 200 {}
N 1000 200 1170 200 {}
N 1170 200 1580 200 {}
N 1580 200 1580 220 {}
N 1170 -30 1170 200 {}
N 2020 -30 2020 -120 {}
N 2020 -120 2020 -170 {}
N 2020 -120 2120 -120 {}
N 2270 -30 2270 -120 {}
N 2270 -120 2270 -170 {}
N 2270 -120 2370 -120 {}
N 2520 -30 2520 -120 {}
N 2520 -120 2520 -170 {}
N 2520 -120 2620 -120 {}
N 2770 -30 2770 -120 {}
N 2770 -120 2770 -170 {}
N 2770 -120 2870 -120 {}
N 600 -420 600 -480 {}
N 600 -480 2190 -480 {}
N 2190 -480 2190 0 {}
N 2190 0 2230 0 {}
N 2190 -480 2190 -540 {}
N 1500 -420 1500 -520 {}
N 1500 -520 1940 -520 {}
N 1940 -520 1940 0 {}
N 1940 0 1980 0 {}
N 1940 -520 1940 -580 {}
N 2480 0 2420 0 {}
N 2520 30 2520 400 {}
N 2730 0 2670 0 {}
N 2770 30 2770 400 {}
N 1580 280 1580 400 {}
N 1580 400 2020 400 {}
N 2020 400 2020 30 {}
N 680 280 680 480 {}
N 680 480 2270 480 {}
N 2270 480 2270 30 {}
N 680 480 680 560 {}
N 1580 400 1580 560 {}
C {sky130_fd_pr/pfet_01v8.sym} -700 -120 0 0 {name=MD1 W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -700 0 0 0 {name=MD2 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -500 -120 0 0 {name=MD3 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -500 0 0 0 {name=MD4 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 -150 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -680 -120 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -680 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -680 0 0 1 {name=l4 lab=vss}
C {lab_pin.sym} -480 -150 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -480 -120 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} -480 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -480 0 0 1 {name=l8 lab=vss}
C {lab_pin.sym} -740 -60 0 0 {name=l9 lab=trkb}
C {lab_wire.sym} -610 -60 0 0 {name=l10 lab=hold_early}
C {lab_pin.sym} -480 -60 0 1 {name=l11 lab=hold_late}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M14 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 20 -180 0 0 {name=C1 model=cap_mim_m3_1 W=6.0 L=6.0 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=M13 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 20 -300 0 0 {name=l13 lab=signal_top}
C {lab_wire.sym} 300 -240 0 0 {name=l14 lab=signal_top}
C {lab_wire.sym} 100 0 0 0 {name=l15 lab=signal_bottom}
C {lab_pin.sym} -20 -60 0 0 {name=l16 lab=hold_late}
C {lab_pin.sym} 20 -30 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 20 -60 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 250 -180 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 250 -60 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 500 -180 0 0 {name=M15 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -180 0 0 {name=l19 lab=signal_top}
C {lab_pin.sym} 520 -180 0 0 {name=l20 lab=signal_top}
C {lab_wire.sym} 400 -150 0 0 {name=l21 lab=signal_pull}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -30 0 0 {name=CK1 model=cap_mim_m3_1 W=2.0 L=2.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 0 0 1 {name=l22 lab=trkb}
C {lab_pin.sym} 230 -60 0 0 {name=l23 lab=trk}
C {lab_pin.sym} 270 -60 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M18 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 120 0 0 {name=M19 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 520 60 0 0 {name=l25 lab=signal_cascode}
C {lab_pin.sym} 480 0 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 480 120 0 0 {name=l27 lab=trkb}
C {lab_pin.sym} 520 0 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 520 120 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 520 150 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 250 0 0 {name=M12 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 250 0 1 {name=l31 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=M24 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 -180 0 0 {name=C2 model=cap_mim_m3_1 W=6.0 L=6.0 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 -60 0 0 {name=M23 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 920 -300 0 0 {name=l33 lab=tap_top}
C {lab_wire.sym} 1200 -240 0 0 {name=l34 lab=tap_top}
C {lab_wire.sym} 1000 0 0 0 {name=l35 lab=tap_bottom}
C {lab_pin.sym} 880 -60 0 0 {name=l36 lab=hold_late}
C {lab_pin.sym} 920 -30 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 920 -60 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1150 -180 0 0 {name=M27 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1150 -60 0 0 {name=M26 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -180 0 0 {name=M25 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1170 -180 0 0 {name=l39 lab=tap_top}
C {lab_pin.sym} 1420 -180 0 0 {name=l40 lab=tap_top}
C {lab_wire.sym} 1300 -150 0 0 {name=l41 lab=tap_pull}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -30 0 0 {name=CK2 model=cap_mim_m3_1 W=2.0 L=2.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 0 0 1 {name=l42 lab=trkb}
C {lab_pin.sym} 1130 -60 0 0 {name=l43 lab=trk}
C {lab_pin.sym} 1170 -60 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M28 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 120 0 0 {name=M29 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 1420 60 0 0 {name=l45 lab=tap_cascode}
C {lab_pin.sym} 1380 0 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 1380 120 0 0 {name=l47 lab=trkb}
C {lab_pin.sym} 1420 0 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 1420 120 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1420 150 0 1 {name=l50 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 250 0 0 {name=M22 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 250 0 1 {name=l51 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 0 0 0 {name=MS_tap W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 -90 0 0 {name=CH_tap model=cap_mim_m3_1 W=2.7 L=2.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 2120 -60 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l53 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2250 0 0 0 {name=MS_signal W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2370 -90 0 0 {name=CH_signal model=cap_mim_m3_1 W=2.7 L=2.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 2370 -60 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 2270 0 0 1 {name=l55 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 0 0 0 {name=MS_twin_signal W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2620 -90 0 0 {name=CH_twin_signal model=cap_mim_m3_1 W=2.7 L=2.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 2620 -60 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 2520 0 0 1 {name=l57 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2750 0 0 0 {name=MS_twin_tap W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2870 -90 0 0 {name=CH_twin_tap model=cap_mim_m3_1 W=2.7 L=2.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 2870 -60 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 2770 0 0 1 {name=l59 lab=vss}
T {each comparator boosts the gates of its own signal input and tap; the twin comparator, whose threshold is the mirror image,} -1000 700 0 0 0.2 0.2 {}
T {boosts the other two, so one booster serves two switches on the same node} -1000 730 0 0 0.2 0.2 {}
T {switches lvt nmos 0.42/0.15, gate at the input plus about 1.5 V: on-resistance and channel charge nearly independent of level} -1000 760 0 0 0.2 0.2 {}
T {hold mim 2.7 x 2.7 um, about 16 fF: kT/C against the residue amplifier's load} -1000 790 0 0 0.2 0.2 {}
T {boost mim 6.0 x 6.0 um, about 75 fF: about eight times the gate line it drives} -1000 820 0 0 0.2 0.2 {}
T {precharge pmos 1.0/0.15 and bottom nmos 1.0/0.15: boost capacitor full within the 2.5 ns hold at ss} -1000 850 0 0 0.2 0.2 {}
T {pull-down nmos 1.0/0.15 under a cascode 1.0/0.15 at vdd: gates fall in about 50 ps, and the lower device never sees the boosted gate} -1000 880 0 0 0.2 0.2 {}
T {top-plate pmos 1.0/0.15, keeper pmos 0.42/0.15 and its release nmos 0.42/0.15: gate up early in the track} -1000 910 0 0 0.2 0.2 {}
T {bottom-plate lvt nmos 0.5/0.15: carries only the gate line's charge, and conducts at the operating point that ac benches start from} -1000 940 0 0 0.2 0.2 {}
T {kick mim 2.0 x 2.0 um from trkb: lifts the keeper node as the hold starts, so the top plate is cut off before the gate falls} -1000 1000 0 0 0.2 0.2 {}
T {delay pair, first stage L = 0.5 um: bottom plates drop only after the gates, so no input is pulled through the bottom-plate switch} -1000 970 0 0 0.2 0.2 {}
