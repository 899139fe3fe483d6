resamp_ac: residue amplifier bandwidth into its real loads, and its common-mode loop broken
.include ../spice/gain_core.spice
.include ../spice/sub_adc.spice
.param vc=1.1 code=8
.param t3={vdd*floor(code/8)} t2={vdd*(floor(code/4)-2*floor(code/8))}
.param t1={vdd*(floor(code/2)-2*floor(code/4))} t0={vdd*(code-2*floor(code/2))}

* pins with their source impedance and the macro's decoupling
vsup vdds 0 {vdd}
rsup vdds vdd 0.2
vrp vrps 0 1.3
rrp vrps vrefp 5
xdcp vrefp 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=11 m=11
vrn vrns 0 0.5
rrn vrns vrefn 5
xdcn vrefn 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=11 m=11
vcms vcms 0 dc 0.9 ac 0
rcm vcms vcm 5
xdcm vcm 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=11 m=11
vct vctrl 0 {vc}
vt3 trim3 0 {t3}
vt2 trim2 0 {t2}
vt1 trim1 0 {t1}
vt0 trim0 0 {t0}
vlo lo 0 0
vhi hi 0 {vdd}

xbias vdd 0 vrefp vrefn ib_ota ib_res ib_err vcmo bias
xstring vrefp vrefn 0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14
+ tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30
+ tap31 ref_string

* the ota's outputs in hold, through its output resistance
vip sip 0 dc 0.8 ac 0.5
vin sin 0 dc 0.8 ac 0.5 180
rip sip vip 100
rin sin vin 100

* gain core as conversion leaves it in c1: calibration switches open, bank b tied
xcore vdd 0 vip vin rop ron vctrl trim3 trim2 trim1 trim0 ib_res ib_err vcm vrefp vrefn
+ dacp dacn sap san lo hi lo hi lo hi lo hi lo hi lo hi hi lo gain_core
vdacp dacp 0 0.9
vdacn dacn 0 0.9
vsap sap 0 0.9
vsan san 0 0.9

* bank b samples the residue, its top plates on vcm
vbo bo 0 0.8
vbi bi 0 0.75
xbankb vdd 0 rop ron bbp bbn bi bi bo bo dacp dacn vcm hi lo lo hi hi lo lo hi lo hi sha_bank

* the sub-adc tracks the residue: input switch on the residue, comparators in reset
xsub vdd 0 vrefp vrefn sap san rop ron lo hi hi lo lo
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t1b t2b t3b t4b t5b t6b t7b t8b t9b t10b t11b t12b t13b t14b
+ tap2 tap4 tap6 tap8 tap10 tap12 tap14 tap16 tap18 tap20 tap22 tap24 tap26 tap28 tap30 sub_adc

* current injection for the common-mode loop, broken by v1 in resamp
ibrkc 0 xcore.xresamp.cmg dc 0 ac 0

.option klu
.control
* one thread a run: ngspice's OpenMP default is two threads, the second spinning while idle
set num_threads=1
save v(rop) v(ron) v(vip) v(vin) v(xcore.xresamp.ocm) v(xcore.xresamp.cmg) i(v.xcore.xresamp.v1) i(vsup)
let bwmin = 1e12
let pmmin = 360
foreach v 0.98 1.10 1.22
  alterparam vc = $v
  reset
  ac dec 40 1e4 1e10
  let vdo = db((v(rop)-v(ron))/(v(vip)-v(vin)))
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

  * middlebrook double injection at the cmfb pair's gate
  alter @vip[acmag] = 0
  alter @vin[acmag] = 0
  alter @v.xcore.xresamp.v1[acmag] = 1
  ac dec 40 1e4 1e10
  let tv = -v(xcore.xresamp.ocm)/v(xcore.xresamp.cmg)
  set plotv = $curplot
  alter @v.xcore.xresamp.v1[acmag] = 0
  alter @ibrkc[acmag] = 1
  ac dec 40 1e4 1e10
  let ti = -i(v.xcore.xresamp.v1)/(i(v.xcore.xresamp.v1)+1)
  let tv = {$plotv}.tv
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac cm_db find tdb at=1e4
  meas ac cm_ugf_hz when tdb=0
  meas ac cm_phase_deg find tph at=cm_ugf_hz
  let pm = 180 + cm_phase_deg
  echo "cm loop at $v: $&cm_db dB, unity gain $&cm_ugf_hz Hz, margin $&pm"
  if pm < pmmin
    let pmmin = pm
  end
  alter @ibrkc[acmag] = 0
  alter @vip[acmag] = 0.5
  alter @vin[acmag] = 0.5
end
echo "bw_mhz = $&bwmin"
echo "cmfb_pm_deg = $&pmmin"
.endc
.end
