loops_ac: the bias cell's loop and the error amplifier's auto-zero loop, each broken at a gate

vsup vdds 0 {vdd}
rsup vdds vdd 0.2
vrp vrps 0 1.3
rrp vrps vrefp 5
vrn vrns 0 0.5
rrn vrns vrefn 5
vcms vcms 0 0.9
rcm vcms vcm 5
vlo lo 0 0
vhi hi 0 {vdd}

* bias cell into the diodes of the blocks that it feeds
xbias vdd 0 vrefp vrefn ib_ota ib_res ib_err vcmo bias
xdota ib_ota ib_ota 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
xdres ib_res ib_res 0 0 sky130_fd_pr__nfet_01v8 w=4.44 l=0.5
ibrkb 0 xbias.ngate dc 0 ac 0

* error amplifier in auto-zero: summing nodes on vcm, vctrl held by its filter capacitor
xerr vdd 0 vcm vcm vctrl ib_err hi lo lo hi erramp
vvc vcs 0 1.1
lvc vcs vctrl 1e6
ibrke 0 xerr.gn dc 0 ac 0

.option klu
.control
* one thread a run: ngspice's OpenMP default is two threads, the second spinning while idle
set num_threads=1
* middlebrook double injection: t = (tv ti - 1)/(tv + ti + 2)
alter @v.xbias.v1[acmag] = 1
ac dec 40 1e3 10g
let tv = -v(xbias.ng)/v(xbias.ngate)
set plotv = $curplot
alter @v.xbias.v1[acmag] = 0
alter @ibrkb[acmag] = 1
ac dec 40 1e3 10g
let ti = -i(v.xbias.v1)/(i(v.xbias.v1)+1)
let tv = {$plotv}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = db(t)
let tph = 180/pi*cph(t)
meas ac bias_dc_db find tmag at=1e3
meas ac bias_dc_phase find tph at=1e3
let peak = vecmax(tmag)
echo "bias loop: $&bias_dc_db dB at 1 kHz, phase $&bias_dc_phase, largest $&peak dB"
* the constant-gm loop is positive feedback: it is stable while its gain stays under one everywhere
echo "bias_loop_db = $&peak"
alter @ibrkb[acmag] = 0

alter @v.xerr.v1[acmag] = 1
ac dec 40 1e3 10g
let tv = -v(xerr.gz)/v(xerr.gn)
set plotv = $curplot
alter @v.xerr.v1[acmag] = 0
alter @ibrke[acmag] = 1
ac dec 40 1e3 10g
let ti = -i(v.xerr.v1)/(i(v.xerr.v1)+1)
let tv = {$plotv}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = db(t)
let tph = 180/pi*cph(t)
meas ac az_dc_db find tmag at=1e3
meas ac az_ugf_hz when tmag=0
meas ac az_phase find tph at=az_ugf_hz
let pm = 180 + az_phase
echo "erramp_az_pm_deg = $&pm"
.endc
.end
