resamp ac response and common-mode loop
.param vc=1.28 code=8
.param t3={vdd*floor(code/8)} t2={vdd*(floor(code/4)-2*floor(code/8))}
.param t1={vdd*(floor(code/2)-2*floor(code/4))} t0={vdd*(code-2*floor(code/2))}

vdd vdd 0 {vdd}
vres vddr 0 {vdd}
vrp vrefp 0 1.3
vrn vrefn 0 0.5
xbias vdd 0 vrefp vrefn ib_ota ib_res ib_err vcmo bias
xota ib_ota ib_ota 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
xerr ib_err ib_err 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1

vcm vcm 0 dc 0.9 ac 0
vct vctrl 0 {vc}
vt3 trim3 0 {t3}
vt2 trim2 0 {t2}
vt1 trim1 0 {t1}
vt0 trim0 0 {t0}
vip sip 0 dc 0.8 ac 0.5
vin sin 0 dc 0.8 ac -0.5
rip sip vip 100
rin sin vin 100

* bank b cs through its switch, sub-adc and wire
xdut vddr 0 vip vin vop von vctrl trim3 trim2 trim1 trim0 ib_res vcm resamp
cop vop 0 1.2p
con von 0 1.2p

.control
save v(vop) v(von) v(xdut.ocm) v(vcm) i(vres)
let bwmin = 1e12
foreach v 0.98 1.28 1.58
  alterparam vc = $v
  reset
  ac dec 40 1e4 1e10
  let vdo = db(v(vop)-v(von))
  meas ac g0 find vdo at=1e4
  let g3 = g0-3
  meas ac bw when vdo=g3
  let gl = 10^(g0/20)
  let bwm = bw/1e6
  if bwm < bwmin
    let bwmin = bwm
  end
  echo "gain_$v = $&gl"
  echo "bw_mhz_$v = $&bwm"
end
echo "bw_mhz = $&bwmin"

alterparam vc = 1.28
reset
alter vip acmag = 0
alter vin acmag = 0
alter vcm acmag = 1
op
let ires = -i(vres)*1000
echo "ires_ma = $&ires"
ac dec 40 1e4 1e10
let tcm = v(xdut.ocm)/v(vcm)
let lcm = tcm/(1-tcm)
let lcmdb = db(lcm)
let lcmph = 180/pi*cph(lcm)
meas ac cm_fu when lcmdb=0
meas ac cm_ph find lcmph when lcmdb=0
let pm = 180 + cm_ph
echo "cmfb_pm_deg = $&pm"
.endc
.end
