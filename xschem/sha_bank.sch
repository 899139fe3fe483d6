v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=sigp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=sign}
C {iopin.sym} -400 160 0 0 {name=p5 lab=bp}
C {iopin.sym} -400 200 0 0 {name=p6 lab=bn}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vip}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vin}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vop}
C {iopin.sym} -400 360 0 0 {name=p10 lab=von}
C {ipin.sym} -400 400 0 0 {name=p11 lab=dacp}
C {ipin.sym} -400 440 0 0 {name=p12 lab=dacn}
C {ipin.sym} -400 480 0 0 {name=p13 lab=vcm}
C {ipin.sym} -400 520 0 0 {name=p14 lab=smp}
C {ipin.sym} -400 560 0 0 {name=p15 lab=smpb}
C {ipin.sym} -400 600 0 0 {name=p16 lab=top}
C {ipin.sym} -400 640 0 0 {name=p17 lab=topb}
C {ipin.sym} -400 680 0 0 {name=p18 lab=tie}
C {ipin.sym} -400 720 0 0 {name=p19 lab=tieb}
C {ipin.sym} -400 760 0 0 {name=p20 lab=hold}
C {ipin.sym} -400 800 0 0 {name=p21 lab=holdb}
C {ipin.sym} -400 840 0 0 {name=p22 lab=rst}
C {ipin.sym} -400 880 0 0 {name=p23 lab=rstb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Csp model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=topp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=bp}
T {cs 0.8 pf} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=Cdp model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=topp}
C {lab_pin.sym} 300 30 0 0 {name=l4 lab=dbotp}
T {cd 0.8 pf} 240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=Msmppn W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l5 lab=sigp}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=smp}
C {lab_pin.sym} 620 30 0 0 {name=l7 lab=bp}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=vss}
T {lvt: conducts at 0.9 v from 1.71 v, ss 0 c} 540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=Msmppp W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l9 lab=sigp}
C {lab_pin.sym} 880 0 0 0 {name=l10 lab=smpb}
C {lab_pin.sym} 920 -30 0 0 {name=l11 lab=bp}
C {lab_pin.sym} 920 0 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=Mtoppn W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=topp}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=top}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vip}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {lvt, in the loop} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=Mtoppp W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l17 lab=topp}
C {lab_pin.sym} 1480 0 0 0 {name=l18 lab=topb}
C {lab_pin.sym} 1520 -30 0 0 {name=l19 lab=vip}
C {lab_pin.sym} 1520 0 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=Mtiepn W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l21 lab=topp}
C {lab_pin.sym} -20 300 0 0 {name=l22 lab=tie}
C {lab_pin.sym} 20 330 0 0 {name=l23 lab=vcm}
C {lab_pin.sym} 20 300 0 0 {name=l24 lab=vss}
T {lvt, vcm is mid rail} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 300 0 0 {name=Mtiepp W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 330 0 0 {name=l25 lab=topp}
C {lab_pin.sym} 280 300 0 0 {name=l26 lab=tieb}
C {lab_pin.sym} 320 270 0 0 {name=l27 lab=vcm}
C {lab_pin.sym} 320 300 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 300 0 0 {name=Mholdpn W=12 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l29 lab=bp}
C {lab_pin.sym} 580 300 0 0 {name=l30 lab=hold}
C {lab_pin.sym} 620 330 0 0 {name=l31 lab=vop}
C {lab_pin.sym} 620 300 0 0 {name=l32 lab=vss}
T {lvt, in the loop} 540 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 300 0 0 {name=Mholdpp W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 330 0 0 {name=l33 lab=bp}
C {lab_pin.sym} 880 300 0 0 {name=l34 lab=holdb}
C {lab_pin.sym} 920 270 0 0 {name=l35 lab=vop}
C {lab_pin.sym} 920 300 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 300 0 0 {name=Mdacpn W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l37 lab=dbotp}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=hold}
C {lab_pin.sym} 1220 330 0 0 {name=l39 lab=dacp}
C {lab_pin.sym} 1220 300 0 0 {name=l40 lab=vss}
T {lvt, dac levels 0.55 to 1.25 v} 1140 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 300 0 0 {name=Mdacpp W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 330 0 0 {name=l41 lab=dbotp}
C {lab_pin.sym} 1480 300 0 0 {name=l42 lab=holdb}
C {lab_pin.sym} 1520 270 0 0 {name=l43 lab=dacp}
C {lab_pin.sym} 1520 300 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=Mdvcmpn W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l45 lab=dbotp}
C {lab_pin.sym} -20 600 0 0 {name=l46 lab=holdb}
C {lab_pin.sym} 20 630 0 0 {name=l47 lab=vcm}
C {lab_pin.sym} 20 600 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 600 0 0 {name=Mdvcmpp W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 630 0 0 {name=l49 lab=dbotp}
C {lab_pin.sym} 280 600 0 0 {name=l50 lab=hold}
C {lab_pin.sym} 320 570 0 0 {name=l51 lab=vcm}
C {lab_pin.sym} 320 600 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 600 0 0 {name=Mrstpn W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l53 lab=bp}
C {lab_pin.sym} 580 600 0 0 {name=l54 lab=rst}
C {lab_pin.sym} 620 630 0 0 {name=l55 lab=vcm}
C {lab_pin.sym} 620 600 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 600 0 0 {name=Mrstpp W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 630 0 0 {name=l57 lab=bp}
C {lab_pin.sym} 880 600 0 0 {name=l58 lab=rstb}
C {lab_pin.sym} 920 570 0 0 {name=l59 lab=vcm}
C {lab_pin.sym} 920 600 0 0 {name=l60 lab=vdd}
C {capa.sym} 1200 600 0 0 {name=Cwp m=1 value=3f}
C {lab_pin.sym} 1200 570 0 0 {name=l61 lab=topp}
C {lab_pin.sym} 1200 630 0 0 {name=l62 lab=vss}
T {wire load estimate} 1140 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 600 0 0 {name=Csn model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 570 0 0 {name=l63 lab=topn}
C {lab_pin.sym} 1500 630 0 0 {name=l64 lab=bn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=Cdn model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l65 lab=topn}
C {lab_pin.sym} 0 930 0 0 {name=l66 lab=dbotn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 900 0 0 {name=Msmpnn W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l67 lab=sign}
C {lab_pin.sym} 280 900 0 0 {name=l68 lab=smp}
C {lab_pin.sym} 320 930 0 0 {name=l69 lab=bn}
C {lab_pin.sym} 320 900 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 900 0 0 {name=Msmpnp W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 930 0 0 {name=l71 lab=sign}
C {lab_pin.sym} 580 900 0 0 {name=l72 lab=smpb}
C {lab_pin.sym} 620 870 0 0 {name=l73 lab=bn}
C {lab_pin.sym} 620 900 0 0 {name=l74 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 900 0 0 {name=Mtopnn W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 870 0 0 {name=l75 lab=topn}
C {lab_pin.sym} 880 900 0 0 {name=l76 lab=top}
C {lab_pin.sym} 920 930 0 0 {name=l77 lab=vin}
C {lab_pin.sym} 920 900 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 900 0 0 {name=Mtopnp W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 930 0 0 {name=l79 lab=topn}
C {lab_pin.sym} 1180 900 0 0 {name=l80 lab=topb}
C {lab_pin.sym} 1220 870 0 0 {name=l81 lab=vin}
C {lab_pin.sym} 1220 900 0 0 {name=l82 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 900 0 0 {name=Mtienn W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 870 0 0 {name=l83 lab=topn}
C {lab_pin.sym} 1480 900 0 0 {name=l84 lab=tie}
C {lab_pin.sym} 1520 930 0 0 {name=l85 lab=vcm}
C {lab_pin.sym} 1520 900 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=Mtienp W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l87 lab=topn}
C {lab_pin.sym} -20 1200 0 0 {name=l88 lab=tieb}
C {lab_pin.sym} 20 1170 0 0 {name=l89 lab=vcm}
C {lab_pin.sym} 20 1200 0 0 {name=l90 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1200 0 0 {name=Mholdnn W=12 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l91 lab=bn}
C {lab_pin.sym} 280 1200 0 0 {name=l92 lab=hold}
C {lab_pin.sym} 320 1230 0 0 {name=l93 lab=von}
C {lab_pin.sym} 320 1200 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1200 0 0 {name=Mholdnp W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1230 0 0 {name=l95 lab=bn}
C {lab_pin.sym} 580 1200 0 0 {name=l96 lab=holdb}
C {lab_pin.sym} 620 1170 0 0 {name=l97 lab=von}
C {lab_pin.sym} 620 1200 0 0 {name=l98 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1200 0 0 {name=Mdacnn W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 1170 0 0 {name=l99 lab=dbotn}
C {lab_pin.sym} 880 1200 0 0 {name=l100 lab=hold}
C {lab_pin.sym} 920 1230 0 0 {name=l101 lab=dacn}
C {lab_pin.sym} 920 1200 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1200 0 0 {name=Mdacnp W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 0 {name=l103 lab=dbotn}
C {lab_pin.sym} 1180 1200 0 0 {name=l104 lab=holdb}
C {lab_pin.sym} 1220 1170 0 0 {name=l105 lab=dacn}
C {lab_pin.sym} 1220 1200 0 0 {name=l106 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1200 0 0 {name=Mdvcmnn W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 0 {name=l107 lab=dbotn}
C {lab_pin.sym} 1480 1200 0 0 {name=l108 lab=holdb}
C {lab_pin.sym} 1520 1230 0 0 {name=l109 lab=vcm}
C {lab_pin.sym} 1520 1200 0 0 {name=l110 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1500 0 0 {name=Mdvcmnp W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l111 lab=dbotn}
C {lab_pin.sym} -20 1500 0 0 {name=l112 lab=hold}
C {lab_pin.sym} 20 1470 0 0 {name=l113 lab=vcm}
C {lab_pin.sym} 20 1500 0 0 {name=l114 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1500 0 0 {name=Mrstnn W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1470 0 0 {name=l115 lab=bn}
C {lab_pin.sym} 280 1500 0 0 {name=l116 lab=rst}
C {lab_pin.sym} 320 1530 0 0 {name=l117 lab=vcm}
C {lab_pin.sym} 320 1500 0 0 {name=l118 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1500 0 0 {name=Mrstnp W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1530 0 0 {name=l119 lab=bn}
C {lab_pin.sym} 580 1500 0 0 {name=l120 lab=rstb}
C {lab_pin.sym} 620 1470 0 0 {name=l121 lab=vcm}
C {lab_pin.sym} 620 1500 0 0 {name=l122 lab=vdd}
C {capa.sym} 900 1500 0 0 {name=Cwn m=1 value=3f}
C {lab_pin.sym} 900 1470 0 0 {name=l123 lab=topn}
C {lab_pin.sym} 900 1530 0 0 {name=l124 lab=vss}
