bias output currents into the receiving diodes, supply sensitivity and constant gm

vdd vdd 0 {vdd}
vrp vrefp 0 1.3
vrn vrefn 0 0.5
xbias vdd 0 vrefp vrefn ib_ota ib_res ib_err vcmo bias

* the receiving diodes of sha_ota, resamp and erramp
vmota ib_ota dota 0
xdota dota dota 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
vmres ib_res dres 0
xdres dres dres 0 0 sky130_fd_pr__nfet_01v8 w=4.44 l=0.5
vmerr ib_err derr 0
xderr derr derr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2

.control
* one thread a run: ngspice's OpenMP default is two threads, the second spinning while idle
set num_threads=1
op
let ib_ota_ua = i(vmota)*1e6
let ib_res_ua = i(vmres)*1e6
let ib_err_ua = i(vmerr)*1e6
let isup_ua = -i(vdd)*1e6
let vcmo_v = v(vcmo)
let vres_v = v(dres)
let verr_v = v(derr)
* gm of the reference device times the core resistor
let gm_r = @m.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]*v(xbias.nr)/@m.xbias.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
echo "ib_ota_ua = $&ib_ota_ua"
echo "ib_res_ua = $&ib_res_ua"
echo "ib_err_ua = $&ib_err_ua"
echo "isup_ua = $&isup_ua"
echo "vcmo_v = $&vcmo_v"
echo "vres_v = $&vres_v"
echo "verr_v = $&verr_v"
echo "gm_r = $&gm_r"

dc vdd 1.71 1.89 0.18
let ota_lo_ua = i(vmota)[0]*1e6
let ota_hi_ua = i(vmota)[1]*1e6
let res_lo_ua = i(vmres)[0]*1e6
let res_hi_ua = i(vmres)[1]*1e6
let err_lo_ua = i(vmerr)[0]*1e6
let err_hi_ua = i(vmerr)[1]*1e6
let ota_sens_pct = (ota_hi_ua/ota_lo_ua-1)*100
let res_sens_pct = (res_hi_ua/res_lo_ua-1)*100
let err_sens_pct = (err_hi_ua/err_lo_ua-1)*100
echo "ota_lo_ua = $&ota_lo_ua"
echo "ota_hi_ua = $&ota_hi_ua"
echo "res_lo_ua = $&res_lo_ua"
echo "res_hi_ua = $&res_hi_ua"
echo "err_lo_ua = $&err_lo_ua"
echo "err_hi_ua = $&err_hi_ua"
echo "ota_sens_pct = $&ota_sens_pct"
echo "res_sens_pct = $&res_sens_pct"
echo "err_sens_pct = $&err_sens_pct"
.endc
.end
