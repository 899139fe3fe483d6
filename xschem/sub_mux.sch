v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} 50 110 0 0 {name=p5 lab=sp}
C {ipin.sym} 750 110 0 0 {name=p8 lab=sn}
C {ipin.sym} 350 110 0 0 {name=p6 lab=rp}
C {ipin.sym} 1050 110 0 0 {name=p9 lab=rn}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=sel}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=selb}
C {opin.sym} 200 -170 0 1 {name=p7 lab=op}
C {opin.sym} 900 -170 0 1 {name=p10 lab=on}
N 20 -30 20 -60 {}
N 20 -60 50 -60 {}
N 50 -60 80 -60 {}
N 80 -60 80 -30 {}
N 20 30 20 60 {}
N 20 60 50 60 {}
N 50 60 80 60 {}
N 80 60 80 30 {}
N 50 60 50 110 {}
N 320 -30 320 -60 {}
N 320 -60 350 -60 {}
N 350 -60 380 -60 {}
N 380 -60 380 -30 {}
N 320 30 320 60 {}
N 320 60 350 60 {}
N 350 60 380 60 {}
N 380 60 380 30 {}
N 350 60 350 110 {}
N 50 -60 50 -120 {}
N 50 -120 200 -120 {}
N 200 -120 350 -120 {}
N 350 -120 350 -60 {}
N 200 -120 200 -170 {}
N 720 -30 720 -60 {}
N 720 -60 750 -60 {}
N 750 -60 780 -60 {}
N 780 -60 780 -30 {}
N 720 30 720 60 {}
N 720 60 750 60 {}
N 750 60 780 60 {}
N 780 60 780 30 {}
N 750 60 750 110 {}
N 1020 -30 1020 -60 {}
N 1020 -60 1050 -60 {}
N 1050 -60 1080 -60 {}
N 1080 -60 1080 -30 {}
N 1020 30 1020 60 {}
N 1020 60 1050 60 {}
N 1050 60 1080 60 {}
N 1080 60 1080 30 {}
N 1050 60 1050 110 {}
N 750 -60 750 -120 {}
N 750 -120 900 -120 {}
N 900 -120 1050 -120 {}
N 1050 -120 1050 -60 {}
N 900 -120 900 -170 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN1 W=12 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 0 0 1 {name=MP1 W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=sel}
C {lab_pin.sym} 120 0 0 1 {name=l2 lab=selb}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 80 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=MN2 W=12 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 1 {name=MP2 W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=selb}
C {lab_pin.sym} 420 0 0 1 {name=l6 lab=sel}
C {lab_pin.sym} 320 0 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 0 {name=MN3 W=12 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 1 {name=MP3 W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=l9 lab=sel}
C {lab_pin.sym} 820 0 0 1 {name=l10 lab=selb}
C {lab_pin.sym} 720 0 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=MN4 W=12 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 0 0 1 {name=MP4 W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l13 lab=selb}
C {lab_pin.sym} 1120 0 0 1 {name=l14 lab=sel}
C {lab_pin.sym} 1020 0 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1080 0 0 0 {name=l16 lab=vdd}
T {lvt: tracks at ss with inputs near vdd/2} 0 160 0 0 0.2 0.2 {}
T {nmos 12/0.15, pmos 24/0.35: op lags sap little into 14 hold capacitors a side} 0 190 0 0 0.2 0.2 {}
