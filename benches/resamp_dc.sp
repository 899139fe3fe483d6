resamp_dc: residue amplifier headroom and deviation from its secant at +-VR output
.param vc=1.1 code=8
.param t3={vdd*floor(code/8)} t2={vdd*(floor(code/4)-2*floor(code/8))}
.param t1={vdd*(floor(code/2)-2*floor(code/4))} t0={vdd*(code-2*floor(code/2))}

vsup vdds 0 {vdd}
rsup vdds vdd 0.2
vrp vrefp 0 1.3
vrn vrefn 0 0.5
vcm vcm 0 0.9
vct vctrl 0 {vc}
vt3 trim3 0 {t3}
vt2 trim2 0 {t2}
vt1 trim1 0 {t1}
vt0 trim0 0 {t0}

xbias vdd 0 vrefp vrefn ib_ota ib_res ib_err vcmo bias

* differential input about the ota's output common mode, 0.8 V
vdiff vd 0 0
ep sip 0 vol='0.8 + v(vd)/2'
en sin 0 vol='0.8 - v(vd)/2'
rip sip vip 100
rin sin vin 100
xres vdd 0 vip vin rop ron vctrl trim3 trim2 trim1 trim0 ib_res vcm resamp

.option klu
.control
* one thread a run: ngspice's OpenMP default is two threads, the second spinning while idle
set num_threads=1
let worst_tail = 10000
let worst_cmfb = 10000
let worst_dev = 0
foreach v 0.98 1.10 1.22
  alter vct dc = $v
  dc vdiff -0.2 0.2 0.0005
  let vo = v(rop) - v(ron)
  meas dc in_low when vo=-0.8
  meas dc in_high when vo=0.8
  * deviation from the secant through the +-VR points, in % of VR
  let inside = (v(vd) ge in_low) & (v(vd) le in_high)
  let secant = -0.8 + 1.6*(v(vd) - in_low)/(in_high - in_low)
  let dev = vecmax(abs(vo - secant)*inside)/0.8*100
  echo "secant at $v: inputs $&in_low and $&in_high, deviation $&dev %"
  if dev > worst_dev
    let worst_dev = dev
  end
  set ends = ( $&in_low $&in_high )

  * margins above saturation at each end
  foreach end $ends
    alter vdiff dc = $end
    op
    let m3 = 1000*(@m.xres.xm3.msky130_fd_pr__nfet_01v8[vds] - @m.xres.xm3.msky130_fd_pr__nfet_01v8[vdsat])
    let m4 = 1000*(@m.xres.xm4.msky130_fd_pr__nfet_01v8[vds] - @m.xres.xm4.msky130_fd_pr__nfet_01v8[vdsat])
    let m20 = 1000*(@m.xres.xm20.msky130_fd_pr__nfet_01v8[vds] - @m.xres.xm20.msky130_fd_pr__nfet_01v8[vdsat])
    echo "margins at $v, input $end: tails $&m3 and $&m4 mV, cmfb tail $&m20 mV"
    if m3 < worst_tail
      let worst_tail = m3
    end
    if m4 < worst_tail
      let worst_tail = m4
    end
    if m20 < worst_cmfb
      let worst_cmfb = m20
    end
  end
end
echo "tail_margin_mv = $&worst_tail"
echo "cmfb_tail_margin_mv = $&worst_cmfb"
echo "secant_dev_pct = $&worst_dev"
.endc
.end
