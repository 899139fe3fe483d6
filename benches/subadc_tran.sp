sub-adc thresholds at the converter's cadence, through bank A and the phase driver
.include ../spice/sub_adc.spice
.param off1=0 off2=0 off3=0 off4=0 off5=0 off6=0 off7=0 off8=0 off9=0 off10=0 off11=0 off12=0 off13=0 off14=0 off15=0 off16=0 off17=0 off18=0 off19=0 off20=0

* supplies and references from pins, 20 pF of mim each at the macro
vsup vdds 0 {vdd}
rsup vdds vdd 0.2
vss vss 0 0
vrp vrps 0 1.3
rrp vrps vrefp 5
xdcp vrefp vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=11 m=11
vrn vrns 0 0.5
rrn vrns vrefn 5
xdcn vrefn vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=11 m=11
vcms vcms 0 0.9
rcm vcms vcm 5
xdcm vcm vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=11 m=11

* input: one level a frame, changed at R(17) as the converter's benches do; the last six
* frames ramp through the sampling instant at the slope of a full-scale 4.9 MHz sine
vlevel level 0 pwl(0 0 112.50n 0 112.70n {-0.650000+off1} 212.50n {-0.650000+off1} 212.70n {-0.550000+off2} 
+ 312.50n {-0.550000+off2} 312.70n {-0.450000+off3} 412.50n {-0.450000+off3} 412.70n {-0.350000+off4} 
+ 512.50n {-0.350000+off4} 512.70n {-0.250000+off5} 612.50n {-0.250000+off5} 612.70n {-0.150000+off6} 
+ 712.50n {-0.150000+off6} 712.70n {-0.050000+off7} 812.50n {-0.050000+off7} 812.70n {0.050000+off8} 
+ 912.50n {0.050000+off8} 912.70n {0.150000+off9} 1012.50n {0.150000+off9} 1012.70n {0.250000+off10} 
+ 1112.50n {0.250000+off10} 1112.70n {0.350000+off11} 1212.50n {0.350000+off11} 1212.70n {0.450000+off12} 
+ 1312.50n {0.450000+off12} 1312.70n {0.550000+off13} 1412.50n {0.550000+off13} 1412.70n {0.650000+off14} 
+ 1512.50n {0.650000+off14} 1512.70n {-0.650000+off15-(0.098520)} 1563.85n {-0.650000+off15-(0.098520)} 
+ 1571.85n {-0.650000+off15+(0.098520)} 1612.50n {-0.650000+off15+(0.098520)} 
+ 1612.70n {-0.650000+off16-(-0.098520)} 1663.85n {-0.650000+off16-(-0.098520)} 
+ 1671.85n {-0.650000+off16+(-0.098520)} 1712.50n {-0.650000+off16+(-0.098520)} 
+ 1712.70n {0.050000+off17-(0.098520)} 1763.85n {0.050000+off17-(0.098520)} 
+ 1771.85n {0.050000+off17+(0.098520)} 1812.50n {0.050000+off17+(0.098520)} 
+ 1812.70n {0.050000+off18-(-0.098520)} 1863.85n {0.050000+off18-(-0.098520)} 
+ 1871.85n {0.050000+off18+(-0.098520)} 1912.50n {0.050000+off18+(-0.098520)} 
+ 1912.70n {0.650000+off19-(0.098520)} 1963.85n {0.650000+off19-(0.098520)} 
+ 1971.85n {0.650000+off19+(0.098520)} 2012.50n {0.650000+off19+(0.098520)} 
+ 2012.70n {0.650000+off20-(-0.098520)} 2063.85n {0.650000+off20-(-0.098520)} 
+ 2071.85n {0.650000+off20+(-0.098520)})
einp inps 0 vol='0.9 + v(level) / 2'
rinp inps vinp 25
einn inns 0 vol='0.9 - v(level) / 2'
rinn inns vinn 25

