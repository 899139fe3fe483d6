* residue amplifier, calibration switches and error amplifier

.subckt gain_core vdd vss vip vin rop ron vctrl trim3 trim2 trim1 trim0 ib_res ib_err vcm vrefp vrefn
+ dacp dacn sap san cs csb c1 c1b c2 c2b ev evb eaz eazb upd updb tie tieb

xresamp vdd vss vip vin rop ron vctrl trim3 trim2 trim1 trim0 ib_res vcm resamp

xcal vdd vss rop ron dacp dacn sap san vcm vrefp vrefn eip ein cs csb c1 c1b c2 c2b ev evb tie tieb cal_sw

xerr vdd vss eip ein vctrl ib_err eaz eazb upd updb erramp

.ends gain_core
