sha_stb: loop gain of the s/h in auto-zero and in both banks' hold states
.include ../spice/sub_adc.spice

* pins with their source impedance and the macro's decoupling
vsup vdds 0 {vdd}
rsup vdds vdd 0.2
vrp vrps 0 1.3
rrp vrps vrefp 5
xdcp vrefp 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=11 m=11
vrn vrns 0 0.5
rrn vrns vrefn 5
xdcn vrefn 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=11 m=11
vcms vcms 0 0.9
rcm vcms vcm 5
xdcm vcm 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=11 m=11
vinp vinps 0 0.9
rinp vinps vinp 25
vinn vinns 0 0.9
rinn vinns vinn 25
vvc vctrl 0 1.1
vlo lo 0 0
vhi hi 0 {vdd}

xbias vdd 0 vrefp vrefn ib_ota ib_res ib_err vcmo bias
xstring vrefp vrefn 0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14
+ tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30
+ tap31 ref_string

* switch phases, set for each state below
va_smp a_smp 0 0
va_smpb a_smpb 0 {vdd}
va_top a_top 0 0
va_topb a_topb 0 {vdd}
va_hold a_hold 0 0
va_holdb a_holdb 0 {vdd}
va_rst a_rst 0 0
va_rstb a_rstb 0 {vdd}
vb_smp b_smp 0 0
vb_smpb b_smpb 0 {vdd}
vb_tie b_tie 0 0
vb_tieb b_tieb 0 {vdd}
vb_hold b_hold 0 0
vb_holdb b_holdb 0 {vdd}
vb_rst b_rst 0 0
vb_rstb b_rstb 0 {vdd}
vaz az 0 0
vazb azb 0 {vdd}
vck1 ck1 0 {vdd}
vck1b ck1b 0 0
vck2 ck2 0 0
vck2b ck2b 0 {vdd}

* s/h as in the converter, the ota's inputs broken out
xswp vdd 0 a_smp vinp sap bootstrap_sw
xswn vdd 0 a_smp vinn san bootstrap_sw
xota vdd 0 oip oin vop von vcmo ib_ota az azb ck1 ck1b ck2 ck2b sha_ota
xbanka vdd 0 vcm vcm sap san vip vin vop von dacp dacn vcm lo hi a_top a_topb a_rst a_rstb a_hold a_holdb
+ a_rst a_rstb sha_bank
xbankb vdd 0 rop ron bbp bbn vip vin vop von dacp dacn vcm b_smp b_smpb b_hold b_holdb b_tie b_tieb b_hold
+ b_holdb b_rst b_rstb sha_bank
* dac at code 0
xdac vdd 0 hi hi hi hi hi hi hi lo lo lo lo lo lo lo lo hi lo hi
+ tap2 tap4 tap6 tap8 tap10 tap12 tap14 tap16 tap18 tap20 tap22 tap24 tap26 tap28 tap30 dacp dacn sha_dac

* next stages: the residue amplifier, loaded by bank b and the sub-adc as it tracks
xres vdd 0 vop von rop ron vctrl lo hi lo lo ib_res vcm resamp
xsub vdd 0 vrefp vrefn sap san rop ron lo hi hi lo lo
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t1b t2b t3b t4b t5b t6b t7b t8b t9b t10b t11b t12b t13b t14b
+ tap2 tap4 tap6 tap8 tap10 tap12 tap14 tap16 tap18 tap20 tap22 tap24 tap26 tap28 tap30 sub_adc

* differential loop broken at the ota inputs (driven side oip, oin)
vbrkp vip oip dc 0 ac 0
vbrkn vin oin dc 0 ac 0
ibrkp 0 oip dc 0 ac 0
ibrkn 0 oin dc 0 ac 0
ibrkc 0 xota.cmg dc 0 ac 0

* The top plates float in hold: a 1 MH path sets their dc level, open at every frequency that
* counts. Bank a's tops sit 50 mV below the output common mode after the flip, bank b's 50 mV
* below vcm, where it tied them; in auto-zero the switch sets them and the offset is zero.
vtopp vop topdcp 0.05
ltopp topdcp vip 1e6
vtopn von topdcn 0.05
ltopn topdcn vin 1e6
* the switched-capacitor cmfb's gate node holds the charge that refresh leaves on it
bcmdc cmdc 0 v = (v(vop)+v(von))/2 - v(vcmo) + v(ib_ota)
lcmdc cmdc xota.cmc 1e6