* the logic's phases with 50 ps edges 0.2 ns after the clock edges that they name, repeated every
* frame from R(15) of frame -1; clk only clocks the OTA's CMFB, which is not here, so it is held low
* because each of its edges costs about 25 time points
vclk clks 0 0
rclk clks clk 50
vl_cmp l_cmps 0 pwl(0 0 0.20n 0 0.25n {vdd} 2.70n {vdd} 2.75n 0 25.20n 0 25.25n {vdd} 27.70n {vdd} 27.75n 0 65.20n 0 65.25n {vdd} 67.70n {vdd} 67.75n 0 100n 0) r=0 td=2.5n
rl_cmp l_cmps l_cmp 50
vl_a_smp l_a_smps 0 pwl(0 0 27.70n 0 27.75n {vdd} 67.70n {vdd} 67.75n 0 100n 0) r=0 td=2.5n
rl_a_smp l_a_smps l_a_smp 50
vl_a_rst l_a_rsts 0 pwl(0 0 5.20n 0 5.25n {vdd} 25.20n {vdd} 25.25n 0 100n 0) r=0 td=2.5n
rl_a_rst l_a_rsts l_a_rst 50
* no OTA here: the top plates open at R(8), where the OTA's auto-zero opens in the converter
vl_a_top l_a_tops 0 pwl(0 0 27.70n 0 27.75n {vdd} 65.20n {vdd} 65.25n 0 100n 0) r=0 td=2.5n
rl_a_top l_a_tops l_a_top 50

xdrv vdd vss clk l_a_smp l_a_top vss vss l_a_rst vss vss vss vss vss vss vss vss vss vss vss vss vss l_cmp
+ a_smp a_smpb sel selb a_top a_topb az azb a_hold a_holdb a_rst a_rstb b_smp b_smpb b_tie b_tieb b_hold b_holdb
+ b_rst b_rstb cs csb c1 c1b c2 c2b ev evb eaz eazb upd updb ovr ovrb ovp ovpb ovn ovnb cmpd trk trkb ck1 ck1b ck2 ck2b
+ phase_drv

* bank A samples vin through the bootstrapped switches; its top plates sit on vcm in place of the
* OTA's auto-zeroed inputs, and the residue side of the sub-ADC shows a zero residue
xswp vdd vss a_smp vinp sap bootstrap_sw
xswn vdd vss a_smp vinn san bootstrap_sw
xbanka vdd vss vcm vcm sap san vcm vcm vcm vcm vcm vcm vcm vss vdd a_top a_topb a_rst a_rstb a_hold a_holdb
+ a_rst a_rstb sha_bank

xdut vdd vss vrefp vrefn sap san vcm vcm sel selb trk trkb cmpd
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ t1b t2b t3b t4b t5b t6b t7b t8b t9b t10b t11b t12b t13b t14b
+ tap2 tap4 tap6 tap8 tap10 tap12 tap14 tap16 tap18 tap20 tap22 tap24 tap26 tap28 tap30 sub_adc

* sha_dac's tap tree gates
cgate1 t1 vss 5f
cgateb1 t1b vss 5f
cgate2 t2 vss 5f
cgateb2 t2b vss 5f
cgate3 t3 vss 5f
cgateb3 t3b vss 5f
cgate4 t4 vss 5f
cgateb4 t4b vss 5f
cgate5 t5 vss 5f
cgateb5 t5b vss 5f
cgate6 t6 vss 5f
cgateb6 t6b vss 5f
cgate7 t7 vss 5f
cgateb7 t7b vss 5f
cgate8 t8 vss 5f
cgateb8 t8b vss 5f
cgate9 t9 vss 5f
cgateb9 t9b vss 5f
cgate10 t10 vss 5f
cgateb10 t10b vss 5f
cgate11 t11 vss 5f
cgateb11 t11b vss 5f
cgate12 t12 vss 5f
cgateb12 t12b vss 5f
cgate13 t13 vss 5f
cgateb13 t13b vss 5f
cgate14 t14 vss 5f
cgateb14 t14b vss 5f

.options method=gear klu

