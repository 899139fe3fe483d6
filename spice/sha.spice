.subckt sha vdd vss vinp vinn rop ron vop von dacp dacn vcm vcmo ib sap san a_smp a_smpb a_top a_topb az azb
+ a_hold a_holdb a_rst a_rstb b_smp b_smpb b_tie b_tieb b_hold b_holdb b_rst b_rstb ck1 ck1b ck2 ck2b

* input switches
xswp vdd vss a_smp vinp sap bootstrap_sw
xswn vdd vss a_smp vinn san bootstrap_sw

xota vdd vss vip vin vop von vcmo ib az azb ck1 ck1b ck2 ck2b sha_ota

* bank a samples through the bootstrapped switches, so its own input switch stays open
xbanka vdd vss vcm vcm sap san vip vin vop von dacp dacn vcm vss vdd a_top a_topb a_rst a_rstb a_hold a_holdb
+ a_rst a_rstb sha_bank

xbankb vdd vss rop ron bbp bbn vip vin vop von dacp dacn vcm b_smp b_smpb b_hold b_holdb b_tie b_tieb b_hold
+ b_holdb b_rst b_rstb sha_bank
.ends
