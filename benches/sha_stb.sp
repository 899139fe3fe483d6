sha_stb: phase margins of the s/h in hold
vdd vdd 0 {vdd}

* references and bias, as the pins and the bias cell give them
vrefp vrefp 0 1.3
vrefn vrefn 0 0.5
vcmsrc vcmsrc 0 0.9
rcm vcmsrc vcm 50
ccm vcm 0 20p
vcmosrc vcmosrc 0 0.8
rcmo vcmosrc vcmo 2k
ccmo vcmo 0 2p
iib vdd ib 20u

* ideal stand-in for the reference string
rs1 vrefn tap1 100
rs2 tap1 tap2 100
rs3 tap2 tap3 100
rs4 tap3 tap4 100
rs5 tap4 tap5 100
rs6 tap5 tap6 100
rs7 tap6 tap7 100
rs8 tap7 tap8 100
rs9 tap8 tap9 100
rs10 tap9 tap10 100
rs11 tap10 tap11 100
rs12 tap11 tap12 100
rs13 tap12 tap13 100
rs14 tap13 tap14 100
rs15 tap14 tap15 100
rs16 tap15 tap16 100
rs17 tap16 tap17 100
rs18 tap17 tap18 100
rs19 tap18 tap19 100
rs20 tap19 tap20 100
rs21 tap20 tap21 100
rs22 tap21 tap22 100
rs23 tap22 tap23 100
rs24 tap23 tap24 100
rs25 tap24 tap25 100
rs26 tap25 tap26 100
rs27 tap26 tap27 100
rs28 tap27 tap28 100
rs29 tap28 tap29 100
rs30 tap29 tap30 100
rs31 tap30 tap31 100
rs32 tap31 vrefp 100

* hold of bank a, bank b sampling the residue
vhi hi 0 {vdd}
vlo lo 0 0
vck1 ck1 0 {vdd}
vck1b ck1b 0 0
vck2 ck2 0 0
vck2b ck2b 0 {vdd}
vrop ropsrc 0 0.9
rrop ropsrc rop 500
vron ronsrc 0 0.9
rron ronsrc ron 500
vinp vinpsrc 0 0.9
rinp vinpsrc vinp 50
vinn vinnsrc 0 0.9
rinn vinnsrc vinn 50

xswp vdd 0 lo vinp sap bootstrap_sw
xswn vdd 0 lo vinn san bootstrap_sw
csmuxp sap 0 20f
csmuxn san 0 20f
xota vdd 0 oip oin vop von vcmo ib lo hi ck1 ck1b ck2 ck2b sha_ota
xbanka vdd 0 vcm vcm sap san vip vin vop von dacp dacn vcm lo hi hi lo lo hi hi lo lo hi sha_bank
xbankb vdd 0 rop ron bbp bbn vip vin vop von dacp dacn vcm hi lo lo hi hi lo lo hi lo hi sha_bank
xdac vdd 0 hi hi hi hi hi hi hi lo lo lo lo lo lo lo lo lo lo lo lo lo lo hi hi hi hi hi hi hi lo hi lo lo tap2 tap4 tap6 tap8 tap10 tap12 tap14 tap16 tap18 tap20 tap22 tap24 tap26 tap28 tap30 dacp dacn sha_dac

* residue amplifier gate and wire
cresp vop 0 80f
cresn von 0 80f

* differential loop broken at the ota inputs (driven side oip, oin)
vbrkp vip oip dc 0 ac 0
vbrkn vin oin dc 0 ac 0
ibrkp 0 oip dc 0 ac 0
ibrkn 0 oin dc 0 ac 0
ibrkc 0 xota.cmg dc 0 ac 0

* dc state of hold, open above 1 hz: the top plates sit 50 mV below the output common mode, and the
* cmfb gate node holds the charge that the switched capacitors leave on it
vtopp vop topdcp 0.05
ltopp topdcp vip 1e6
vtopn von topdcn 0.05
ltopn topdcn vin 1e6
bcmdc cmdc 0 v = (v(vop)+v(von))/2 - v(vcmo) + v(ib)
lcmdc cmdc xota.cmc 1e6

* middlebrook double injection: tv from a voltage, ti from a current, t = (tv ti - 1)/(tv + ti + 2).
* the cm loop is broken by the zero-volt source v1 in sha_ota, between the cmfb capacitors (cmc)
* and the cmfb sink gates (cmg). each clock phase of the switched-capacitor cmfb is analysed as its
* own static network: ck1 high leaves the refresh capacitors on vcmo and the bias, ck2 high puts them
* in parallel with the sense capacitors. the worse margin of the two is the figure.
.control
set pmd = 360
set pmc = 360
foreach phase 1 2
  if $phase = 2
    alter vck1 dc = 0
    alter vck1b dc = {vdd}
    alter vck2 dc = {vdd}
    alter vck2b dc = 0
  end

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
  let tv = {$plotv}.tv
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac a0_db find tdb at=100k
  meas ac ugf_hz when tdb=0
  meas ac phase_deg find tph at=ugf_hz
  let margin = 180 + phase_deg
  if margin < $pmd
    set pmd = "$&margin"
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
  meas ac cm_a0_db find tdb at=100k
  meas ac cm_ugf_hz when tdb=0
  meas ac cm_phase_deg find tph at=cm_ugf_hz
  let margin = 180 + cm_phase_deg
  if margin < $pmc
    set pmc = "$&margin"
  end
  alter @ibrkc[acmag] = 0
end
echo "pm_deg = $pmd"
echo "cm_pm_deg = $pmc"
.endc
.end