.control
set num_threads=1
save v(vdd) v(vrefp) v(vrefn) v(sap) v(san) v(a_top) v(cmpd) v(t1) v(t1b) v(t2) v(t2b) v(t3) v(t3b) v(t4) v(t4b) v(t5) v(t5b) v(t6) v(t6b) v(t7) v(t7b) v(t8) v(t8b) v(t9) v(t9b) v(t10) v(t10b) v(t11) v(t11b) v(t12) v(t12b) v(t13) v(t13b) v(t14) v(t14b)
+ v(xdut.heldp1) v(xdut.heldn1) v(xdut.heldrefp1) v(xdut.heldrefn1) v(xdut.heldp2) v(xdut.heldn2) v(xdut.heldrefp2) v(xdut.heldrefn2) v(xdut.heldp3) v(xdut.heldn3) v(xdut.heldrefp3) v(xdut.heldrefn3) v(xdut.heldp4) v(xdut.heldn4) v(xdut.heldrefp4) v(xdut.heldrefn4) v(xdut.heldp5) v(xdut.heldn5) v(xdut.heldrefp5) v(xdut.heldrefn5) v(xdut.heldp6) v(xdut.heldn6) v(xdut.heldrefp6) v(xdut.heldrefn6) v(xdut.heldp7) v(xdut.heldn7) v(xdut.heldrefp7) v(xdut.heldrefn7) v(xdut.heldp8) v(xdut.heldn8) v(xdut.heldrefp8) v(xdut.heldrefn8) v(xdut.heldp9) v(xdut.heldn9) v(xdut.heldrefp9) v(xdut.heldrefn9) v(xdut.heldp10) v(xdut.heldn10) v(xdut.heldrefp10) v(xdut.heldrefn10) v(xdut.heldp11) v(xdut.heldn11) v(xdut.heldrefp11) v(xdut.heldrefn11) v(xdut.heldp12) v(xdut.heldn12) v(xdut.heldrefp12) v(xdut.heldrefn12) v(xdut.heldp13) v(xdut.heldn13) v(xdut.heldrefp13) v(xdut.heldrefn13) v(xdut.heldp14) v(xdut.heldn14) v(xdut.heldrefp14) v(xdut.heldrefn14)

* results kept across runs
setplot const
let comparator = vector(21)
let error = vector(21)
let offset = vector(21)
let low = vector(21)
let high = vector(21)
let tally = 0 * vector(2)
let comparator[1] = 1
let comparator[2] = 2
let comparator[3] = 3
let comparator[4] = 4
let comparator[5] = 5
let comparator[6] = 6
let comparator[7] = 7
let comparator[8] = 8
let comparator[9] = 9
let comparator[10] = 10
let comparator[11] = 11
let comparator[12] = 12
let comparator[13] = 13
let comparator[14] = 14
let comparator[15] = 1
let comparator[16] = 1
let comparator[17] = 8
let comparator[18] = 8
let comparator[19] = 14
let comparator[20] = 14

* at the ideal thresholds, each error is bank A's sampled input less the threshold and less
* what the comparator's four held inputs show as its tails start to conduct
tran 0.1n 2070.5n 0 1n
meas tran supply find v(vdd) at=1n
let half = supply / 2
let start = supply / 5
foreach f 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  let k = comparator[$f]
  let opened = 67.5e-9 + 100e-9 * $f
  meas tran instant when v(a_top)=$&half fall=1 from=$&opened
  meas tran sampled_p find v(sap) at=$&instant
  meas tran sampled_n find v(san) at=$&instant
  meas tran top find v(vrefp) at=$&instant
  meas tran bottom find v(vrefn) at=$&instant
  meas tran edge when v(cmpd)=$&start rise=1 from=$&opened
  meas tran inp find v(xdut.heldp$&k) at=$&edge
  meas tran inn find v(xdut.heldn$&k) at=$&edge
  meas tran refp find v(xdut.heldrefp$&k) at=$&edge
  meas tran refn find v(xdut.heldrefn$&k) at=$&edge
  let threshold = (2 * k - 15) * (top - bottom) / 16
  let error[$f] = sampled_p - sampled_n - threshold - (inp - inn - refp + refn)
  let offset[$f] = error[$f] + threshold - (2 * k - 15) * 0.05
