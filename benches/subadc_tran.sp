sub-adc thresholds, decision time and input capacitance
.include ../spice/sub_adc.spice
.param selected={vdd} swing={vdd} overdrive=0 centre=0 hold=1

vdd vdd_source 0 {vdd}
rvdd vdd_source vdd 1
vss vss 0 0

* references from pins, 20 pF of mim at the macro
vrefp vrefp_source 0 1.3
rrefp vrefp_source vrefp 10
xcrefp vrefp vss sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1
vrefn vrefn_source 0 0.5
rrefn vrefn_source vrefn 10
xcrefn vrefn vss sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1

* differential input: 1 mV steps across thresholds 1, 7, 8 and 14, one step a clock
vsteps steps 0 pwl(
+ 0n -0.6579 9n -0.6579 9.1n -0.6569 14n -0.6569 14.1n -0.6559 19n -0.6559 19.1n -0.6549
+ 24n -0.6549 24.1n -0.6539 29n -0.6539 29.1n -0.6529 34n -0.6529 34.1n -0.6519 39n -0.6519
+ 39.1n -0.6509 44n -0.6509 44.1n -0.6499 49n -0.6499 49.1n -0.6489 54n -0.6489 54.1n -0.6479
+ 59n -0.6479 59.1n -0.6469 64n -0.6469 64.1n -0.6459 69n -0.6459 69.1n -0.6449 74n -0.6449
+ 74.1n -0.6439 79n -0.6439 79.1n -0.6429 84n -0.6429 84.1n -0.6419 89n -0.6419 89.1n -0.6409
+ 94n -0.6409 94.1n -0.6399 99n -0.6399 99.1n -0.6389 104n -0.6389 104.1n -0.6379 109n -0.6379
+ 109.1n -0.6369 114n -0.6369 114.1n -0.6359 119n -0.6359 119.1n -0.6349 124n -0.6349
+ 124.1n -0.6339 129n -0.6339 129.1n -0.0617 134n -0.0617 134.1n -0.0607 139n -0.0607
+ 139.1n -0.0597 144n -0.0597 144.1n -0.0587 149n -0.0587 149.1n -0.0577 154n -0.0577
+ 154.1n -0.0567 159n -0.0567 159.1n -0.0557 164n -0.0557 164.1n -0.0547 169n -0.0547
+ 169.1n -0.0537 174n -0.0537 174.1n -0.0527 179n -0.0527 179.1n -0.0517 184n -0.0517
+ 184.1n -0.0507 189n -0.0507 189.1n -0.0497 194n -0.0497 194.1n -0.0487 199n -0.0487
+ 199.1n -0.0477 204n -0.0477 204.1n -0.0467 209n -0.0467 209.1n -0.0457 214n -0.0457
+ 214.1n -0.0447 219n -0.0447 219.1n -0.0437 224n -0.0437 224.1n -0.0427 229n -0.0427
+ 229.1n -0.0417 234n -0.0417 234.1n -0.0407 239n -0.0407 239.1n -0.0397 244n -0.0397
+ 244.1n -0.0387 249n -0.0387 249.1n -0.0377 254n -0.0377 254.1n 0.0377 259n 0.0377
+ 259.1n 0.0387 264n 0.0387 264.1n 0.0397 269n 0.0397 269.1n 0.0407 274n 0.0407 274.1n 0.0417
+ 279n 0.0417 279.1n 0.0427 284n 0.0427 284.1n 0.0437 289n 0.0437 289.1n 0.0447 294n 0.0447
+ 294.1n 0.0457 299n 0.0457 299.1n 0.0467 304n 0.0467 304.1n 0.0477 309n 0.0477 309.1n 0.0487
+ 314n 0.0487 314.1n 0.0497 319n 0.0497 319.1n 0.0507 324n 0.0507 324.1n 0.0517 329n 0.0517
+ 329.1n 0.0527 334n 0.0527 334.1n 0.0537 339n 0.0537 339.1n 0.0547 344n 0.0547 344.1n 0.0557
+ 349n 0.0557 349.1n 0.0567 354n 0.0567 354.1n 0.0577 359n 0.0577 359.1n 0.0587 364n 0.0587
+ 364.1n 0.0597 369n 0.0597 369.1n 0.0607 374n 0.0607 374.1n 0.0617 379n 0.0617 379.1n 0.6339
+ 384n 0.6339 384.1n 0.6349 389n 0.6349 389.1n 0.6359 394n 0.6359 394.1n 0.6369 399n 0.6369
+ 399.1n 0.6379 404n 0.6379 404.1n 0.6389 409n 0.6389 409.1n 0.6399 414n 0.6399 414.1n 0.6409
+ 419n 0.6409 419.1n 0.6419 424n 0.6419 424.1n 0.6429 429n 0.6429 429.1n 0.6439 434n 0.6439
+ 434.1n 0.6449 439n 0.6449 439.1n 0.6459 444n 0.6459 444.1n 0.6469 449n 0.6469 449.1n 0.6479
+ 454n 0.6479 454.1n 0.6489 459n 0.6489 459.1n 0.6499 464n 0.6499 464.1n 0.6509 469n 0.6509
+ 469.1n 0.6519 474n 0.6519 474.1n 0.6529 479n 0.6529 479.1n 0.6539 484n 0.6539 484.1n 0.6549
+ 489n 0.6549 489.1n 0.6559 494n 0.6559 494.1n 0.6569 499n 0.6569 499.1n 0.6579 )
valternate alternate 0 pulse({-overdrive} {overdrive} 4n 100p 100p 4.9n 10n)
ep drive_p 0 vol='0.9 + hold*v(steps)/2 + (centre + v(alternate))/2'
en drive_n 0 vol='0.9 - hold*v(steps)/2 - (centre + v(alternate))/2'
rsp drive_p sp 100
rsn drive_n sn 100
vrp drive_p residue_p dc 0 ac 1
rrp residue_p rp 100
rrn drive_n rn 100

