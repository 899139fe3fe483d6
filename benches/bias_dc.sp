bias output currents into the receiving diodes, and their supply sensitivity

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
op
let iota = i(vmota)
let ires = i(vmres)
let ierr = i(vmerr)
let isup = -i(vdd)
echo "ib_ota_ua = $&iota" | sed -n p > /dev/null
print iota ires ierr isup v(dota) v(dres) v(derr) v(vcmo)
dc vdd 1.71 1.89 0.18
let lo = 0
let hi = 1
let ota_lo = i(vmota)[0]*1e6
let ota_hi = i(vmota)[1]*1e6
let res_lo = i(vmres)[0]*1e6
let res_hi = i(vmres)[1]*1e6
let err_lo = i(vmerr)[0]*1e6
let err_hi = i(vmerr)[1]*1e6
print ota_lo ota_hi res_lo res_hi err_lo err_hi
.endc
.end