end

* aperture: a ramp's error against the same comparator's static one
let aperture = vector(6)
let aperture[0] = error[15] - error[1]
let aperture[1] = error[16] - error[1]
let aperture[2] = error[17] - error[8]
let aperture[3] = error[18] - error[8]
let aperture[4] = error[19] - error[14]
let aperture[5] = error[20] - error[14]
let value = 1000 * aperture[0]
echo "aperture1_rise_mv = $&value"
let value = 1000 * aperture[1]
echo "aperture1_fall_mv = $&value"
let value = 1000 * aperture[2]
echo "aperture8_rise_mv = $&value"
let value = 1000 * aperture[3]
echo "aperture8_fall_mv = $&value"
let value = 1000 * aperture[4]
echo "aperture14_rise_mv = $&value"
let value = 1000 * aperture[5]
echo "aperture14_fall_mv = $&value"
let aperture_mv = 1000 * vecmax(abs(aperture))
echo "aperture_mv = $&aperture_mv"

* the thresholds themselves: a bisection of each comparator's decisions within 6 mV of the
* estimate above, to 0.75 mV
foreach f 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let low[$f] = offset[$f] - 0.006
  let high[$f] = offset[$f] + 0.006
end
foreach step 1 2 3 4
  foreach f 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let level = (low[$f] + high[$f]) / 2
    alterparam off$f = $&level
  end
  reset
  tran 0.1n 1470.5n 0 1n
  meas tran supply find v(vdd) at=1n
  let half = supply / 2
  foreach f 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let read = 70e-9 + 100e-9 * $f
    meas tran decided find v(t$f) at=$&read
    let level = (low[$f] + high[$f]) / 2
    if decided gt half
      let high[$f] = level
    else
      let low[$f] = level
    end
  end
end

* a comparator that never changed its decision is reported at the edge of the search
foreach f 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let found = (low[$f] + high[$f]) / 2 - offset[$f] + error[$f]
  let error[$f] = found
  let value = 1000 * found
  echo "th_err{$f}_mv = $&value"
  let offset[$f] = (low[$f] + high[$f]) / 2
end
let th_err_worst_mv = 1000 * vecmax(abs(error[1,14]))
echo "th_err_worst_mv = $&th_err_worst_mv"

* decision time 1 mV past each threshold, on the side that flips the output: the residue side
* showed zero at tick 0, so comparators 1 to 7 must fall and 8 to 14 must rise
foreach f 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let level = offset[$f] + 0.001 * (2 * (comparator[$f] gt 7) - 1)
  alterparam off$f = $&level
end
reset
tran 0.1n 1470.5n 0 1n
meas tran supply find v(vdd) at=1n
let half = supply / 2
let near = 0.9 * supply
let far = 0.1 * supply
foreach f 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let opened = 67.5e-9 + 100e-9 * $f
  let read = 70e-9 + 100e-9 * $f
  meas tran decided find v(t$f) at=$&read
  if (decided gt half) ne ($f gt 7)
    let tally[0] = tally[0] + 1
  else
    meas tran edge when v(cmpd)=$&half rise=1 from=$&opened
    if $f gt 7
      meas tran settled when v(t$f)=$&near rise=1 from=$&edge
      meas tran other when v(t{$f}b)=$&far fall=1 from=$&edge
    else
      meas tran settled when v(t$f)=$&far fall=1 from=$&edge
      meas tran other when v(t{$f}b)=$&near rise=1 from=$&edge
    end
    let tally[1] = max(tally[1], 1e9 * (max(settled, other) - edge))
  end
end
let decision_misses = tally[0]
let tdec_ns = tally[1]
echo "decision_misses = $&decision_misses"
echo "tdec_ns = $&tdec_ns"
.endc
.end