* controls through a driver impedance
vclk clk_source 0 pulse(0 {swing} 1n 100p 100p 2.4n 5n)
rclk clk_source clk 100
vsel sel_source 0 {selected}
rsel sel_source sel 100
vselb selb_source 0 {vdd-selected}
rselb selb_source selb 100

xdut vdd vss vrefp vrefn sp sn rp rn sel selb vdd vss clk
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ t1b t2b t3b t4b t5b t6b t7b t8b t9b t10b t11b t12b t13b t14b
+ tap2 tap4 tap6 tap8 tap10 tap12 tap14 tap16 tap18 tap20 tap22 tap24 tap26 tap28 tap30 sub_adc

* sha_dac gate load estimate
cload1 t1 vss 5f
cloadb1 t1b vss 5f
cload2 t2 vss 5f
cloadb2 t2b vss 5f
cload3 t3 vss 5f
cloadb3 t3b vss 5f
cload4 t4 vss 5f
cloadb4 t4b vss 5f
cload5 t5 vss 5f
cloadb5 t5b vss 5f
cload6 t6 vss 5f
cloadb6 t6b vss 5f
cload7 t7 vss 5f
cloadb7 t7b vss 5f
cload8 t8 vss 5f
cloadb8 t8b vss 5f
cload9 t9 vss 5f
cloadb9 t9b vss 5f
cload10 t10 vss 5f
cloadb10 t10b vss 5f
cload11 t11 vss 5f
cloadb11 t11b vss 5f
cload12 t12 vss 5f
cloadb12 t12b vss 5f
cload13 t13 vss 5f
cloadb13 t13b vss 5f
cload14 t14 vss 5f
cloadb14 t14b vss 5f

* the converter benches integrate with gear at a 0.1 ns step
.options method=gear

.control
save v(sp) v(sn) v(t1) v(t7) v(t8) v(t14) v(vrefp) v(vrefn) i(vrefp) i(vdd) v(clk)

* thresholds: midway between the last step decided low and the next
tran 0.1n 515n 0 0.1n
linearize v(sp) v(sn) v(t1) v(t7) v(t8) v(t14) v(vrefp) v(vrefn) i(vrefp) i(vdd)
let input = v(sp) - v(sn)
let range = mean(v(vrefp)) - mean(v(vrefn))
let string_ua = -1e6 * mean(i(vrefp))
let supply_ua = -1e6 * mean(i(vdd))
let levels = vector(4)
let targets = vector(4)
let window = 0
foreach k 1 7 8 14
  if $k = 1
    let decided = v(t1)
  end
  if $k = 7
    let decided = v(t7)
  end
  if $k = 8
    let decided = v(t8)
  end
  if $k = 14
    let decided = v(t14)
  end
  let j = window * 25
  while j < (window + 1) * 25
    let sample = 10 * (5 * j + 9.5)
    if decided[sample] < 0.9
      let edge = 10 * (5 * j + 11)
      let previous = edge - 50
      let levels[window] = 500 * (input[edge] + input[previous])
    end
    let j = j + 1
  end
  let targets[window] = 1000 * (2 * $k - 15) * range / 16
  let window = window + 1
end
let th1_mv = levels[0]
let th7_mv = levels[1]
let th8_mv = levels[2]
let th14_mv = levels[3]
let th_err_max_mv = vecmax(abs(levels - targets))
echo "th1_mv = $&th1_mv"
echo "th7_mv = $&th7_mv"
echo "th8_mv = $&th8_mv"
echo "th14_mv = $&th14_mv"
echo "th_err_max_mv = $&th_err_max_mv"
echo "string_ua = $&string_ua"
echo "supply_ua = $&supply_ua"
let shift8 = th8_mv / 1000

* decision time at 1 mV either side of threshold 8
alterparam hold=0
alterparam overdrive=1m
alterparam centre=$&shift8
reset
tran 0.01n 40n 0 0.1n
linearize v(t8) v(clk)
* from the clk edge at 26 ns, half swing 50 ps later
let after = 2601
let tdec_ns = 99
while after < 3500
  let before = after - 1
  if tdec_ns = 99
    if v(t8)[after] > 0.9
      if v(t8)[before] < 0.9
        let tdec_ns = (after - 2605 - (v(t8)[after] - 0.9) / (v(t8)[after] - v(t8)[before])) / 100
      end
    end
  end
  let after = after + 1
end
echo "tdec_ns = $&tdec_ns"

* input capacitance at rp in reset, through the mux
alterparam selected=0
alterparam swing=0
reset
ac lin 1 1meg 1meg
let cin_ff = 1e15 * abs(imag(i(vrp))) / (2 * pi * 1e6)
echo "cin_ff = $&cin_ff"
.endc
.end
