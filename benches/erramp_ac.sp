erramp_ac: error amplifier gain through its input capacitor, at the common mode that auto-zero leaves
.param vc=1.1

vsup vdds 0 {vdd}
rsup vdds vdd 0.2
vrp vrps 0 1.3
rrp vrps vrefp 5
vrn vrns 0 0.5
rrn vrns vrefn 5
vlo lo 0 0
vhi hi 0 {vdd}

xbias vdd 0 vrefp vrefn ib_ota ib_res ib_err vcmo bias

* switches open; the dc state that auto-zero leaves is set through inductors: the non-inverting
* gate at vctrl, the inverting gate at the output. Keep them at 1 TH. With 1 MH the inverting
* gate's 1.3 pF resonated at 140 Hz, and at 1 kHz the path fed 2% of the output back onto that
* gate in positive phase, which held any reading near 34 dB and peaked where the gain crossed it.
vvc vctrl 0 {vc}
lgp vctrl xerr.gp 1e12
lgn xerr.out xerr.gz 1e12
vsum vsum 0 dc 0.9 ac 0.5
vsumn vsumn 0 dc 0.9 ac 0.5 180
xerr vdd 0 vsum vsumn vctrl ib_err lo hi lo hi erramp

.option klu
.control
* one thread a run: ngspice's OpenMP default is two threads, the second spinning while idle
set num_threads=1
let worst = 1000
foreach v 0.9 1.0 1.1 1.2 1.3
  alterparam vc = $v
  reset
  ac dec 20 1e3 1e9
  let gain = db(v(xerr.out)/(v(vsum)-v(vsumn)))
  meas ac g0 find gain at=1e3
  echo "gain at vctrl $v: $&g0 dB"
  if g0 < worst
    let worst = g0
  end
end
echo "gain_min_db = $&worst"
.endc
.end