.option klu
.control
* one thread a run: ngspice's OpenMP default is two threads, the second spinning while idle
set num_threads=1
let vddv = @vsup[dc]
* middlebrook double injection: t = (tv ti - 1)/(tv + ti + 2). each clock phase of the cmfb is
* a static network of its own; the worse margin of the two phases is the figure
set pmh = 360
set pmz = 360
set pmc = 360
set a0 = 1000
set az0 = 1000
set head = 10000
* states: 1 bank a holds (c1), 2 bank b holds (c2), 3 auto-zero (s)
foreach state 1 2 3
  alter va_smp dc = 0
  alter va_smpb dc = $&vddv
  alter va_top dc = 0
  alter va_topb dc = $&vddv
  alter va_hold dc = 0
  alter va_holdb dc = $&vddv
  alter va_rst dc = 0
  alter va_rstb dc = $&vddv
  alter vb_smp dc = 0
  alter vb_smpb dc = $&vddv
  alter vb_tie dc = 0
  alter vb_tieb dc = $&vddv
  alter vb_hold dc = 0
  alter vb_holdb dc = $&vddv
  alter vb_rst dc = 0
  alter vb_rstb dc = $&vddv
  alter vaz dc = 0
  alter vazb dc = $&vddv
  if $state = 1
    alter va_top dc = $&vddv
    alter va_topb dc = 0
    alter va_hold dc = $&vddv
    alter va_holdb dc = 0
    alter vb_smp dc = $&vddv
    alter vb_smpb dc = 0
    alter vb_tie dc = $&vddv
    alter vb_tieb dc = 0
    alter vtopp dc = 0.05
    alter vtopn dc = 0.05
  end
  if $state = 2
    alter va_rst dc = $&vddv
    alter va_rstb dc = 0
    alter vb_hold dc = $&vddv
    alter vb_holdb dc = 0
    alter vtopp dc = -0.05
    alter vtopn dc = -0.05
  end
  if $state = 3
    alter va_smp dc = $&vddv
    alter va_smpb dc = 0
    alter va_top dc = $&vddv
    alter va_topb dc = 0
    alter vb_rst dc = $&vddv
    alter vb_rstb dc = 0
    alter vb_tie dc = $&vddv
    alter vb_tieb dc = 0
    alter vaz dc = $&vddv
    alter vazb dc = 0
    alter vtopp dc = 0
    alter vtopn dc = 0
  end

  foreach phase 1 2
    if $phase = 1
      alter vck1 dc = $&vddv
      alter vck1b dc = 0
      alter vck2 dc = 0
      alter vck2b dc = $&vddv
    else
      alter vck1 dc = 0
      alter vck1b dc = $&vddv
      alter vck2 dc = $&vddv
      alter vck2b dc = 0
    end

    * headroom of the ota's current sources, cascodes and pair, in mV
    op
    let margins = vector(11)
    let margins[0] = 1000*(abs(@m.xota.xm8.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xm8.msky130_fd_pr__pfet_01v8[vdsat]))
    let margins[1] = 1000*(abs(@m.xota.xm9.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xm9.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    let margins[2] = 1000*(abs(@m.xota.xm10.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xm10.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    let margins[3] = 1000*(abs(@m.xota.xm11.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm11.msky130_fd_pr__nfet_01v8[vdsat]))
    let margins[4] = 1000*(abs(@m.xota.xm13.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm13.msky130_fd_pr__nfet_01v8[vdsat]))
    let margins[5] = 1000*(abs(@m.xota.xm15.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm15.msky130_fd_pr__nfet_01v8[vdsat]))
    let margins[6] = 1000*(abs(@m.xota.xm16.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm16.msky130_fd_pr__nfet_01v8[vdsat]))
    let margins[7] = 1000*(abs(@m.xota.xm17.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xm17.msky130_fd_pr__pfet_01v8[vdsat]))
    let margins[8] = 1000*(abs(@m.xota.xm18.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xm18.msky130_fd_pr__pfet_01v8[vdsat]))
    let margins[9] = 1000*(abs(@m.xota.xm19.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xm19.msky130_fd_pr__pfet_01v8[vdsat]))
    let margins[10] = 1000*(abs(@m.xota.xm20.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xm20.msky130_fd_pr__pfet_01v8[vdsat]))
    let margin = vecmin(margins)
    let cm_in = (v(vip) + v(vin))/2
    let cm_out = (v(vop) + v(von))/2
    echo "state $state phase $phase: input cm $&cm_in, output cm $&cm_out, least margin $&margin"
    echo "margins of m8 m9 m10 m11 m13 m15 m16 m17 m18 m19 m20: $&margins"
    if $state < 3
      if margin < $head
        set head = "$&margin"
      end
    end

    if $state < 3
      alter @vbrkp[acmag] = 0.5
      alter @vbrkn[acmag] = 0.5
      alter @vbrkn[acphase] = 180
      ac dec 40 100k 20g
      let tv = -(v(vip)-v(vin))/(v(oip)-v(oin))
      set plotv = $curplot
      alter @vbrkp[acmag] = 0
      alter @vbrkn[acmag] = 0
      alter @ibrkp[acmag] = 0.5
      alter @ibrkn[acmag] = 0.5
      alter @ibrkn[acphase] = 180
      ac dec 40 100k 20g
      let ti = -(i(vbrkp)-i(vbrkn))/(i(vbrkp)-i(vbrkn)+1)
    else
      * the auto-zero switches close the loop inside the ota: break it there
      alter @v.xota.v2[acmag] = 0.5
      alter @v.xota.v3[acmag] = 0.5
      alter @v.xota.v3[acphase] = 180
      ac dec 40 100k 20g
      let tv = -(v(xota.azp)-v(xota.azn))/(v(oip)-v(oin))
      set plotv = $curplot
      alter @v.xota.v2[acmag] = 0
      alter @v.xota.v3[acmag] = 0
      alter @ibrkp[acmag] = 0.5
      alter @ibrkn[acmag] = 0.5
      alter @ibrkn[acphase] = 180
      ac dec 40 100k 20g
      let ti = -(i(v.xota.v2)-i(v.xota.v3))/(i(v.xota.v2)-i(v.xota.v3)+1)
    end
    let tv = {$plotv}.tv
    let t = (tv*ti - 1)/(tv + ti + 2)
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    meas ac loop_db find tdb at=100k
    meas ac loop_ugf_hz when tdb=0
    meas ac loop_phase_deg find tph at=loop_ugf_hz
    let pm = 180 + loop_phase_deg
    echo "state $state phase $phase: loop gain $&loop_db dB, unity gain $&loop_ugf_hz Hz, margin $&pm"
    if $state = 3
      if pm < $pmz
        set pmz = "$&pm"
      end
      if loop_db < $az0
        set az0 = "$&loop_db"
      end
    else
      if pm < $pmh
        set pmh = "$&pm"
      end
      if loop_db < $a0
        set a0 = "$&loop_db"
      end
    end
    alter @ibrkp[acmag] = 0
    alter @ibrkn[acmag] = 0

    alter @v.xota.v1[acmag] = 1
    ac dec 40 100k 20g
    let tv = -v(xota.cmc)/v(xota.cmg)
    set plotv = $curplot
    alter @v.xota.v1[acmag] = 0
    alter @ibrkc[acmag] = 1
    ac dec 40 100k 20g
    let ti = -i(v.xota.v1)/(i(v.xota.v1)+1)
    let tv = {$plotv}.tv
    let t = (tv*ti - 1)/(tv + ti + 2)
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    meas ac cm_db find tdb at=100k
    meas ac cm_ugf_hz when tdb=0
    meas ac cm_phase_deg find tph at=cm_ugf_hz
    let pm = 180 + cm_phase_deg
    echo "state $state phase $phase: cm loop gain $&cm_db dB, unity gain $&cm_ugf_hz Hz, margin $&pm"
    if pm < $pmc
      set pmc = "$&pm"
    end
    alter @ibrkc[acmag] = 0
  end
end
echo "pm_deg = $pmh"
echo "cm_pm_deg = $pmc"
echo "az_pm_deg = $pmz"
echo "hold_loop_gain_db = $a0"
echo "a0_db = $az0"
echo "headroom_mv = $head"
.endc
.end
