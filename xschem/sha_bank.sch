v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 500 200 500 {lab=bn}
N 130 240 130 300 {lab=bn}
N 130 300 130 360 {lab=bn}
N 130 300 200 300 {lab=bn}
N 200 300 200 500 {lab=bn}
N 200 300 270 300 {lab=bn}
N 200 500 200 660 {lab=bn}
N 200 660 870 660 {lab=bn}
N 270 300 270 420 {lab=bn}
N 270 300 390 300 {lab=bn}
N 270 420 270 540 {lab=bn}
N 870 600 870 660 {lab=bn}
N 870 660 870 720 {lab=bn}
N -200 -500 200 -500 {lab=bp}
N 130 -360 130 -300 {lab=bp}
N 130 -300 130 -240 {lab=bp}
N 130 -300 200 -300 {lab=bp}
N 200 -660 200 -500 {lab=bp}
N 200 -660 870 -660 {lab=bp}
N 200 -500 200 -300 {lab=bp}
N 200 -300 270 -300 {lab=bp}
N 270 -540 270 -420 {lab=bp}
N 270 -420 270 -300 {lab=bp}
N 270 -300 390 -300 {lab=bp}
N 870 -720 870 -660 {lab=bp}
N 870 -660 870 -600 {lab=bp}
N -200 160 270 160 {lab=dacn}
N 270 100 270 160 {lab=dacn}
N 270 160 270 220 {lab=dacn}
N -200 -160 270 -160 {lab=dacp}
N 270 -220 270 -160 {lab=dacp}
N 270 -160 270 -100 {lab=dacp}
N 330 100 330 160 {lab=dbotn}
N 330 160 330 220 {lab=dbotn}
N 330 160 420 160 {lab=dbotn}
N 420 160 520 160 {lab=dbotn}
N 520 160 520 240 {lab=dbotn}
N 520 160 650 160 {lab=dbotn}
N 650 100 650 160 {lab=dbotn}
N 650 160 650 220 {lab=dbotn}
N 330 -220 330 -160 {lab=dbotp}
N 330 -160 330 -100 {lab=dbotp}
N 330 -160 420 -160 {lab=dbotp}
N 420 -160 520 -160 {lab=dbotp}
N 520 -240 520 -160 {lab=dbotp}
N 520 -160 650 -160 {lab=dbotp}
N 650 -220 650 -160 {lab=dbotp}
N 650 -160 650 -100 {lab=dbotp}
N -200 300 70 300 {lab=sign}
N 70 240 70 300 {lab=sign}
N 70 300 70 360 {lab=sign}
N -200 -300 70 -300 {lab=sigp}
N 70 -360 70 -300 {lab=sigp}
N 70 -300 70 -240 {lab=sigp}
N 450 300 520 300 {lab=topn}
N 520 300 610 300 {lab=topn}
N 610 300 610 420 {lab=topn}
N 610 300 660 300 {lab=topn}
N 610 420 610 540 {lab=topn}
N 660 300 740 300 {lab=topn}
N 740 300 870 300 {lab=topn}
N 870 240 870 300 {lab=topn}
N 870 300 870 360 {lab=topn}
N 450 -300 520 -300 {lab=topp}
N 520 -300 610 -300 {lab=topp}
N 610 -540 610 -420 {lab=topp}
N 610 -420 610 -300 {lab=topp}
N 610 -300 660 -300 {lab=topp}
N 660 -300 740 -300 {lab=topp}
N 740 -300 870 -300 {lab=topp}
N 870 -360 870 -300 {lab=topp}
N 870 -300 870 -240 {lab=topp}
N 330 -540 330 -480 {lab=vcm}
N 330 -480 330 -420 {lab=vcm}
N 330 420 330 480 {lab=vcm}
N 330 480 330 540 {lab=vcm}
N 670 -540 670 -480 {lab=vcm}
N 670 -480 670 -420 {lab=vcm}
N 670 420 670 480 {lab=vcm}
N 670 480 670 540 {lab=vcm}
N 710 -220 710 -160 {lab=vcm}
N 710 -160 710 -100 {lab=vcm}
N 710 100 710 160 {lab=vcm}
N 710 160 710 220 {lab=vcm}
N 930 240 930 300 {lab=vin}
N 930 300 930 360 {lab=vin}
N 930 300 1120 300 {lab=vin}
N 930 -360 930 -300 {lab=vip}
N 930 -300 930 -240 {lab=vip}
N 930 -300 1120 -300 {lab=vip}
N 930 600 930 660 {lab=von}
N 930 660 930 720 {lab=von}
N 930 660 1120 660 {lab=von}
N 930 -720 930 -660 {lab=vop}
N 930 -660 930 -600 {lab=vop}
N 930 -660 1120 -660 {lab=vop}
C {iopin.sym} -200 800 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 840 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -300 0 0 {name=p3 lab=sigp}
C {ipin.sym} -200 300 0 0 {name=p4 lab=sign}
C {iopin.sym} -200 -500 0 0 {name=p5 lab=bp}
C {iopin.sym} -200 500 0 0 {name=p6 lab=bn}
C {iopin.sym} 1120 -300 0 1 {name=p7 lab=vip}
C {iopin.sym} 1120 300 0 1 {name=p8 lab=vin}
C {iopin.sym} 1120 -660 0 1 {name=p9 lab=vop}
C {iopin.sym} 1120 660 0 1 {name=p10 lab=von}
C {ipin.sym} -200 -160 0 0 {name=p11 lab=dacp}
C {ipin.sym} -200 160 0 0 {name=p12 lab=dacn}
C {ipin.sym} -200 880 0 0 {name=p13 lab=vcm}
C {ipin.sym} -200 920 0 0 {name=p14 lab=smp}
C {ipin.sym} -200 960 0 0 {name=p15 lab=smpb}
C {ipin.sym} -200 1000 0 0 {name=p16 lab=top}
C {ipin.sym} -200 1040 0 0 {name=p17 lab=topb}
C {ipin.sym} -200 1080 0 0 {name=p18 lab=tie}
C {ipin.sym} -200 1120 0 0 {name=p19 lab=tieb}
C {ipin.sym} -200 1160 0 0 {name=p20 lab=hold}
C {ipin.sym} -200 1200 0 0 {name=p21 lab=holdb}
C {ipin.sym} -200 1240 0 0 {name=p22 lab=rst}
C {ipin.sym} -200 1280 0 0 {name=p23 lab=rstb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -380 1 0 {name=Msmppp W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -220 3 0 {name=Msmppn W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 -360 3 0 {name=l2 lab=vdd}
C {lab_pin.sym} 100 -240 1 0 {name=l3 lab=vss}
C {lab_pin.sym} 100 -400 1 0 {name=l4 lab=smpb}
C {lab_pin.sym} 100 -200 3 0 {name=l5 lab=smp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -300 1 0 {name=Csp model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -380 1 0 {name=Mtoppp W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -220 3 0 {name=Mtoppn W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 -360 3 0 {name=l6 lab=vdd}
C {lab_pin.sym} 900 -240 1 0 {name=l7 lab=vss}
C {lab_pin.sym} 900 -400 1 0 {name=l8 lab=topb}
C {lab_pin.sym} 900 -200 3 0 {name=l9 lab=top}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -560 1 0 {name=Mrstpp W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -400 3 0 {name=Mrstpn W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 -540 3 0 {name=l12 lab=vdd}
C {lab_pin.sym} 300 -420 1 0 {name=l13 lab=vss}
C {lab_pin.sym} 300 -580 1 0 {name=l14 lab=rstb}
C {lab_pin.sym} 300 -380 3 0 {name=l15 lab=rst}
C {lab_pin.sym} 330 -480 0 1 {name=l16 lab=vcm}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -740 1 0 {name=Mholdpp W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -580 3 0 {name=Mholdpn W=12 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 -720 3 0 {name=l17 lab=vdd}
C {lab_pin.sym} 900 -600 1 0 {name=l18 lab=vss}
C {lab_pin.sym} 900 -760 1 0 {name=l19 lab=holdb}
C {lab_pin.sym} 900 -560 3 0 {name=l20 lab=hold}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -560 1 0 {name=Mtiepp W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 -400 3 0 {name=Mtiepn W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 -540 3 0 {name=l22 lab=vdd}
C {lab_pin.sym} 640 -420 1 0 {name=l23 lab=vss}
C {lab_pin.sym} 640 -580 1 0 {name=l24 lab=tieb}
C {lab_pin.sym} 640 -380 3 0 {name=l25 lab=tie}
C {lab_pin.sym} 670 -480 0 1 {name=l26 lab=vcm}
C {capa.sym} 740 -330 2 0 {name=Cwp m=1 value=3f}
C {lab_pin.sym} 740 -360 0 1 {name=l27 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -270 0 0 {name=Cdp model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -240 3 1 {name=Mdacpp W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -80 1 1 {name=Mdacpn W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 -220 3 0 {name=l29 lab=vdd}
C {lab_pin.sym} 300 -100 1 0 {name=l30 lab=vss}
C {lab_pin.sym} 300 -260 1 0 {name=l31 lab=holdb}
C {lab_pin.sym} 300 -60 3 0 {name=l32 lab=hold}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 -240 1 0 {name=Mdvcmpp W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 -80 3 0 {name=Mdvcmpn W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 -220 3 0 {name=l33 lab=vdd}
C {lab_pin.sym} 680 -100 1 0 {name=l34 lab=vss}
C {lab_pin.sym} 680 -260 1 0 {name=l35 lab=hold}
C {lab_pin.sym} 680 -60 3 0 {name=l36 lab=holdb}
C {lab_pin.sym} 710 -160 0 1 {name=l37 lab=vcm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 220 3 1 {name=Msmpnn W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 380 1 1 {name=Msmpnp W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 240 3 0 {name=l39 lab=vss}
C {lab_pin.sym} 100 360 1 0 {name=l40 lab=vdd}
C {lab_pin.sym} 100 200 1 0 {name=l41 lab=smp}
C {lab_pin.sym} 100 400 3 0 {name=l42 lab=smpb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 300 1 0 {name=Csn model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 220 3 1 {name=Mtopnn W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 380 1 1 {name=Mtopnp W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 240 3 0 {name=l43 lab=vss}
C {lab_pin.sym} 900 360 1 0 {name=l44 lab=vdd}
C {lab_pin.sym} 900 200 1 0 {name=l45 lab=top}
C {lab_pin.sym} 900 400 3 0 {name=l46 lab=topb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 400 3 1 {name=Mrstnn W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 560 1 1 {name=Mrstnp W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 420 3 0 {name=l49 lab=vss}
C {lab_pin.sym} 300 540 1 0 {name=l50 lab=vdd}
C {lab_pin.sym} 300 380 1 0 {name=l51 lab=rst}
C {lab_pin.sym} 300 580 3 0 {name=l52 lab=rstb}
C {lab_pin.sym} 330 480 0 1 {name=l53 lab=vcm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 580 3 1 {name=Mholdnn W=12 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 740 1 1 {name=Mholdnp W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 600 3 0 {name=l54 lab=vss}
C {lab_pin.sym} 900 720 1 0 {name=l55 lab=vdd}
C {lab_pin.sym} 900 560 1 0 {name=l56 lab=hold}
C {lab_pin.sym} 900 760 3 0 {name=l57 lab=holdb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 400 3 1 {name=Mtienn W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 560 1 1 {name=Mtienp W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 420 3 0 {name=l59 lab=vss}
C {lab_pin.sym} 640 540 1 0 {name=l60 lab=vdd}
C {lab_pin.sym} 640 380 1 0 {name=l61 lab=tie}
C {lab_pin.sym} 640 580 3 0 {name=l62 lab=tieb}
C {lab_pin.sym} 670 480 0 1 {name=l63 lab=vcm}
C {capa.sym} 740 330 0 0 {name=Cwn m=1 value=3f}
C {lab_pin.sym} 740 360 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 270 2 0 {name=Cdn model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 80 1 0 {name=Mdacnn W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 240 3 0 {name=Mdacnp W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 100 3 0 {name=l66 lab=vss}
C {lab_pin.sym} 300 220 1 0 {name=l67 lab=vdd}
C {lab_pin.sym} 300 60 1 0 {name=l68 lab=hold}
C {lab_pin.sym} 300 260 3 0 {name=l69 lab=holdb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 80 3 1 {name=Mdvcmnn W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 240 1 1 {name=Mdvcmnp W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 100 3 0 {name=l70 lab=vss}
C {lab_pin.sym} 680 220 1 0 {name=l71 lab=vdd}
C {lab_pin.sym} 680 60 1 0 {name=l72 lab=holdb}
C {lab_pin.sym} 680 260 3 0 {name=l73 lab=hold}
C {lab_pin.sym} 710 160 0 1 {name=l74 lab=vcm}
T {cs 0.8 pf} 380 -350 0 0 0.2 0.2 {}
T {cd 0.8 pf} 540 -210 0 0 0.2 0.2 {}
T {lvt: conducts at 0.9 v from 1.71 v, ss 0 c} -190 -430 0 0 0.2 0.2 {}
T {lvt, in the loop} 950 -410 0 0 0.2 0.2 {}
T {lvt, vcm is mid rail} 700 -500 0 0 0.2 0.2 {}
T {lvt, in the loop} 950 -750 0 0 0.2 0.2 {}
T {lvt, dac levels 0.55 to 1.25 v} 120 -60 0 0 0.2 0.2 {}
T {wire load estimate} 760 -345 0 0 0.2 0.2 {}
T {wire load estimate} 760 335 0 0 0.2 0.2 {}
C {lab_wire.sym} 420 160 0 0 {name=l88 lab=dbotn}
C {lab_wire.sym} 420 -160 0 0 {name=l89 lab=dbotp}
C {lab_wire.sym} 660 300 0 0 {name=l90 lab=topn}
C {lab_wire.sym} 660 -300 0 0 {name=l91 lab=topp}
