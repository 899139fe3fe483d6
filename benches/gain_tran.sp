gain core calibration pair
.include spice/gain_core.spice
.param code=8 vstart=1.2
.param t3={vdd*floor(code/8)} t2={vdd*(floor(code/4)-2*floor(code/8))}
.param t1={vdd*(floor(code/2)-2*floor(code/4))} t0={vdd*(code-2*floor(code/2))}

* supplies and references
vdd vdd 0 {vdd}
vcore vddc 0 {vdd}
vrp vrefp 0 1.3
vrn vrefn 0 0.5
vcm vcm 0 0.9
xbias vdd 0 vrefp vrefn ib_ota ib_res ib_err vcmo bias
xota ib_ota ib_ota 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1

* static trim code
vt3 trim3 0 {t3}
vt2 trim2 0 {t2}
vt1 trim1 0 {t1}
vt0 trim0 0 {t0}

* s/h output: +-VR/8 held from R(9) to F(15), two frames
vsp sp 0 pwl 0 0.8 45n 0.8 45.1n 0.85 77.5n 0.85 77.6n 0.8 145n 0.8 145.1n 0.75 177.5n 0.75 177.6n 0.8 200n 0.8 r=0
vsn sn 0 pwl 0 0.8 45n 0.8 45.1n 0.75 77.5n 0.75 77.6n 0.8 145n 0.8 145.1n 0.85 177.5n 0.85 177.6n 0.8 200n 0.8 r=0
rsp sp vip 100
rsn sn vin 100

* dac levels, taps 16 +- 2
vdp dp 0 pwl 0 0.95 100n 0.95 100.1n 0.85 199.9n 0.85 200n 0.95 r=0
vdn dn 0 pwl 0 0.85 100n 0.85 100.1n 0.95 199.9n 0.95 200n 0.85 r=0
rdp dp dacp 100
rdn dn dacn 100

* calibration frame controls
vcs cs0 0 pwl 0 0 2.5n 0 2.6n {vdd} 42.5n {vdd} 42.6n 0 100n 0 r=0
vcsb csb0 0 pwl 0 {vdd} 2.5n {vdd} 2.6n 0 42.5n 0 42.6n {vdd} 100n {vdd} r=0
vc1 c10 0 pwl 0 0 42.5n 0 42.6n {vdd} 77.5n {vdd} 77.6n 0 200n 0 r=0
vc1b c1b0 0 pwl 0 {vdd} 42.5n {vdd} 42.6n 0 77.5n 0 77.6n {vdd} 200n {vdd} r=0
vc2 c20 0 pwl 0 0 142.5n 0 142.6n {vdd} 177.5n {vdd} 177.6n 0 200n 0 r=0
vc2b c2b0 0 pwl 0 {vdd} 142.5n {vdd} 142.6n 0 177.5n 0 177.6n {vdd} 200n {vdd} r=0
vev ev0 0 pwl 0 0 182.5n 0 182.6n {vdd} 199.9n {vdd} 200n 0 r=0
vevb evb0 0 pwl 0 {vdd} 182.5n {vdd} 182.6n 0 199.9n 0 200n {vdd} r=0
veaz eaz0 0 pwl 0 0 2.5n 0 2.6n {vdd} 180n {vdd} 180.1n 0 200n 0 r=0
veazb eazb0 0 pwl 0 {vdd} 2.5n {vdd} 2.6n 0 180n 0 180.1n {vdd} 200n {vdd} r=0
vupd upd0 0 pwl 0 0 185n 0 185.1n {vdd} 197.5n {vdd} 197.6n 0 200n 0 r=0
vupdb updb0 0 pwl 0 {vdd} 185n {vdd} 185.1n 0 197.5n 0 197.6n {vdd} 200n {vdd} r=0
vtie tie0 0 pwl 0 0 5n 0 5.1n {vdd} 75n {vdd} 75.1n 0 100n 0 r=0
vtieb tieb0 0 pwl 0 {vdd} 5n {vdd} 5.1n 0 75n 0 75.1n {vdd} 100n {vdd} r=0
rcs cs0 cs 100
rcsb csb0 csb 100
rc1 c10 c1 100
rc1b c1b0 c1b 100
rc2 c20 c2 100
rc2b c2b0 c2b 100
rev ev0 ev 100
revb evb0 evb 100
reaz eaz0 eaz 100
reazb eazb0 eazb 100
rupd upd0 upd 100
rupdb updb0 updb 100
rtie tie0 tie 100
rtieb tieb0 tieb 100

* core, bank a and sub-adc loads
xgc vddc 0 vip vin rop ron vctrl trim3 trim2 trim1 trim0 ib_res ib_err vcm vrefp vrefn
+ dacp dacn sap san cs csb c1 c1b c2 c2b ev evb eaz eazb upd updb tie tieb gain_core
csap sap 0 1.6p
csan san 0 1.6p
crop rop 0 0.4p
cron ron 0 0.4p

.ic v(vctrl)={vstart} v(xgc.xerr.gp)={vstart} v(xgc.xerr.gn)={vstart}

.control
* one thread a run: ngspice's OpenMP default is two threads, the second spinning while idle
set num_threads=1
save v(vctrl) v(rop) v(ron) i(vcore)
* starts 50 mV either side of the settling point
let starts = vector(2)
let steps = vector(2)
let rdiffs = vector(2)
let k = 0
foreach v0 1.18 1.28
  alterparam vstart = $v0
  reset
  tran 0.1n 600n
  meas tran vb1 find v(vctrl) at=399n
  meas tran vb2 find v(vctrl) at=599n
  let rout = v(rop)-v(ron)
  meas tran r1 find rout at=474.9n
  meas tran r2 find rout at=574.9n
  meas tran ecore avg i(vcore) from=400n to=600n
  let starts[k] = vb1
  let steps[k] = (vb2-vb1)*1000
  let rdiffs[k] = r1-r2
  let k = k+1
  let dp = (vb2-vb1)*1000
  let rd = r1-r2
  let im = -ecore*1000
  echo "dvctrl_mv_$v0 = $&dp"
  echo "rdiff_v_$v0 = $&rd"
end
echo "ires_ma = $&im"

* settling point from the two starts, then a run from it
let lf = (steps[0]-steps[1])/(starts[1]-starts[0])/1000
let vs = starts[0]+steps[0]/lf/1000
echo "loop_factor = $&lf"
echo "vctrl_settle = $&vs"
set vsettle = "$&vs"
alterparam vstart = $vsettle
reset
tran 0.1n 600n
meas tran vb1 find v(vctrl) at=399n
meas tran vb2 find v(vctrl) at=599n
let rout = v(rop)-v(ron)
meas tran r1 find rout at=474.9n
meas tran r2 find rout at=574.9n
let dp = (vb2-vb1)*1000
let gs = (r1-r2)/0.2
echo "dvctrl_mv_settle = $&dp"
echo "gain_settle = $&gs"
.endc
.end
