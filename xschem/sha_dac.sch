v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 260 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 700 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 500 0 0 {name=p3 lab=t1}
C {ipin.sym} -400 1000 0 0 {name=p4 lab=t2}
C {ipin.sym} -400 1500 0 0 {name=p5 lab=t3}
C {ipin.sym} -400 2000 0 0 {name=p6 lab=t4}
C {ipin.sym} -400 2500 0 0 {name=p7 lab=t5}
C {ipin.sym} -400 3000 0 0 {name=p8 lab=t6}
C {ipin.sym} -400 3500 0 0 {name=p9 lab=t7}
C {ipin.sym} -400 4000 0 0 {name=p10 lab=t8}
C {ipin.sym} -400 4500 0 0 {name=p11 lab=t9}
C {ipin.sym} -400 5000 0 0 {name=p12 lab=t10}
C {ipin.sym} -400 5500 0 0 {name=p13 lab=t11}
C {ipin.sym} -400 6000 0 0 {name=p14 lab=t12}
C {ipin.sym} -400 6500 0 0 {name=p15 lab=t13}
C {ipin.sym} -400 7000 0 0 {name=p16 lab=t14}
C {ipin.sym} -400 -400 0 0 {name=p17 lab=ovr}
C {ipin.sym} -400 -360 0 0 {name=p18 lab=ovrb}
C {ipin.sym} -400 -320 0 0 {name=p19 lab=ovp}
C {ipin.sym} -400 -280 0 0 {name=p20 lab=ovnb}
C {ipin.sym} 1320 3380 0 0 {name=p21 lab=tap2}
C {ipin.sym} 1520 3380 0 0 {name=p22 lab=tap4}
C {ipin.sym} 1720 3380 0 0 {name=p23 lab=tap6}
C {ipin.sym} 1920 3380 0 0 {name=p24 lab=tap8}
C {ipin.sym} 2120 3380 0 0 {name=p25 lab=tap10}
C {ipin.sym} 2320 3380 0 0 {name=p26 lab=tap12}
C {ipin.sym} 2520 3380 0 0 {name=p27 lab=tap14}
C {ipin.sym} 2720 3380 0 0 {name=p28 lab=tap16}
C {ipin.sym} 2920 3380 0 0 {name=p29 lab=tap18}
C {ipin.sym} 3120 3380 0 0 {name=p30 lab=tap20}
C {ipin.sym} 3320 3380 0 0 {name=p31 lab=tap22}
C {ipin.sym} 3520 3380 0 0 {name=p32 lab=tap24}
C {ipin.sym} 3720 3380 0 0 {name=p33 lab=tap26}
C {ipin.sym} 3920 3380 0 0 {name=p34 lab=tap28}
C {ipin.sym} 4120 3380 0 0 {name=p35 lab=tap30}
C {opin.sym} 4320 3800 0 0 {name=p36 lab=dacp}
C {opin.sym} 7720 3800 0 0 {name=p37 lab=dacn}
N 20 320 20 260 {}
N 20 380 20 400 {}
N 20 460 20 500 {}
N 20 500 20 530 {}
N 20 500 160 500 {}
N 160 500 160 530 {}
N 20 590 20 700 {}
N 160 590 160 700 {}
N -20 350 -80 350 {}
N -80 350 -80 500 {}
N -80 500 -80 560 {}
N -80 560 -20 560 {}
N -400 500 -80 500 {}
N 480 440 480 500 {}
N 480 500 480 560 {}
N 520 470 520 500 {}
N 520 500 520 530 {}
N 520 410 520 260 {}
N 520 590 520 700 {}
N 160 500 400 500 {}
N 400 500 480 500 {}
N 520 500 600 500 {}
N 20 820 20 760 {}
N 20 880 20 900 {}
N 20 960 20 1000 {}
N 20 1000 20 1030 {}
N 20 1000 160 1000 {}
N 160 1000 160 1030 {}
N 20 1090 20 1200 {}
N 160 1090 160 1200 {}
N -20 850 -80 850 {}
N -80 850 -80 1000 {}
N -80 1000 -80 1060 {}
N -80 1060 -20 1060 {}
N -400 1000 -80 1000 {}
N 480 940 480 1000 {}
N 480 1000 480 1060 {}
N 520 970 520 1000 {}
N 520 1000 520 1030 {}
N 520 910 520 760 {}
N 520 1090 520 1200 {}
N 160 1000 400 1000 {}
N 400 1000 480 1000 {}
N 520 1000 600 1000 {}
N 20 1320 20 1260 {}
N 20 1380 20 1400 {}
N 20 1460 20 1500 {}
N 20 1500 20 1530 {}
N 20 1500 160 1500 {}
N 160 1500 160 1530 {}
N 20 1590 20 1700 {}
N 160 1590 160 1700 {}
N -20 1350 -80 1350 {}
N -80 1350 -80 1500 {}
N -80 1500 -80 1560 {}
N -80 1560 -20 1560 {}
N -400 1500 -80 1500 {}
N 480 1440 480 1500 {}
N 480 1500 480 1560 {}
N 520 1470 520 1500 {}
N 520 1500 520 1530 {}
N 520 1410 520 1260 {}
N 520 1590 520 1700 {}
N 160 1500 400 1500 {}
N 400 1500 480 1500 {}
N 520 1500 600 1500 {}
N 20 1820 20 1760 {}
N 20 1880 20 1900 {}
N 20 1960 20 2000 {}
N 20 2000 20 2030 {}
N 20 2000 160 2000 {}
N 160 2000 160 2030 {}
N 20 2090 20 2200 {}
N 160 2090 160 2200 {}
N -20 1850 -80 1850 {}
N -80 1850 -80 2000 {}
N -80 2000 -80 2060 {}
N -80 2060 -20 2060 {}
N -400 2000 -80 2000 {}
N 480 1940 480 2000 {}
N 480 2000 480 2060 {}
N 520 1970 520 2000 {}
N 520 2000 520 2030 {}
N 520 1910 520 1760 {}
N 520 2090 520 2200 {}
N 160 2000 400 2000 {}
N 400 2000 480 2000 {}
N 520 2000 600 2000 {}
N 20 2320 20 2260 {}
N 20 2380 20 2400 {}
N 20 2460 20 2500 {}
N 20 2500 20 2530 {}
N 20 2500 160 2500 {}
N 160 2500 160 2530 {}
N 20 2590 20 2700 {}
N 160 2590 160 2700 {}
N -20 2350 -80 2350 {}
N -80 2350 -80 2500 {}
N -80 2500 -80 2560 {}
N -80 2560 -20 2560 {}
N -400 2500 -80 2500 {}
N 480 2440 480 2500 {}
N 480 2500 480 2560 {}
N 520 2470 520 2500 {}
N 520 2500 520 2530 {}
N 520 2410 520 2260 {}
N 520 2590 520 2700 {}
N 160 2500 400 2500 {}
N 400 2500 480 2500 {}
N 520 2500 600 2500 {}
N 20 2820 20 2760 {}
N 20 2880 20 2900 {}
N 20 2960 20 3000 {}
N 20 3000 20 3030 {}
N 20 3000 160 3000 {}
N 160 3000 160 3030 {}
N 20 3090 20 3200 {}
N 160 3090 160 3200 {}
N -20 2850 -80 2850 {}
N -80 2850 -80 3000 {}
N -80 3000 -80 3060 {}
N -80 3060 -20 3060 {}
N -400 3000 -80 3000 {}
N 480 2940 480 3000 {}
N 480 3000 480 3060 {}
N 520 2970 520 3000 {}
N 520 3000 520 3030 {}
N 520 2910 520 2760 {}
N 520 3090 520 3200 {}
N 160 3000 400 3000 {}
N 400 3000 480 3000 {}
N 520 3000 600 3000 {}
N 20 3270 20 3260 {}
N 20 3330 20 3360 {}
N 20 3360 20 3390 {}
N 20 3450 20 3500 {}
N 20 3500 20 3530 {}
N 20 3590 20 3610 {}
N 20 3670 20 3700 {}
N 180 3270 180 3260 {}
N 180 3330 180 3360 {}
N 180 3360 180 3390 {}
N 180 3450 180 3500 {}
N 180 3500 180 3530 {}
N 180 3590 180 3610 {}
N 180 3670 180 3700 {}
N 20 3360 180 3360 {}
N 20 3500 180 3500 {}
N -20 3300 -80 3300 {}
N -80 3300 -80 3500 {}
N -80 3500 -80 3560 {}
N -80 3560 -20 3560 {}
N -400 3500 -80 3500 {}
N 480 3440 480 3500 {}
N 480 3500 480 3560 {}
N 520 3470 520 3500 {}
N 520 3500 520 3530 {}
N 520 3410 520 3260 {}
N 520 3590 520 3700 {}
N 180 3500 400 3500 {}
N 400 3500 480 3500 {}
N 520 3500 600 3500 {}
N 20 3770 20 3760 {}
N 20 3830 20 3860 {}
N 20 3860 20 3890 {}
N 20 3950 20 4000 {}
N 20 4000 20 4030 {}
N 20 4090 20 4110 {}
N 20 4170 20 4200 {}
N 180 3770 180 3760 {}
N 180 3830 180 3860 {}
N 180 3860 180 3890 {}
N 180 3950 180 4000 {}
N 180 4000 180 4030 {}
N 180 4090 180 4110 {}
N 180 4170 180 4200 {}
N 20 3860 180 3860 {}
N 20 4000 180 4000 {}
N -20 3800 -80 3800 {}
N -80 3800 -80 4000 {}
N -80 4000 -80 4060 {}
N -80 4060 -20 4060 {}
N -400 4000 -80 4000 {}
N 480 3940 480 4000 {}
N 480 4000 480 4060 {}
N 520 3970 520 4000 {}
N 520 4000 520 4030 {}
N 520 3910 520 3760 {}
N 520 4090 520 4200 {}
N 180 4000 400 4000 {}
N 400 4000 480 4000 {}
N 520 4000 600 4000 {}
N 20 4410 20 4260 {}
N 160 4410 160 4260 {}
N 20 4470 20 4500 {}
N 20 4500 20 4530 {}
N 20 4500 160 4500 {}
N 160 4500 160 4470 {}
N 20 4590 20 4610 {}
N 20 4670 20 4700 {}
N -20 4440 -80 4440 {}
N -80 4440 -80 4500 {}
N -80 4500 -80 4560 {}
N -80 4560 -20 4560 {}
N -400 4500 -80 4500 {}
N 480 4440 480 4500 {}
N 480 4500 480 4560 {}
N 520 4470 520 4500 {}
N 520 4500 520 4530 {}
N 520 4410 520 4260 {}
N 520 4590 520 4700 {}
N 160 4500 400 4500 {}
N 400 4500 480 4500 {}
N 520 4500 600 4500 {}
N 20 4910 20 4760 {}
N 160 4910 160 4760 {}
N 20 4970 20 5000 {}
N 20 5000 20 5030 {}
N 20 5000 160 5000 {}
N 160 5000 160 4970 {}
N 20 5090 20 5110 {}
N 20 5170 20 5200 {}
N -20 4940 -80 4940 {}
N -80 4940 -80 5000 {}
N -80 5000 -80 5060 {}
N -80 5060 -20 5060 {}
N -400 5000 -80 5000 {}
N 480 4940 480 5000 {}
N 480 5000 480 5060 {}
N 520 4970 520 5000 {}
N 520 5000 520 5030 {}
N 520 4910 520 4760 {}
N 520 5090 520 5200 {}
N 160 5000 400 5000 {}
N 400 5000 480 5000 {}
N 520 5000 600 5000 {}
N 20 5410 20 5260 {}
N 160 5410 160 5260 {}
N 20 5470 20 5500 {}
N 20 5500 20 5530 {}
N 20 5500 160 5500 {}
N 160 5500 160 5470 {}
N 20 5590 20 5610 {}
N 20 5670 20 5700 {}
N -20 5440 -80 5440 {}
N -80 5440 -80 5500 {}
N -80 5500 -80 5560 {}
N -80 5560 -20 5560 {}
N -400 5500 -80 5500 {}
N 480 5440 480 5500 {}
N 480 5500 480 5560 {}
N 520 5470 520 5500 {}
N 520 5500 520 5530 {}
N 520 5410 520 5260 {}
N 520 5590 520 5700 {}
N 160 5500 400 5500 {}
N 400 5500 480 5500 {}
N 520 5500 600 5500 {}
N 20 5910 20 5760 {}
N 160 5910 160 5760 {}
N 20 5970 20 6000 {}
N 20 6000 20 6030 {}
N 20 6000 160 6000 {}
N 160 6000 160 5970 {}
N 20 6090 20 6110 {}
N 20 6170 20 6200 {}
N -20 5940 -80 5940 {}
N -80 5940 -80 6000 {}
N -80 6000 -80 6060 {}
N -80 6060 -20 6060 {}
N -400 6000 -80 6000 {}
N 480 5940 480 6000 {}
N 480 6000 480 6060 {}
N 520 5970 520 6000 {}
N 520 6000 520 6030 {}
N 520 5910 520 5760 {}
N 520 6090 520 6200 {}
N 160 6000 400 6000 {}
N 400 6000 480 6000 {}
N 520 6000 600 6000 {}
N 20 6410 20 6260 {}
N 160 6410 160 6260 {}
N 20 6470 20 6500 {}
N 20 6500 20 6530 {}
N 20 6500 160 6500 {}
N 160 6500 160 6470 {}
N 20 6590 20 6610 {}
N 20 6670 20 6700 {}
N -20 6440 -80 6440 {}
N -80 6440 -80 6500 {}
N -80 6500 -80 6560 {}
N -80 6560 -20 6560 {}
N -400 6500 -80 6500 {}
N 480 6440 480 6500 {}
N 480 6500 480 6560 {}
N 520 6470 520 6500 {}
N 520 6500 520 6530 {}
N 520 6410 520 6260 {}
N 520 6590 520 6700 {}
N 160 6500 400 6500 {}
N 400 6500 480 6500 {}
N 520 6500 600 6500 {}
N 20 6910 20 6760 {}
N 160 6910 160 6760 {}
N 20 6970 20 7000 {}
N 20 7000 20 7030 {}
N 20 7000 160 7000 {}
N 160 7000 160 6970 {}
N 20 7090 20 7110 {}
N 20 7170 20 7200 {}
N -20 6940 -80 6940 {}
N -80 6940 -80 7000 {}
N -80 7000 -80 7060 {}
N -80 7060 -20 7060 {}
N -400 7000 -80 7000 {}
N 480 6940 480 7000 {}
N 480 7000 480 7060 {}
N 520 6970 520 7000 {}
N 520 7000 520 7030 {}
N 520 6910 520 6760 {}
N 520 7090 520 7200 {}
N 160 7000 400 7000 {}
N 400 7000 480 7000 {}
N 520 7000 600 7000 {}
N 1320 3380 1320 3470 {}
N 1320 3530 1320 3800 {}
N 1520 3380 1520 3470 {}
N 1520 3530 1520 3560 {}
N 1520 3560 1520 3630 {}
N 1520 3690 1520 3800 {}
N 1720 3380 1720 3470 {}
N 1720 3530 1720 3560 {}
N 1720 3560 1720 3630 {}
N 1720 3690 1720 3800 {}
N 1920 3380 1920 3470 {}
N 1920 3530 1920 3560 {}
N 1920 3560 1920 3630 {}
N 1920 3690 1920 3800 {}
N 2120 3380 2120 3470 {}
N 2120 3530 2120 3560 {}
N 2120 3560 2120 3630 {}
N 2120 3690 2120 3800 {}
N 2320 3380 2320 3470 {}
N 2320 3530 2320 3560 {}
N 2320 3560 2320 3630 {}
N 2320 3690 2320 3800 {}
N 2520 3380 2520 3470 {}
N 2520 3530 2520 3560 {}
N 2520 3560 2520 3630 {}
N 2520 3690 2520 3800 {}
N 2720 3380 2720 3470 {}
N 2720 3530 2720 3560 {}
N 2720 3560 2720 3630 {}
N 2720 3690 2720 3800 {}
N 2920 3380 2920 3470 {}
N 2920 3530 2920 3560 {}
N 2920 3560 2920 3630 {}
N 2920 3690 2920 3800 {}
N 3120 3380 3120 3470 {}
N 3120 3530 3120 3560 {}
N 3120 3560 3120 3630 {}
N 3120 3690 3120 3800 {}
N 3320 3380 3320 3470 {}
N 3320 3530 3320 3560 {}
N 3320 3560 3320 3630 {}
N 3320 3690 3320 3800 {}
N 3520 3380 3520 3470 {}
N 3520 3530 3520 3560 {}
N 3520 3560 3520 3630 {}
N 3520 3690 3520 3800 {}
N 3720 3380 3720 3470 {}
N 3720 3530 3720 3560 {}
N 3720 3560 3720 3630 {}
N 3720 3690 3720 3800 {}
N 3920 3380 3920 3470 {}
N 3920 3530 3920 3560 {}
N 3920 3560 3920 3630 {}
N 3920 3690 3920 3800 {}
N 4120 3380 4120 3470 {}
N 4120 3530 4120 3800 {}
N 1320 3800 1520 3800 {}
N 1520 3800 1720 3800 {}
N 1720 3800 1920 3800 {}
N 1920 3800 2120 3800 {}
N 2120 3800 2320 3800 {}
N 2320 3800 2520 3800 {}
N 2520 3800 2720 3800 {}
N 2720 3800 2920 3800 {}
N 2920 3800 3120 3800 {}
N 3120 3800 3320 3800 {}
N 3320 3800 3520 3800 {}
N 3520 3800 3720 3800 {}
N 3720 3800 3920 3800 {}
N 3920 3800 4120 3800 {}
N 4120 3800 4220 3800 {}
N 4220 3800 4320 3800 {}
N 4720 3380 4720 3470 {}
N 4720 3530 4720 3800 {}
N 4920 3380 4920 3470 {}
N 4920 3530 4920 3560 {}
N 4920 3560 4920 3630 {}
N 4920 3690 4920 3800 {}
N 5120 3380 5120 3470 {}
N 5120 3530 5120 3560 {}
N 5120 3560 5120 3630 {}
N 5120 3690 5120 3800 {}
N 5320 3380 5320 3470 {}
N 5320 3530 5320 3560 {}
N 5320 3560 5320 3630 {}
N 5320 3690 5320 3800 {}
N 5520 3380 5520 3470 {}
N 5520 3530 5520 3560 {}
N 5520 3560 5520 3630 {}
N 5520 3690 5520 3800 {}
N 5720 3380 5720 3470 {}
N 5720 3530 5720 3560 {}
N 5720 3560 5720 3630 {}
N 5720 3690 5720 3800 {}
N 5920 3380 5920 3470 {}
N 5920 3530 5920 3560 {}
N 5920 3560 5920 3630 {}
N 5920 3690 5920 3800 {}
N 6120 3380 6120 3470 {}
N 6120 3530 6120 3560 {}
N 6120 3560 6120 3630 {}
N 6120 3690 6120 3800 {}
N 6320 3380 6320 3470 {}
N 6320 3530 6320 3560 {}
N 6320 3560 6320 3630 {}
N 6320 3690 6320 3800 {}
N 6520 3380 6520 3470 {}
N 6520 3530 6520 3560 {}
N 6520 3560 6520 3630 {}
N 6520 3690 6520 3800 {}
N 6720 3380 6720 3470 {}
N 6720 3530 6720 3560 {}
N 6720 3560 6720 3630 {}
N 6720 3690 6720 3800 {}
N 6920 3380 6920 3470 {}
N 6920 3530 6920 3560 {}
N 6920 3560 6920 3630 {}
N 6920 3690 6920 3800 {}
N 7120 3380 7120 3470 {}
N 7120 3530 7120 3560 {}
N 7120 3560 7120 3630 {}
N 7120 3690 7120 3800 {}
N 7320 3380 7320 3470 {}
N 7320 3530 7320 3560 {}
N 7320 3560 7320 3630 {}
N 7320 3690 7320 3800 {}
N 7520 3380 7520 3470 {}
N 7520 3530 7520 3800 {}
N 4720 3800 4920 3800 {}
N 4920 3800 5120 3800 {}
N 5120 3800 5320 3800 {}
N 5320 3800 5520 3800 {}
N 5520 3800 5720 3800 {}
N 5720 3800 5920 3800 {}
N 5920 3800 6120 3800 {}
N 6120 3800 6320 3800 {}
N 6320 3800 6520 3800 {}
N 6520 3800 6720 3800 {}
N 6720 3800 6920 3800 {}
N 6920 3800 7120 3800 {}
N 7120 3800 7320 3800 {}
N 7320 3800 7520 3800 {}
N 7520 3800 7620 3800 {}
N 7620 3800 7720 3800 {}
N -400 260 20 260 {}
N 20 260 520 260 {}
N -400 700 20 700 {}
N 20 700 160 700 {}
N 160 700 520 700 {}
N -200 760 20 760 {}
N 20 760 520 760 {}
N -200 1200 20 1200 {}
N 20 1200 160 1200 {}
N 160 1200 520 1200 {}
N -200 1260 20 1260 {}
N 20 1260 520 1260 {}
N -200 1700 20 1700 {}
N 20 1700 160 1700 {}
N 160 1700 520 1700 {}
N -200 1760 20 1760 {}
N 20 1760 520 1760 {}
N -200 2200 20 2200 {}
N 20 2200 160 2200 {}
N 160 2200 520 2200 {}
N -200 2260 20 2260 {}
N 20 2260 520 2260 {}
N -200 2700 20 2700 {}
N 20 2700 160 2700 {}
N 160 2700 520 2700 {}
N -200 2760 20 2760 {}
N 20 2760 520 2760 {}
N -200 3200 20 3200 {}
N 20 3200 160 3200 {}
N 160 3200 520 3200 {}
N -200 3260 20 3260 {}
N 20 3260 180 3260 {}
N 180 3260 520 3260 {}
N -200 3700 20 3700 {}
N 20 3700 180 3700 {}
N 180 3700 520 3700 {}
N -200 3760 20 3760 {}
N 20 3760 180 3760 {}
N 180 3760 520 3760 {}
N -200 4200 20 4200 {}
N 20 4200 180 4200 {}
N 180 4200 520 4200 {}
N -200 4260 20 4260 {}
N 20 4260 160 4260 {}
N 160 4260 520 4260 {}
N -200 4700 20 4700 {}
N 20 4700 520 4700 {}
N -200 4760 20 4760 {}
N 20 4760 160 4760 {}
N 160 4760 520 4760 {}
N -200 5200 20 5200 {}
N 20 5200 520 5200 {}
N -200 5260 20 5260 {}
N 20 5260 160 5260 {}
N 160 5260 520 5260 {}
N -200 5700 20 5700 {}
N 20 5700 520 5700 {}
N -200 5760 20 5760 {}
N 20 5760 160 5760 {}
N 160 5760 520 5760 {}
N -200 6200 20 6200 {}
N 20 6200 520 6200 {}
N -200 6260 20 6260 {}
N 20 6260 160 6260 {}
N 160 6260 520 6260 {}
N -200 6700 20 6700 {}
N 20 6700 520 6700 {}
N -200 6760 20 6760 {}
N 20 6760 160 6760 {}
N 160 6760 520 6760 {}
N -200 7200 20 7200 {}
N 20 7200 520 7200 {}
T {while ovr is high: t1 to t6 high, t7 unless ovn, t8 with ovp, t9 to t14 low} -100 -520 0 0 0.2 0.2 {}
T {first gate drives two switch gates of each tree, the inverter the other two} -100 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 350 0 0 {name=MPF1_0 W=6.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=l1 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 430 0 0 {name=MPF1_1 W=6.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l2 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 560 0 0 {name=MNF1_0 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 560 0 1 {name=l3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 140 560 0 0 {name=MNF1_1 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 560 0 1 {name=l4 lab=vss}
C {lab_pin.sym} -20 430 0 0 {name=l5 lab=ovr}
C {lab_pin.sym} 120 560 0 0 {name=l6 lab=ovr}
C {sky130_fd_pr/pfet_01v8.sym} 500 440 0 0 {name=MPB1 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 440 0 1 {name=l7 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 560 0 0 {name=MNB1 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 560 0 1 {name=l8 lab=vss}
C {lab_wire.sym} 400 500 0 0 {name=l9 lab=gb1}
C {lab_pin.sym} 600 500 0 1 {name=l10 lab=g1}
C {sky130_fd_pr/pfet_01v8.sym} 0 850 0 0 {name=MPF2_0 W=6.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l11 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 930 0 0 {name=MPF2_1 W=6.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1060 0 0 {name=MNF2_0 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1060 0 1 {name=l13 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 140 1060 0 0 {name=MNF2_1 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 1060 0 1 {name=l14 lab=vss}
C {lab_pin.sym} -20 930 0 0 {name=l15 lab=ovr}
C {lab_pin.sym} 120 1060 0 0 {name=l16 lab=ovr}
C {sky130_fd_pr/pfet_01v8.sym} 500 940 0 0 {name=MPB2 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 940 0 1 {name=l17 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 1060 0 0 {name=MNB2 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1060 0 1 {name=l18 lab=vss}
C {lab_wire.sym} 400 1000 0 0 {name=l19 lab=gb2}
C {lab_pin.sym} 600 1000 0 1 {name=l20 lab=g2}
C {sky130_fd_pr/pfet_01v8.sym} 0 1350 0 0 {name=MPF3_0 W=6.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1350 0 1 {name=l21 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1430 0 0 {name=MPF3_1 W=6.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1430 0 1 {name=l22 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=MNF3_0 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1560 0 1 {name=l23 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 140 1560 0 0 {name=MNF3_1 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 1560 0 1 {name=l24 lab=vss}
C {lab_pin.sym} -20 1430 0 0 {name=l25 lab=ovr}
C {lab_pin.sym} 120 1560 0 0 {name=l26 lab=ovr}
C {sky130_fd_pr/pfet_01v8.sym} 500 1440 0 0 {name=MPB3 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1440 0 1 {name=l27 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 1560 0 0 {name=MNB3 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1560 0 1 {name=l28 lab=vss}
C {lab_wire.sym} 400 1500 0 0 {name=l29 lab=gb3}
C {lab_pin.sym} 600 1500 0 1 {name=l30 lab=g3}
C {sky130_fd_pr/pfet_01v8.sym} 0 1850 0 0 {name=MPF4_0 W=6.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1850 0 1 {name=l31 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1930 0 0 {name=MPF4_1 W=6.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1930 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2060 0 0 {name=MNF4_0 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2060 0 1 {name=l33 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 140 2060 0 0 {name=MNF4_1 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 2060 0 1 {name=l34 lab=vss}
C {lab_pin.sym} -20 1930 0 0 {name=l35 lab=ovr}
C {lab_pin.sym} 120 2060 0 0 {name=l36 lab=ovr}
C {sky130_fd_pr/pfet_01v8.sym} 500 1940 0 0 {name=MPB4 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1940 0 1 {name=l37 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 2060 0 0 {name=MNB4 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2060 0 1 {name=l38 lab=vss}
C {lab_wire.sym} 400 2000 0 0 {name=l39 lab=gb4}
C {lab_pin.sym} 600 2000 0 1 {name=l40 lab=g4}
C {sky130_fd_pr/pfet_01v8.sym} 0 2350 0 0 {name=MPF5_0 W=6.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2350 0 1 {name=l41 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 2430 0 0 {name=MPF5_1 W=6.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2430 0 1 {name=l42 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2560 0 0 {name=MNF5_0 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2560 0 1 {name=l43 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 140 2560 0 0 {name=MNF5_1 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 2560 0 1 {name=l44 lab=vss}
C {lab_pin.sym} -20 2430 0 0 {name=l45 lab=ovr}
C {lab_pin.sym} 120 2560 0 0 {name=l46 lab=ovr}
C {sky130_fd_pr/pfet_01v8.sym} 500 2440 0 0 {name=MPB5 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2440 0 1 {name=l47 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 2560 0 0 {name=MNB5 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2560 0 1 {name=l48 lab=vss}
C {lab_wire.sym} 400 2500 0 0 {name=l49 lab=gb5}
C {lab_pin.sym} 600 2500 0 1 {name=l50 lab=g5}
C {sky130_fd_pr/pfet_01v8.sym} 0 2850 0 0 {name=MPF6_0 W=6.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2850 0 1 {name=l51 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 2930 0 0 {name=MPF6_1 W=6.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2930 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 3060 0 0 {name=MNF6_0 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3060 0 1 {name=l53 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 140 3060 0 0 {name=MNF6_1 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 3060 0 1 {name=l54 lab=vss}
C {lab_pin.sym} -20 2930 0 0 {name=l55 lab=ovr}
C {lab_pin.sym} 120 3060 0 0 {name=l56 lab=ovr}
C {sky130_fd_pr/pfet_01v8.sym} 500 2940 0 0 {name=MPB6 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2940 0 1 {name=l57 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 3060 0 0 {name=MNB6 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 3060 0 1 {name=l58 lab=vss}
C {lab_wire.sym} 400 3000 0 0 {name=l59 lab=gb6}
C {lab_pin.sym} 600 3000 0 1 {name=l60 lab=g6}
C {sky130_fd_pr/pfet_01v8.sym} 0 3300 0 0 {name=MPF7_0 W=6.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3300 0 1 {name=l61 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 160 3300 0 0 {name=MPF7_1 W=6.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 3300 0 1 {name=l62 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 3420 0 0 {name=MPF7_2 W=6.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3420 0 1 {name=l63 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 160 3420 0 0 {name=MPF7_3 W=6.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 3420 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 3560 0 0 {name=MNF7_0 W=4.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3560 0 1 {name=l65 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 3640 0 0 {name=MNF7_1 W=4.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3640 0 1 {name=l66 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 3560 0 0 {name=MNF7_2 W=4.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 3560 0 1 {name=l67 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 3640 0 0 {name=MNF7_3 W=4.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 3640 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 140 3300 0 0 {name=l69 lab=ovrb}
C {lab_pin.sym} -20 3640 0 0 {name=l70 lab=ovrb}
C {lab_pin.sym} -20 3420 0 0 {name=l71 lab=ovr}
C {lab_pin.sym} 140 3560 0 0 {name=l72 lab=ovr}
C {lab_pin.sym} 140 3420 0 0 {name=l73 lab=ovnb}
C {lab_pin.sym} 140 3640 0 0 {name=l74 lab=ovnb}
C {sky130_fd_pr/pfet_01v8.sym} 500 3440 0 0 {name=MPB7 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 3440 0 1 {name=l75 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 3560 0 0 {name=MNB7 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 3560 0 1 {name=l76 lab=vss}
C {lab_wire.sym} 400 3500 0 0 {name=l77 lab=gb7}
C {lab_pin.sym} 600 3500 0 1 {name=l78 lab=g7}
C {sky130_fd_pr/pfet_01v8.sym} 0 3800 0 0 {name=MPF8_0 W=6.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3800 0 1 {name=l79 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 160 3800 0 0 {name=MPF8_1 W=6.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 3800 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 3920 0 0 {name=MPF8_2 W=6.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3920 0 1 {name=l81 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 160 3920 0 0 {name=MPF8_3 W=6.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 3920 0 1 {name=l82 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 4060 0 0 {name=MNF8_0 W=4.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4060 0 1 {name=l83 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 4140 0 0 {name=MNF8_1 W=4.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4140 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 4060 0 0 {name=MNF8_2 W=4.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 4060 0 1 {name=l85 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 4140 0 0 {name=MNF8_3 W=4.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 4140 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 140 3800 0 0 {name=l87 lab=ovrb}
C {lab_pin.sym} -20 4140 0 0 {name=l88 lab=ovrb}
C {lab_pin.sym} -20 3920 0 0 {name=l89 lab=ovr}
C {lab_pin.sym} 140 4060 0 0 {name=l90 lab=ovr}
C {lab_pin.sym} 140 3920 0 0 {name=l91 lab=ovp}
C {lab_pin.sym} 140 4140 0 0 {name=l92 lab=ovp}
C {sky130_fd_pr/pfet_01v8.sym} 500 3940 0 0 {name=MPB8 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 3940 0 1 {name=l93 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 4060 0 0 {name=MNB8 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 4060 0 1 {name=l94 lab=vss}
C {lab_wire.sym} 400 4000 0 0 {name=l95 lab=gb8}
C {lab_pin.sym} 600 4000 0 1 {name=l96 lab=g8}
C {sky130_fd_pr/pfet_01v8.sym} 0 4440 0 0 {name=MPF9_0 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4440 0 1 {name=l97 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 140 4440 0 0 {name=MPF9_1 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 4440 0 1 {name=l98 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 4560 0 0 {name=MNF9_0 W=4.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4560 0 1 {name=l99 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 4640 0 0 {name=MNF9_1 W=4.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4640 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 120 4440 0 0 {name=l101 lab=ovrb}
C {lab_pin.sym} -20 4640 0 0 {name=l102 lab=ovrb}
C {sky130_fd_pr/pfet_01v8.sym} 500 4440 0 0 {name=MPB9 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 4440 0 1 {name=l103 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 4560 0 0 {name=MNB9 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 4560 0 1 {name=l104 lab=vss}
C {lab_wire.sym} 400 4500 0 0 {name=l105 lab=gb9}
C {lab_pin.sym} 600 4500 0 1 {name=l106 lab=g9}
C {sky130_fd_pr/pfet_01v8.sym} 0 4940 0 0 {name=MPF10_0 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4940 0 1 {name=l107 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 140 4940 0 0 {name=MPF10_1 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 4940 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 5060 0 0 {name=MNF10_0 W=4.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 5060 0 1 {name=l109 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 5140 0 0 {name=MNF10_1 W=4.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 5140 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 120 4940 0 0 {name=l111 lab=ovrb}
C {lab_pin.sym} -20 5140 0 0 {name=l112 lab=ovrb}
C {sky130_fd_pr/pfet_01v8.sym} 500 4940 0 0 {name=MPB10 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 4940 0 1 {name=l113 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 5060 0 0 {name=MNB10 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 5060 0 1 {name=l114 lab=vss}
C {lab_wire.sym} 400 5000 0 0 {name=l115 lab=gb10}
C {lab_pin.sym} 600 5000 0 1 {name=l116 lab=g10}
C {sky130_fd_pr/pfet_01v8.sym} 0 5440 0 0 {name=MPF11_0 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 5440 0 1 {name=l117 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 140 5440 0 0 {name=MPF11_1 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 5440 0 1 {name=l118 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 5560 0 0 {name=MNF11_0 W=4.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 5560 0 1 {name=l119 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 5640 0 0 {name=MNF11_1 W=4.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 5640 0 1 {name=l120 lab=vss}
C {lab_pin.sym} 120 5440 0 0 {name=l121 lab=ovrb}
C {lab_pin.sym} -20 5640 0 0 {name=l122 lab=ovrb}
C {sky130_fd_pr/pfet_01v8.sym} 500 5440 0 0 {name=MPB11 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 5440 0 1 {name=l123 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 5560 0 0 {name=MNB11 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 5560 0 1 {name=l124 lab=vss}
C {lab_wire.sym} 400 5500 0 0 {name=l125 lab=gb11}
C {lab_pin.sym} 600 5500 0 1 {name=l126 lab=g11}
C {sky130_fd_pr/pfet_01v8.sym} 0 5940 0 0 {name=MPF12_0 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 5940 0 1 {name=l127 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 140 5940 0 0 {name=MPF12_1 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 5940 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 6060 0 0 {name=MNF12_0 W=4.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 6060 0 1 {name=l129 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 6140 0 0 {name=MNF12_1 W=4.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 6140 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 120 5940 0 0 {name=l131 lab=ovrb}
C {lab_pin.sym} -20 6140 0 0 {name=l132 lab=ovrb}
C {sky130_fd_pr/pfet_01v8.sym} 500 5940 0 0 {name=MPB12 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 5940 0 1 {name=l133 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 6060 0 0 {name=MNB12 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 6060 0 1 {name=l134 lab=vss}
C {lab_wire.sym} 400 6000 0 0 {name=l135 lab=gb12}
C {lab_pin.sym} 600 6000 0 1 {name=l136 lab=g12}
C {sky130_fd_pr/pfet_01v8.sym} 0 6440 0 0 {name=MPF13_0 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 6440 0 1 {name=l137 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 140 6440 0 0 {name=MPF13_1 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 6440 0 1 {name=l138 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 6560 0 0 {name=MNF13_0 W=4.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 6560 0 1 {name=l139 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 6640 0 0 {name=MNF13_1 W=4.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 6640 0 1 {name=l140 lab=vss}
C {lab_pin.sym} 120 6440 0 0 {name=l141 lab=ovrb}
C {lab_pin.sym} -20 6640 0 0 {name=l142 lab=ovrb}
C {sky130_fd_pr/pfet_01v8.sym} 500 6440 0 0 {name=MPB13 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 6440 0 1 {name=l143 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 6560 0 0 {name=MNB13 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 6560 0 1 {name=l144 lab=vss}
C {lab_wire.sym} 400 6500 0 0 {name=l145 lab=gb13}
C {lab_pin.sym} 600 6500 0 1 {name=l146 lab=g13}
C {sky130_fd_pr/pfet_01v8.sym} 0 6940 0 0 {name=MPF14_0 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 6940 0 1 {name=l147 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 140 6940 0 0 {name=MPF14_1 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 6940 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 7060 0 0 {name=MNF14_0 W=4.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 7060 0 1 {name=l149 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 7140 0 0 {name=MNF14_1 W=4.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 7140 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 120 6940 0 0 {name=l151 lab=ovrb}
C {lab_pin.sym} -20 7140 0 0 {name=l152 lab=ovrb}
C {sky130_fd_pr/pfet_01v8.sym} 500 6940 0 0 {name=MPB14 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 6940 0 1 {name=l153 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 7060 0 0 {name=MNB14 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 7060 0 1 {name=l154 lab=vss}
C {lab_wire.sym} 400 7000 0 0 {name=l155 lab=gb14}
C {lab_pin.sym} 600 7000 0 1 {name=l156 lab=g14}
T {6 um nfet: taps up to 0.9 v, lvt from 0.8 v} 1300 3100 0 0 0.2 0.2 {}
T {24 um lvt pfet: taps from 0.95 v} 1300 3130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 3500 2 1 {name=Mp2_1 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 3500 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 1280 3500 0 0 {name=l158 lab=gb1}
C {sky130_fd_pr/nfet_01v8.sym} 1500 3500 2 1 {name=Mp4_1 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 3500 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1480 3500 0 0 {name=l160 lab=g1}
C {lab_wire.sym} 1520 3560 0 0 {name=l161 lab=p4}
C {sky130_fd_pr/nfet_01v8.sym} 1500 3660 2 1 {name=Mp4_2 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 3660 0 1 {name=l162 lab=vss}
C {lab_pin.sym} 1480 3660 0 0 {name=l163 lab=gb2}
C {sky130_fd_pr/nfet_01v8.sym} 1700 3500 2 1 {name=Mp6_1 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 3500 0 1 {name=l164 lab=vss}
C {lab_pin.sym} 1680 3500 0 0 {name=l165 lab=g2}
C {lab_wire.sym} 1720 3560 0 0 {name=l166 lab=p6}
C {sky130_fd_pr/nfet_01v8.sym} 1700 3660 2 1 {name=Mp6_2 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 3660 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 1680 3660 0 0 {name=l168 lab=gb3}
C {sky130_fd_pr/nfet_01v8.sym} 1900 3500 2 1 {name=Mp8_1 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 3500 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 1880 3500 0 0 {name=l170 lab=g3}
C {lab_wire.sym} 1920 3560 0 0 {name=l171 lab=p8}
C {sky130_fd_pr/nfet_01v8.sym} 1900 3660 2 1 {name=Mp8_2 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 3660 0 1 {name=l172 lab=vss}
C {lab_pin.sym} 1880 3660 0 0 {name=l173 lab=gb4}
C {sky130_fd_pr/nfet_01v8.sym} 2100 3500 2 1 {name=Mp10_1 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 3500 0 1 {name=l174 lab=vss}
C {lab_pin.sym} 2080 3500 0 0 {name=l175 lab=g4}
C {lab_wire.sym} 2120 3560 0 0 {name=l176 lab=p10}
C {sky130_fd_pr/nfet_01v8.sym} 2100 3660 2 1 {name=Mp10_2 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 3660 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 2080 3660 0 0 {name=l178 lab=gb5}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 3500 2 1 {name=Mp12_1 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 3500 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 2280 3500 0 0 {name=l180 lab=g5}
C {lab_wire.sym} 2320 3560 0 0 {name=l181 lab=p12}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 3660 2 1 {name=Mp12_2 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 3660 0 1 {name=l182 lab=vss}
C {lab_pin.sym} 2280 3660 0 0 {name=l183 lab=gb6}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 3500 2 1 {name=Mp14_1 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 3500 0 1 {name=l184 lab=vss}
C {lab_pin.sym} 2480 3500 0 0 {name=l185 lab=g6}
C {lab_wire.sym} 2520 3560 0 0 {name=l186 lab=p14}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 3660 2 1 {name=Mp14_2 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 3660 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 2480 3660 0 0 {name=l188 lab=gb7}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 3500 2 1 {name=Mp16_1 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 3500 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 2680 3500 0 0 {name=l190 lab=g7}
C {lab_wire.sym} 2720 3560 0 0 {name=l191 lab=p16}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 3660 2 1 {name=Mp16_2 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 3660 0 1 {name=l192 lab=vss}
C {lab_pin.sym} 2680 3660 0 0 {name=l193 lab=gb8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 3500 0 0 {name=Mp18_1 W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2920 3500 0 1 {name=l194 lab=vdd}
C {lab_pin.sym} 2880 3500 0 0 {name=l195 lab=gb8}
C {lab_wire.sym} 2920 3560 0 0 {name=l196 lab=p18}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 3660 0 0 {name=Mp18_2 W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2920 3660 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 2880 3660 0 0 {name=l198 lab=g9}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 3500 0 0 {name=Mp20_1 W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3120 3500 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 3080 3500 0 0 {name=l200 lab=gb9}
C {lab_wire.sym} 3120 3560 0 0 {name=l201 lab=p20}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 3660 0 0 {name=Mp20_2 W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3120 3660 0 1 {name=l202 lab=vdd}
C {lab_pin.sym} 3080 3660 0 0 {name=l203 lab=g10}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 3500 0 0 {name=Mp22_1 W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3320 3500 0 1 {name=l204 lab=vdd}
C {lab_pin.sym} 3280 3500 0 0 {name=l205 lab=gb10}
C {lab_wire.sym} 3320 3560 0 0 {name=l206 lab=p22}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 3660 0 0 {name=Mp22_2 W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3320 3660 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 3280 3660 0 0 {name=l208 lab=g11}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 3500 0 0 {name=Mp24_1 W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3520 3500 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 3480 3500 0 0 {name=l210 lab=gb11}
C {lab_wire.sym} 3520 3560 0 0 {name=l211 lab=p24}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 3660 0 0 {name=Mp24_2 W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3520 3660 0 1 {name=l212 lab=vdd}
C {lab_pin.sym} 3480 3660 0 0 {name=l213 lab=g12}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3700 3500 0 0 {name=Mp26_1 W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3720 3500 0 1 {name=l214 lab=vdd}
C {lab_pin.sym} 3680 3500 0 0 {name=l215 lab=gb12}
C {lab_wire.sym} 3720 3560 0 0 {name=l216 lab=p26}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3700 3660 0 0 {name=Mp26_2 W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3720 3660 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 3680 3660 0 0 {name=l218 lab=g13}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3900 3500 0 0 {name=Mp28_1 W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3920 3500 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 3880 3500 0 0 {name=l220 lab=gb13}
C {lab_wire.sym} 3920 3560 0 0 {name=l221 lab=p28}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3900 3660 0 0 {name=Mp28_2 W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3920 3660 0 1 {name=l222 lab=vdd}
C {lab_pin.sym} 3880 3660 0 0 {name=l223 lab=g14}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4100 3500 0 0 {name=Mp30_1 W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4120 3500 0 1 {name=l224 lab=vdd}
C {lab_pin.sym} 4080 3500 0 0 {name=l225 lab=gb14}
C {capa.sym} 4220 3830 0 0 {name=Cwp m=1 value=10f}
C {lab_pin.sym} 4220 3860 0 1 {name=l226 lab=vss}
T {wire load estimate} 4260 3860 0 0 0.2 0.2 {}
C {lab_pin.sym} 4720 3380 0 0 {name=l227 lab=tap30}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4700 3500 0 0 {name=Mn30_1 W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4720 3500 0 1 {name=l228 lab=vdd}
C {lab_pin.sym} 4680 3500 0 0 {name=l229 lab=g1}
C {lab_pin.sym} 4920 3380 0 0 {name=l230 lab=tap28}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4900 3500 0 0 {name=Mn28_1 W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4920 3500 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 4880 3500 0 0 {name=l232 lab=gb1}
C {lab_wire.sym} 4920 3560 0 0 {name=l233 lab=n28}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4900 3660 0 0 {name=Mn28_2 W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4920 3660 0 1 {name=l234 lab=vdd}
C {lab_pin.sym} 4880 3660 0 0 {name=l235 lab=g2}
C {lab_pin.sym} 5120 3380 0 0 {name=l236 lab=tap26}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5100 3500 0 0 {name=Mn26_1 W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5120 3500 0 1 {name=l237 lab=vdd}
C {lab_pin.sym} 5080 3500 0 0 {name=l238 lab=gb2}
C {lab_wire.sym} 5120 3560 0 0 {name=l239 lab=n26}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5100 3660 0 0 {name=Mn26_2 W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5120 3660 0 1 {name=l240 lab=vdd}
C {lab_pin.sym} 5080 3660 0 0 {name=l241 lab=g3}
C {lab_pin.sym} 5320 3380 0 0 {name=l242 lab=tap24}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5300 3500 0 0 {name=Mn24_1 W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5320 3500 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 5280 3500 0 0 {name=l244 lab=gb3}
C {lab_wire.sym} 5320 3560 0 0 {name=l245 lab=n24}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5300 3660 0 0 {name=Mn24_2 W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5320 3660 0 1 {name=l246 lab=vdd}
C {lab_pin.sym} 5280 3660 0 0 {name=l247 lab=g4}
C {lab_pin.sym} 5520 3380 0 0 {name=l248 lab=tap22}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5500 3500 0 0 {name=Mn22_1 W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5520 3500 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} 5480 3500 0 0 {name=l250 lab=gb4}
C {lab_wire.sym} 5520 3560 0 0 {name=l251 lab=n22}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5500 3660 0 0 {name=Mn22_2 W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5520 3660 0 1 {name=l252 lab=vdd}
C {lab_pin.sym} 5480 3660 0 0 {name=l253 lab=g5}
C {lab_pin.sym} 5720 3380 0 0 {name=l254 lab=tap20}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5700 3500 0 0 {name=Mn20_1 W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5720 3500 0 1 {name=l255 lab=vdd}
C {lab_pin.sym} 5680 3500 0 0 {name=l256 lab=gb5}
C {lab_wire.sym} 5720 3560 0 0 {name=l257 lab=n20}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5700 3660 0 0 {name=Mn20_2 W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5720 3660 0 1 {name=l258 lab=vdd}
C {lab_pin.sym} 5680 3660 0 0 {name=l259 lab=g6}
C {lab_pin.sym} 5920 3380 0 0 {name=l260 lab=tap18}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5900 3500 0 0 {name=Mn18_1 W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5920 3500 0 1 {name=l261 lab=vdd}
C {lab_pin.sym} 5880 3500 0 0 {name=l262 lab=gb6}
C {lab_wire.sym} 5920 3560 0 0 {name=l263 lab=n18}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5900 3660 0 0 {name=Mn18_2 W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5920 3660 0 1 {name=l264 lab=vdd}
C {lab_pin.sym} 5880 3660 0 0 {name=l265 lab=g7}
C {lab_pin.sym} 6120 3380 0 0 {name=l266 lab=tap16}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6100 3500 2 1 {name=Mn16_1 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6120 3500 0 1 {name=l267 lab=vss}
C {lab_pin.sym} 6080 3500 0 0 {name=l268 lab=g7}
C {lab_wire.sym} 6120 3560 0 0 {name=l269 lab=n16}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6100 3660 2 1 {name=Mn16_2 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6120 3660 0 1 {name=l270 lab=vss}
C {lab_pin.sym} 6080 3660 0 0 {name=l271 lab=gb8}
C {lab_pin.sym} 6320 3380 0 0 {name=l272 lab=tap14}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6300 3500 2 1 {name=Mn14_1 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6320 3500 0 1 {name=l273 lab=vss}
C {lab_pin.sym} 6280 3500 0 0 {name=l274 lab=g8}
C {lab_wire.sym} 6320 3560 0 0 {name=l275 lab=n14}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6300 3660 2 1 {name=Mn14_2 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6320 3660 0 1 {name=l276 lab=vss}
C {lab_pin.sym} 6280 3660 0 0 {name=l277 lab=gb9}
C {lab_pin.sym} 6520 3380 0 0 {name=l278 lab=tap12}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6500 3500 2 1 {name=Mn12_1 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6520 3500 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 6480 3500 0 0 {name=l280 lab=g9}
C {lab_wire.sym} 6520 3560 0 0 {name=l281 lab=n12}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6500 3660 2 1 {name=Mn12_2 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6520 3660 0 1 {name=l282 lab=vss}
C {lab_pin.sym} 6480 3660 0 0 {name=l283 lab=gb10}
C {lab_pin.sym} 6720 3380 0 0 {name=l284 lab=tap10}
C {sky130_fd_pr/nfet_01v8.sym} 6700 3500 2 1 {name=Mn10_1 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6720 3500 0 1 {name=l285 lab=vss}
C {lab_pin.sym} 6680 3500 0 0 {name=l286 lab=g10}
C {lab_wire.sym} 6720 3560 0 0 {name=l287 lab=n10}
C {sky130_fd_pr/nfet_01v8.sym} 6700 3660 2 1 {name=Mn10_2 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6720 3660 0 1 {name=l288 lab=vss}
C {lab_pin.sym} 6680 3660 0 0 {name=l289 lab=gb11}
C {lab_pin.sym} 6920 3380 0 0 {name=l290 lab=tap8}
C {sky130_fd_pr/nfet_01v8.sym} 6900 3500 2 1 {name=Mn8_1 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6920 3500 0 1 {name=l291 lab=vss}
C {lab_pin.sym} 6880 3500 0 0 {name=l292 lab=g11}
C {lab_wire.sym} 6920 3560 0 0 {name=l293 lab=n8}
C {sky130_fd_pr/nfet_01v8.sym} 6900 3660 2 1 {name=Mn8_2 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6920 3660 0 1 {name=l294 lab=vss}
C {lab_pin.sym} 6880 3660 0 0 {name=l295 lab=gb12}
C {lab_pin.sym} 7120 3380 0 0 {name=l296 lab=tap6}
C {sky130_fd_pr/nfet_01v8.sym} 7100 3500 2 1 {name=Mn6_1 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7120 3500 0 1 {name=l297 lab=vss}
C {lab_pin.sym} 7080 3500 0 0 {name=l298 lab=g12}
C {lab_wire.sym} 7120 3560 0 0 {name=l299 lab=n6}
C {sky130_fd_pr/nfet_01v8.sym} 7100 3660 2 1 {name=Mn6_2 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7120 3660 0 1 {name=l300 lab=vss}
C {lab_pin.sym} 7080 3660 0 0 {name=l301 lab=gb13}
C {lab_pin.sym} 7320 3380 0 0 {name=l302 lab=tap4}
C {sky130_fd_pr/nfet_01v8.sym} 7300 3500 2 1 {name=Mn4_1 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7320 3500 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 7280 3500 0 0 {name=l304 lab=g13}
C {lab_wire.sym} 7320 3560 0 0 {name=l305 lab=n4}
C {sky130_fd_pr/nfet_01v8.sym} 7300 3660 2 1 {name=Mn4_2 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7320 3660 0 1 {name=l306 lab=vss}
C {lab_pin.sym} 7280 3660 0 0 {name=l307 lab=gb14}
C {lab_pin.sym} 7520 3380 0 0 {name=l308 lab=tap2}
C {sky130_fd_pr/nfet_01v8.sym} 7500 3500 2 1 {name=Mn2_1 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7520 3500 0 1 {name=l309 lab=vss}
C {lab_pin.sym} 7480 3500 0 0 {name=l310 lab=g14}
C {capa.sym} 7620 3830 0 0 {name=Cwn m=1 value=10f}
C {lab_pin.sym} 7620 3860 0 1 {name=l311 lab=vss}
T {wire load estimate} 7660 3860 0 0 0.2 0.2 {}
C {lab_pin.sym} -200 760 0 0 {name=l312 lab=vdd}
C {lab_pin.sym} -200 1200 0 0 {name=l313 lab=vss}
C {lab_pin.sym} -200 1260 0 0 {name=l314 lab=vdd}
C {lab_pin.sym} -200 1700 0 0 {name=l315 lab=vss}
C {lab_pin.sym} -200 1760 0 0 {name=l316 lab=vdd}
C {lab_pin.sym} -200 2200 0 0 {name=l317 lab=vss}
C {lab_pin.sym} -200 2260 0 0 {name=l318 lab=vdd}
C {lab_pin.sym} -200 2700 0 0 {name=l319 lab=vss}
C {lab_pin.sym} -200 2760 0 0 {name=l320 lab=vdd}
C {lab_pin.sym} -200 3200 0 0 {name=l321 lab=vss}
C {lab_pin.sym} -200 3260 0 0 {name=l322 lab=vdd}
C {lab_pin.sym} -200 3700 0 0 {name=l323 lab=vss}
C {lab_pin.sym} -200 3760 0 0 {name=l324 lab=vdd}
C {lab_pin.sym} -200 4200 0 0 {name=l325 lab=vss}
C {lab_pin.sym} -200 4260 0 0 {name=l326 lab=vdd}
C {lab_pin.sym} -200 4700 0 0 {name=l327 lab=vss}
C {lab_pin.sym} -200 4760 0 0 {name=l328 lab=vdd}
C {lab_pin.sym} -200 5200 0 0 {name=l329 lab=vss}
C {lab_pin.sym} -200 5260 0 0 {name=l330 lab=vdd}
C {lab_pin.sym} -200 5700 0 0 {name=l331 lab=vss}
C {lab_pin.sym} -200 5760 0 0 {name=l332 lab=vdd}
C {lab_pin.sym} -200 6200 0 0 {name=l333 lab=vss}
C {lab_pin.sym} -200 6260 0 0 {name=l334 lab=vdd}
C {lab_pin.sym} -200 6700 0 0 {name=l335 lab=vss}
C {lab_pin.sym} -200 6760 0 0 {name=l336 lab=vdd}
C {lab_pin.sym} -200 7200 0 0 {name=l337 lab=vss}
