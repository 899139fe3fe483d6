sha_tran: hold settling of the s/h over conversion frames
vdd vdd 0 {vdd}
.include ../spice/sha.spice

* references and bias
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

* inputs: frame 0 warms up, then -0.04 V with d1 = 0, +0.33 V with d1 = 3, -0.69 V with d1 = -7, +0.77 V with d1 = 7.
* rop and ron stand in for the residue amplifier: 8 times the first residue, stepped 5 ns into the hold
vinp vinp_s 0 pwl(0n 0.9100 109.95n 0.9100 110.05n 0.8800 209.95n 0.8800 210.05n 1.0650 309.95n 1.0650 310.05n 0.5550 409.95n 0.5550 410.05n 1.2850)
rinp vinp_s vinp 50
vinn vinn_s 0 pwl(0n 0.8900 109.95n 0.8900 110.05n 0.9200 209.95n 0.9200 210.05n 0.7350 309.95n 0.7350 310.05n 1.2450 409.95n 1.2450 410.05n 0.5150)
rinn vinn_s vinn 50
vrop rop_s 0 pwl(0n 0.9800 159.95n 0.9800 160.05n 0.7400 259.95n 0.7400 260.05n 1.0200 359.95n 1.0200 360.05n 0.9400 459.95n 0.9400 460.05n 1.1800)
rrop rop_s rop 500
vron ron_s 0 pwl(0n 0.8200 159.95n 0.8200 160.05n 1.0600 259.95n 1.0600 260.05n 0.7800 359.95n 0.7800 360.05n 0.8600 459.95n 0.8600 460.05n 0.6200)
rron ron_s ron 500

* phases of the frame table, first frame at 10 ns; before it both banks are tied and the ota is auto-zeroed
va_smp a_smp_s 0 pwl(0n 0 12.45n 0 12.55n {vdd} 52.45n {vdd} 52.55n 0 112.45n 0 112.55n {vdd} 152.45n {vdd} 152.55n 0 212.45n 0 212.55n {vdd} 252.45n {vdd} 252.55n 0 312.45n 0 312.55n {vdd} 352.45n {vdd} 352.55n 0 412.45n 0 412.55n {vdd} 452.45n {vdd} 452.55n 0)
ra_smp a_smp_s a_smp 100
va_smpb a_smpb_s 0 pwl(0n {vdd} 12.45n {vdd} 12.55n 0 52.45n 0 52.55n {vdd} 112.45n {vdd} 112.55n 0 152.45n 0 152.55n {vdd} 212.45n {vdd} 212.55n 0 252.45n 0 252.55n {vdd} 312.45n {vdd} 312.55n 0 352.45n 0 352.55n {vdd} 412.45n {vdd} 412.55n 0 452.45n 0 452.55n {vdd})
ra_smpb a_smpb_s a_smpb 100
va_top a_top_s 0 pwl(0n 0 12.45n 0 12.55n {vdd} 87.45n {vdd} 87.55n 0 112.45n 0 112.55n {vdd} 187.45n {vdd} 187.55n 0 212.45n 0 212.55n {vdd} 287.45n {vdd} 287.55n 0 312.45n 0 312.55n {vdd} 387.45n {vdd} 387.55n 0 412.45n 0 412.55n {vdd} 487.45n {vdd} 487.55n 0)
ra_top a_top_s a_top 100
va_topb a_topb_s 0 pwl(0n {vdd} 12.45n {vdd} 12.55n 0 87.45n 0 87.55n {vdd} 112.45n {vdd} 112.55n 0 187.45n 0 187.55n {vdd} 212.45n {vdd} 212.55n 0 287.45n 0 287.55n {vdd} 312.45n {vdd} 312.55n 0 387.45n 0 387.55n {vdd} 412.45n {vdd} 412.55n 0 487.45n 0 487.55n {vdd})
ra_topb a_topb_s a_topb 100
vaz az_s 0 pwl(0n {vdd} 9.95n {vdd} 10.05n 0 12.45n 0 12.55n {vdd} 49.95n {vdd} 50.05n 0 112.45n 0 112.55n {vdd} 149.95n {vdd} 150.05n 0 212.45n 0 212.55n {vdd} 249.95n {vdd} 250.05n 0 312.45n 0 312.55n {vdd} 349.95n {vdd} 350.05n 0 412.45n 0 412.55n {vdd} 449.95n {vdd} 450.05n 0)
raz az_s az 100
vazb azb_s 0 pwl(0n 0 9.95n 0 10.05n {vdd} 12.45n {vdd} 12.55n 0 49.95n 0 50.05n {vdd} 112.45n {vdd} 112.55n 0 149.95n 0 150.05n {vdd} 212.45n {vdd} 212.55n 0 249.95n 0 250.05n {vdd} 312.45n {vdd} 312.55n 0 349.95n 0 350.05n {vdd} 412.45n {vdd} 412.55n 0 449.95n 0 450.05n {vdd})
razb azb_s azb 100
va_hold a_hold_s 0 pwl(0n 0 54.95n 0 55.05n {vdd} 87.45n {vdd} 87.55n 0 154.95n 0 155.05n {vdd} 187.45n {vdd} 187.55n 0 254.95n 0 255.05n {vdd} 287.45n {vdd} 287.55n 0 354.95n 0 355.05n {vdd} 387.45n {vdd} 387.55n 0 454.95n 0 455.05n {vdd} 487.45n {vdd} 487.55n 0)
ra_hold a_hold_s a_hold 100
va_holdb a_holdb_s 0 pwl(0n {vdd} 54.95n {vdd} 55.05n 0 87.45n 0 87.55n {vdd} 154.95n {vdd} 155.05n 0 187.45n 0 187.55n {vdd} 254.95n {vdd} 255.05n 0 287.45n 0 287.55n {vdd} 354.95n {vdd} 355.05n 0 387.45n 0 387.55n {vdd} 454.95n {vdd} 455.05n 0 487.45n 0 487.55n {vdd})
ra_holdb a_holdb_s a_holdb 100
va_rst a_rst_s 0 pwl(0n {vdd} 9.95n {vdd} 10.05n 0 89.95n 0 90.05n {vdd} 109.95n {vdd} 110.05n 0 189.95n 0 190.05n {vdd} 209.95n {vdd} 210.05n 0 289.95n 0 290.05n {vdd} 309.95n {vdd} 310.05n 0 389.95n 0 390.05n {vdd} 409.95n {vdd} 410.05n 0 489.95n 0 490.05n {vdd} 509.95n {vdd} 510.05n 0)
ra_rst a_rst_s a_rst 100
va_rstb a_rstb_s 0 pwl(0n 0 9.95n 0 10.05n {vdd} 89.95n {vdd} 90.05n 0 109.95n 0 110.05n {vdd} 189.95n {vdd} 190.05n 0 209.95n 0 210.05n {vdd} 289.95n {vdd} 290.05n 0 309.95n 0 310.05n {vdd} 389.95n {vdd} 390.05n 0 409.95n 0 410.05n {vdd} 489.95n {vdd} 490.05n 0 509.95n 0 510.05n {vdd})
ra_rstb a_rstb_s a_rstb 100
vb_rst b_rst_s 0 pwl(0n {vdd} 9.95n {vdd} 10.05n 0 14.95n 0 15.05n {vdd} 49.95n {vdd} 50.05n 0 114.95n 0 115.05n {vdd} 149.95n {vdd} 150.05n 0 214.95n 0 215.05n {vdd} 249.95n {vdd} 250.05n 0 314.95n 0 315.05n {vdd} 349.95n {vdd} 350.05n 0 414.95n 0 415.05n {vdd} 449.95n {vdd} 450.05n 0)
rb_rst b_rst_s b_rst 100
vb_rstb b_rstb_s 0 pwl(0n 0 9.95n 0 10.05n {vdd} 14.95n {vdd} 15.05n 0 49.95n 0 50.05n {vdd} 114.95n {vdd} 115.05n 0 149.95n 0 150.05n {vdd} 214.95n {vdd} 215.05n 0 249.95n 0 250.05n {vdd} 314.95n {vdd} 315.05n 0 349.95n 0 350.05n {vdd} 414.95n {vdd} 415.05n 0 449.95n 0 450.05n {vdd})
rb_rstb b_rstb_s b_rstb 100
vb_tie b_tie_s 0 pwl(0n {vdd} 9.95n {vdd} 10.05n 0 14.95n 0 15.05n {vdd} 84.95n {vdd} 85.05n 0 114.95n 0 115.05n {vdd} 184.95n {vdd} 185.05n 0 214.95n 0 215.05n {vdd} 284.95n {vdd} 285.05n 0 314.95n 0 315.05n {vdd} 384.95n {vdd} 385.05n 0 414.95n 0 415.05n {vdd} 484.95n {vdd} 485.05n 0)
rb_tie b_tie_s b_tie 100
vb_tieb b_tieb_s 0 pwl(0n 0 9.95n 0 10.05n {vdd} 14.95n {vdd} 15.05n 0 84.95n 0 85.05n {vdd} 114.95n {vdd} 115.05n 0 184.95n 0 185.05n {vdd} 214.95n {vdd} 215.05n 0 284.95n 0 285.05n {vdd} 314.95n {vdd} 315.05n 0 384.95n 0 385.05n {vdd} 414.95n {vdd} 415.05n 0 484.95n 0 485.05n {vdd})
rb_tieb b_tieb_s b_tieb 100
vb_smp b_smp_s 0 pwl(0n 0 52.45n 0 52.55n {vdd} 87.45n {vdd} 87.55n 0 152.45n 0 152.55n {vdd} 187.45n {vdd} 187.55n 0 252.45n 0 252.55n {vdd} 287.45n {vdd} 287.55n 0 352.45n 0 352.55n {vdd} 387.45n {vdd} 387.55n 0 452.45n 0 452.55n {vdd} 487.45n {vdd} 487.55n 0)
rb_smp b_smp_s b_smp 100
vb_smpb b_smpb_s 0 pwl(0n {vdd} 52.45n {vdd} 52.55n 0 87.45n 0 87.55n {vdd} 152.45n {vdd} 152.55n 0 187.45n 0 187.55n {vdd} 252.45n {vdd} 252.55n 0 287.45n 0 287.55n {vdd} 352.45n {vdd} 352.55n 0 387.45n 0 387.55n {vdd} 452.45n {vdd} 452.55n 0 487.45n 0 487.55n {vdd})
rb_smpb b_smpb_s b_smpb 100
vb_hold b_hold_s 0 pwl(0n 0 89.95n 0 90.05n {vdd} 112.45n {vdd} 112.55n 0 189.95n 0 190.05n {vdd} 212.45n {vdd} 212.55n 0 289.95n 0 290.05n {vdd} 312.45n {vdd} 312.55n 0 389.95n 0 390.05n {vdd} 412.45n {vdd} 412.55n 0 489.95n 0 490.05n {vdd} 512.45n {vdd} 512.55n 0)
rb_hold b_hold_s b_hold 100
vb_holdb b_holdb_s 0 pwl(0n {vdd} 89.95n {vdd} 90.05n 0 112.45n 0 112.55n {vdd} 189.95n {vdd} 190.05n 0 212.45n 0 212.55n {vdd} 289.95n {vdd} 290.05n 0 312.45n 0 312.55n {vdd} 389.95n {vdd} 390.05n 0 412.45n 0 412.55n {vdd} 489.95n {vdd} 490.05n 0 512.45n 0 512.55n {vdd})
rb_holdb b_holdb_s b_holdb 100
vck1 ck1_s 0 pwl(0n 0 10.15n 0 10.25n {vdd} 12.25n {vdd} 12.35n 0 15.15n 0 15.25n {vdd} 17.25n {vdd} 17.35n 0 20.15n 0 20.25n {vdd} 22.25n {vdd} 22.35n 0 25.15n 0 25.25n {vdd} 27.25n {vdd} 27.35n 0 30.15n 0 30.25n {vdd} 32.25n {vdd} 32.35n 0 35.15n 0 35.25n {vdd} 37.25n {vdd} 37.35n 0 40.15n 0 40.25n {vdd} 42.25n {vdd} 42.35n 0 45.15n 0 45.25n {vdd} 47.25n {vdd} 47.35n 0 50.15n 0 50.25n {vdd} 52.25n {vdd} 52.35n 0 55.15n 0 55.25n {vdd} 57.25n {vdd} 57.35n 0 60.15n 0 60.25n {vdd} 62.25n {vdd} 62.35n 0 65.15n 0 65.25n {vdd} 67.25n {vdd} 67.35n 0 70.15n 0 70.25n {vdd} 72.25n {vdd} 72.35n 0 75.15n 0 75.25n {vdd} 77.25n {vdd} 77.35n 0 80.15n 0 80.25n {vdd} 82.25n {vdd} 82.35n 0 85.15n 0 85.25n {vdd} 87.25n {vdd} 87.35n 0 90.15n 0 90.25n {vdd} 92.25n {vdd} 92.35n 0 95.15n 0 95.25n {vdd} 97.25n {vdd} 97.35n 0 100.15n 0 100.25n {vdd} 102.25n {vdd} 102.35n 0 105.15n 0 105.25n {vdd} 107.25n {vdd} 107.35n 0 110.15n 0 110.25n {vdd} 112.25n {vdd} 112.35n 0 115.15n 0 115.25n {vdd} 117.25n {vdd} 117.35n 0 120.15n 0 120.25n {vdd} 122.25n {vdd} 122.35n 0 125.15n 0 125.25n {vdd} 127.25n {vdd} 127.35n 0 130.15n 0 130.25n {vdd} 132.25n {vdd} 132.35n 0 135.15n 0 135.25n {vdd} 137.25n {vdd} 137.35n 0 140.15n 0 140.25n {vdd} 142.25n {vdd} 142.35n 0 145.15n 0 145.25n {vdd} 147.25n {vdd} 147.35n 0 150.15n 0 150.25n {vdd} 152.25n {vdd} 152.35n 0 155.15n 0 155.25n {vdd} 157.25n {vdd} 157.35n 0 160.15n 0 160.25n {vdd} 162.25n {vdd} 162.35n 0 165.15n 0 165.25n {vdd} 167.25n {vdd} 167.35n 0 170.15n 0 170.25n {vdd} 172.25n {vdd} 172.35n 0 175.15n 0 175.25n {vdd} 177.25n {vdd} 177.35n 0 180.15n 0 180.25n {vdd} 182.25n {vdd} 182.35n 0 185.15n 0 185.25n {vdd} 187.25n {vdd} 187.35n 0 190.15n 0 190.25n {vdd} 192.25n {vdd} 192.35n 0 195.15n 0 195.25n {vdd} 197.25n {vdd} 197.35n 0 200.15n 0 200.25n {vdd} 202.25n {vdd} 202.35n 0 205.15n 0 205.25n {vdd} 207.25n {vdd} 207.35n 0 210.15n 0 210.25n {vdd} 212.25n {vdd} 212.35n 0 215.15n 0 215.25n {vdd} 217.25n {vdd} 217.35n 0 220.15n 0 220.25n {vdd} 222.25n {vdd} 222.35n 0 225.15n 0 225.25n {vdd} 227.25n {vdd} 227.35n 0 230.15n 0 230.25n {vdd} 232.25n {vdd} 232.35n 0 235.15n 0 235.25n {vdd} 237.25n {vdd} 237.35n 0 240.15n 0 240.25n {vdd} 242.25n {vdd} 242.35n 0 245.15n 0 245.25n {vdd} 247.25n {vdd} 247.35n 0 250.15n 0 250.25n {vdd} 252.25n {vdd} 252.35n 0 255.15n 0 255.25n {vdd} 257.25n {vdd} 257.35n 0 260.15n 0 260.25n {vdd} 262.25n {vdd} 262.35n 0 265.15n 0 265.25n {vdd} 267.25n {vdd} 267.35n 0 270.15n 0 270.25n {vdd} 272.25n {vdd} 272.35n 0 275.15n 0 275.25n {vdd} 277.25n {vdd} 277.35n 0 280.15n 0 280.25n {vdd} 282.25n {vdd} 282.35n 0 285.15n 0 285.25n {vdd} 287.25n {vdd} 287.35n 0 290.15n 0 290.25n {vdd} 292.25n {vdd} 292.35n 0 295.15n 0 295.25n {vdd} 297.25n {vdd} 297.35n 0 300.15n 0 300.25n {vdd} 302.25n {vdd} 302.35n 0 305.15n 0 305.25n {vdd} 307.25n {vdd} 307.35n 0 310.15n 0 310.25n {vdd} 312.25n {vdd} 312.35n 0 315.15n 0 315.25n {vdd} 317.25n {vdd} 317.35n 0 320.15n 0 320.25n {vdd} 322.25n {vdd} 322.35n 0 325.15n 0 325.25n {vdd} 327.25n {vdd} 327.35n 0 330.15n 0 330.25n {vdd} 332.25n {vdd} 332.35n 0 335.15n 0 335.25n {vdd} 337.25n {vdd} 337.35n 0 340.15n 0 340.25n {vdd} 342.25n {vdd} 342.35n 0 345.15n 0 345.25n {vdd} 347.25n {vdd} 347.35n 0 350.15n 0 350.25n {vdd} 352.25n {vdd} 352.35n 0 355.15n 0 355.25n {vdd} 357.25n {vdd} 357.35n 0 360.15n 0 360.25n {vdd} 362.25n {vdd} 362.35n 0 365.15n 0 365.25n {vdd} 367.25n {vdd} 367.35n 0 370.15n 0 370.25n {vdd} 372.25n {vdd} 372.35n 0 375.15n 0 375.25n {vdd} 377.25n {vdd} 377.35n 0 380.15n 0 380.25n {vdd} 382.25n {vdd} 382.35n 0 385.15n 0 385.25n {vdd} 387.25n {vdd} 387.35n 0 390.15n 0 390.25n {vdd} 392.25n {vdd} 392.35n 0 395.15n 0 395.25n {vdd} 397.25n {vdd} 397.35n 0 400.15n 0 400.25n {vdd} 402.25n {vdd} 402.35n 0 405.15n 0 405.25n {vdd} 407.25n {vdd} 407.35n 0 410.15n 0 410.25n {vdd} 412.25n {vdd} 412.35n 0 415.15n 0 415.25n {vdd} 417.25n {vdd} 417.35n 0 420.15n 0 420.25n {vdd} 422.25n {vdd} 422.35n 0 425.15n 0 425.25n {vdd} 427.25n {vdd} 427.35n 0 430.15n 0 430.25n {vdd} 432.25n {vdd} 432.35n 0 435.15n 0 435.25n {vdd} 437.25n {vdd} 437.35n 0 440.15n 0 440.25n {vdd} 442.25n {vdd} 442.35n 0 445.15n 0 445.25n {vdd} 447.25n {vdd} 447.35n 0 450.15n 0 450.25n {vdd} 452.25n {vdd} 452.35n 0 455.15n 0 455.25n {vdd} 457.25n {vdd} 457.35n 0 460.15n 0 460.25n {vdd} 462.25n {vdd} 462.35n 0 465.15n 0 465.25n {vdd} 467.25n {vdd} 467.35n 0 470.15n 0 470.25n {vdd} 472.25n {vdd} 472.35n 0 475.15n 0 475.25n {vdd} 477.25n {vdd} 477.35n 0 480.15n 0 480.25n {vdd} 482.25n {vdd} 482.35n 0 485.15n 0 485.25n {vdd} 487.25n {vdd} 487.35n 0 490.15n 0 490.25n {vdd} 492.25n {vdd} 492.35n 0 495.15n 0 495.25n {vdd} 497.25n {vdd} 497.35n 0 500.15n 0 500.25n {vdd} 502.25n {vdd} 502.35n 0 505.15n 0 505.25n {vdd} 507.25n {vdd} 507.35n 0)
rck1 ck1_s ck1 100
vck1b ck1b_s 0 pwl(0n {vdd} 10.15n {vdd} 10.25n 0 12.25n 0 12.35n {vdd} 15.15n {vdd} 15.25n 0 17.25n 0 17.35n {vdd} 20.15n {vdd} 20.25n 0 22.25n 0 22.35n {vdd} 25.15n {vdd} 25.25n 0 27.25n 0 27.35n {vdd} 30.15n {vdd} 30.25n 0 32.25n 0 32.35n {vdd} 35.15n {vdd} 35.25n 0 37.25n 0 37.35n {vdd} 40.15n {vdd} 40.25n 0 42.25n 0 42.35n {vdd} 45.15n {vdd} 45.25n 0 47.25n 0 47.35n {vdd} 50.15n {vdd} 50.25n 0 52.25n 0 52.35n {vdd} 55.15n {vdd} 55.25n 0 57.25n 0 57.35n {vdd} 60.15n {vdd} 60.25n 0 62.25n 0 62.35n {vdd} 65.15n {vdd} 65.25n 0 67.25n 0 67.35n {vdd} 70.15n {vdd} 70.25n 0 72.25n 0 72.35n {vdd} 75.15n {vdd} 75.25n 0 77.25n 0 77.35n {vdd} 80.15n {vdd} 80.25n 0 82.25n 0 82.35n {vdd} 85.15n {vdd} 85.25n 0 87.25n 0 87.35n {vdd} 90.15n {vdd} 90.25n 0 92.25n 0 92.35n {vdd} 95.15n {vdd} 95.25n 0 97.25n 0 97.35n {vdd} 100.15n {vdd} 100.25n 0 102.25n 0 102.35n {vdd} 105.15n {vdd} 105.25n 0 107.25n 0 107.35n {vdd} 110.15n {vdd} 110.25n 0 112.25n 0 112.35n {vdd} 115.15n {vdd} 115.25n 0 117.25n 0 117.35n {vdd} 120.15n {vdd} 120.25n 0 122.25n 0 122.35n {vdd} 125.15n {vdd} 125.25n 0 127.25n 0 127.35n {vdd} 130.15n {vdd} 130.25n 0 132.25n 0 132.35n {vdd} 135.15n {vdd} 135.25n 0 137.25n 0 137.35n {vdd} 140.15n {vdd} 140.25n 0 142.25n 0 142.35n {vdd} 145.15n {vdd} 145.25n 0 147.25n 0 147.35n {vdd} 150.15n {vdd} 150.25n 0 152.25n 0 152.35n {vdd} 155.15n {vdd} 155.25n 0 157.25n 0 157.35n {vdd} 160.15n {vdd} 160.25n 0 162.25n 0 162.35n {vdd} 165.15n {vdd} 165.25n 0 167.25n 0 167.35n {vdd} 170.15n {vdd} 170.25n 0 172.25n 0 172.35n {vdd} 175.15n {vdd} 175.25n 0 177.25n 0 177.35n {vdd} 180.15n {vdd} 180.25n 0 182.25n 0 182.35n {vdd} 185.15n {vdd} 185.25n 0 187.25n 0 187.35n {vdd} 190.15n {vdd} 190.25n 0 192.25n 0 192.35n {vdd} 195.15n {vdd} 195.25n 0 197.25n 0 197.35n {vdd} 200.15n {vdd} 200.25n 0 202.25n 0 202.35n {vdd} 205.15n {vdd} 205.25n 0 207.25n 0 207.35n {vdd} 210.15n {vdd} 210.25n 0 212.25n 0 212.35n {vdd} 215.15n {vdd} 215.25n 0 217.25n 0 217.35n {vdd} 220.15n {vdd} 220.25n 0 222.25n 0 222.35n {vdd} 225.15n {vdd} 225.25n 0 227.25n 0 227.35n {vdd} 230.15n {vdd} 230.25n 0 232.25n 0 232.35n {vdd} 235.15n {vdd} 235.25n 0 237.25n 0 237.35n {vdd} 240.15n {vdd} 240.25n 0 242.25n 0 242.35n {vdd} 245.15n {vdd} 245.25n 0 247.25n 0 247.35n {vdd} 250.15n {vdd} 250.25n 0 252.25n 0 252.35n {vdd} 255.15n {vdd} 255.25n 0 257.25n 0 257.35n {vdd} 260.15n {vdd} 260.25n 0 262.25n 0 262.35n {vdd} 265.15n {vdd} 265.25n 0 267.25n 0 267.35n {vdd} 270.15n {vdd} 270.25n 0 272.25n 0 272.35n {vdd} 275.15n {vdd} 275.25n 0 277.25n 0 277.35n {vdd} 280.15n {vdd} 280.25n 0 282.25n 0 282.35n {vdd} 285.15n {vdd} 285.25n 0 287.25n 0 287.35n {vdd} 290.15n {vdd} 290.25n 0 292.25n 0 292.35n {vdd} 295.15n {vdd} 295.25n 0 297.25n 0 297.35n {vdd} 300.15n {vdd} 300.25n 0 302.25n 0 302.35n {vdd} 305.15n {vdd} 305.25n 0 307.25n 0 307.35n {vdd} 310.15n {vdd} 310.25n 0 312.25n 0 312.35n {vdd} 315.15n {vdd} 315.25n 0 317.25n 0 317.35n {vdd} 320.15n {vdd} 320.25n 0 322.25n 0 322.35n {vdd} 325.15n {vdd} 325.25n 0 327.25n 0 327.35n {vdd} 330.15n {vdd} 330.25n 0 332.25n 0 332.35n {vdd} 335.15n {vdd} 335.25n 0 337.25n 0 337.35n {vdd} 340.15n {vdd} 340.25n 0 342.25n 0 342.35n {vdd} 345.15n {vdd} 345.25n 0 347.25n 0 347.35n {vdd} 350.15n {vdd} 350.25n 0 352.25n 0 352.35n {vdd} 355.15n {vdd} 355.25n 0 357.25n 0 357.35n {vdd} 360.15n {vdd} 360.25n 0 362.25n 0 362.35n {vdd} 365.15n {vdd} 365.25n 0 367.25n 0 367.35n {vdd} 370.15n {vdd} 370.25n 0 372.25n 0 372.35n {vdd} 375.15n {vdd} 375.25n 0 377.25n 0 377.35n {vdd} 380.15n {vdd} 380.25n 0 382.25n 0 382.35n {vdd} 385.15n {vdd} 385.25n 0 387.25n 0 387.35n {vdd} 390.15n {vdd} 390.25n 0 392.25n 0 392.35n {vdd} 395.15n {vdd} 395.25n 0 397.25n 0 397.35n {vdd} 400.15n {vdd} 400.25n 0 402.25n 0 402.35n {vdd} 405.15n {vdd} 405.25n 0 407.25n 0 407.35n {vdd} 410.15n {vdd} 410.25n 0 412.25n 0 412.35n {vdd} 415.15n {vdd} 415.25n 0 417.25n 0 417.35n {vdd} 420.15n {vdd} 420.25n 0 422.25n 0 422.35n {vdd} 425.15n {vdd} 425.25n 0 427.25n 0 427.35n {vdd} 430.15n {vdd} 430.25n 0 432.25n 0 432.35n {vdd} 435.15n {vdd} 435.25n 0 437.25n 0 437.35n {vdd} 440.15n {vdd} 440.25n 0 442.25n 0 442.35n {vdd} 445.15n {vdd} 445.25n 0 447.25n 0 447.35n {vdd} 450.15n {vdd} 450.25n 0 452.25n 0 452.35n {vdd} 455.15n {vdd} 455.25n 0 457.25n 0 457.35n {vdd} 460.15n {vdd} 460.25n 0 462.25n 0 462.35n {vdd} 465.15n {vdd} 465.25n 0 467.25n 0 467.35n {vdd} 470.15n {vdd} 470.25n 0 472.25n 0 472.35n {vdd} 475.15n {vdd} 475.25n 0 477.25n 0 477.35n {vdd} 480.15n {vdd} 480.25n 0 482.25n 0 482.35n {vdd} 485.15n {vdd} 485.25n 0 487.25n 0 487.35n {vdd} 490.15n {vdd} 490.25n 0 492.25n 0 492.35n {vdd} 495.15n {vdd} 495.25n 0 497.25n 0 497.35n {vdd} 500.15n {vdd} 500.25n 0 502.25n 0 502.35n {vdd} 505.15n {vdd} 505.25n 0 507.25n 0 507.35n {vdd})
rck1b ck1b_s ck1b 100
vck2 ck2_s 0 pwl(0n 0 12.65n 0 12.75n {vdd} 14.75n {vdd} 14.85n 0 17.65n 0 17.75n {vdd} 19.75n {vdd} 19.85n 0 22.65n 0 22.75n {vdd} 24.75n {vdd} 24.85n 0 27.65n 0 27.75n {vdd} 29.75n {vdd} 29.85n 0 32.65n 0 32.75n {vdd} 34.75n {vdd} 34.85n 0 37.65n 0 37.75n {vdd} 39.75n {vdd} 39.85n 0 42.65n 0 42.75n {vdd} 44.75n {vdd} 44.85n 0 47.65n 0 47.75n {vdd} 49.75n {vdd} 49.85n 0 52.65n 0 52.75n {vdd} 54.75n {vdd} 54.85n 0 57.65n 0 57.75n {vdd} 59.75n {vdd} 59.85n 0 62.65n 0 62.75n {vdd} 64.75n {vdd} 64.85n 0 67.65n 0 67.75n {vdd} 69.75n {vdd} 69.85n 0 72.65n 0 72.75n {vdd} 74.75n {vdd} 74.85n 0 77.65n 0 77.75n {vdd} 79.75n {vdd} 79.85n 0 82.65n 0 82.75n {vdd} 84.75n {vdd} 84.85n 0 87.65n 0 87.75n {vdd} 89.75n {vdd} 89.85n 0 92.65n 0 92.75n {vdd} 94.75n {vdd} 94.85n 0 97.65n 0 97.75n {vdd} 99.75n {vdd} 99.85n 0 102.65n 0 102.75n {vdd} 104.75n {vdd} 104.85n 0 107.65n 0 107.75n {vdd} 109.75n {vdd} 109.85n 0 112.65n 0 112.75n {vdd} 114.75n {vdd} 114.85n 0 117.65n 0 117.75n {vdd} 119.75n {vdd} 119.85n 0 122.65n 0 122.75n {vdd} 124.75n {vdd} 124.85n 0 127.65n 0 127.75n {vdd} 129.75n {vdd} 129.85n 0 132.65n 0 132.75n {vdd} 134.75n {vdd} 134.85n 0 137.65n 0 137.75n {vdd} 139.75n {vdd} 139.85n 0 142.65n 0 142.75n {vdd} 144.75n {vdd} 144.85n 0 147.65n 0 147.75n {vdd} 149.75n {vdd} 149.85n 0 152.65n 0 152.75n {vdd} 154.75n {vdd} 154.85n 0 157.65n 0 157.75n {vdd} 159.75n {vdd} 159.85n 0 162.65n 0 162.75n {vdd} 164.75n {vdd} 164.85n 0 167.65n 0 167.75n {vdd} 169.75n {vdd} 169.85n 0 172.65n 0 172.75n {vdd} 174.75n {vdd} 174.85n 0 177.65n 0 177.75n {vdd} 179.75n {vdd} 179.85n 0 182.65n 0 182.75n {vdd} 184.75n {vdd} 184.85n 0 187.65n 0 187.75n {vdd} 189.75n {vdd} 189.85n 0 192.65n 0 192.75n {vdd} 194.75n {vdd} 194.85n 0 197.65n 0 197.75n {vdd} 199.75n {vdd} 199.85n 0 202.65n 0 202.75n {vdd} 204.75n {vdd} 204.85n 0 207.65n 0 207.75n {vdd} 209.75n {vdd} 209.85n 0 212.65n 0 212.75n {vdd} 214.75n {vdd} 214.85n 0 217.65n 0 217.75n {vdd} 219.75n {vdd} 219.85n 0 222.65n 0 222.75n {vdd} 224.75n {vdd} 224.85n 0 227.65n 0 227.75n {vdd} 229.75n {vdd} 229.85n 0 232.65n 0 232.75n {vdd} 234.75n {vdd} 234.85n 0 237.65n 0 237.75n {vdd} 239.75n {vdd} 239.85n 0 242.65n 0 242.75n {vdd} 244.75n {vdd} 244.85n 0 247.65n 0 247.75n {vdd} 249.75n {vdd} 249.85n 0 252.65n 0 252.75n {vdd} 254.75n {vdd} 254.85n 0 257.65n 0 257.75n {vdd} 259.75n {vdd} 259.85n 0 262.65n 0 262.75n {vdd} 264.75n {vdd} 264.85n 0 267.65n 0 267.75n {vdd} 269.75n {vdd} 269.85n 0 272.65n 0 272.75n {vdd} 274.75n {vdd} 274.85n 0 277.65n 0 277.75n {vdd} 279.75n {vdd} 279.85n 0 282.65n 0 282.75n {vdd} 284.75n {vdd} 284.85n 0 287.65n 0 287.75n {vdd} 289.75n {vdd} 289.85n 0 292.65n 0 292.75n {vdd} 294.75n {vdd} 294.85n 0 297.65n 0 297.75n {vdd} 299.75n {vdd} 299.85n 0 302.65n 0 302.75n {vdd} 304.75n {vdd} 304.85n 0 307.65n 0 307.75n {vdd} 309.75n {vdd} 309.85n 0 312.65n 0 312.75n {vdd} 314.75n {vdd} 314.85n 0 317.65n 0 317.75n {vdd} 319.75n {vdd} 319.85n 0 322.65n 0 322.75n {vdd} 324.75n {vdd} 324.85n 0 327.65n 0 327.75n {vdd} 329.75n {vdd} 329.85n 0 332.65n 0 332.75n {vdd} 334.75n {vdd} 334.85n 0 337.65n 0 337.75n {vdd} 339.75n {vdd} 339.85n 0 342.65n 0 342.75n {vdd} 344.75n {vdd} 344.85n 0 347.65n 0 347.75n {vdd} 349.75n {vdd} 349.85n 0 352.65n 0 352.75n {vdd} 354.75n {vdd} 354.85n 0 357.65n 0 357.75n {vdd} 359.75n {vdd} 359.85n 0 362.65n 0 362.75n {vdd} 364.75n {vdd} 364.85n 0 367.65n 0 367.75n {vdd} 369.75n {vdd} 369.85n 0 372.65n 0 372.75n {vdd} 374.75n {vdd} 374.85n 0 377.65n 0 377.75n {vdd} 379.75n {vdd} 379.85n 0 382.65n 0 382.75n {vdd} 384.75n {vdd} 384.85n 0 387.65n 0 387.75n {vdd} 389.75n {vdd} 389.85n 0 392.65n 0 392.75n {vdd} 394.75n {vdd} 394.85n 0 397.65n 0 397.75n {vdd} 399.75n {vdd} 399.85n 0 402.65n 0 402.75n {vdd} 404.75n {vdd} 404.85n 0 407.65n 0 407.75n {vdd} 409.75n {vdd} 409.85n 0 412.65n 0 412.75n {vdd} 414.75n {vdd} 414.85n 0 417.65n 0 417.75n {vdd} 419.75n {vdd} 419.85n 0 422.65n 0 422.75n {vdd} 424.75n {vdd} 424.85n 0 427.65n 0 427.75n {vdd} 429.75n {vdd} 429.85n 0 432.65n 0 432.75n {vdd} 434.75n {vdd} 434.85n 0 437.65n 0 437.75n {vdd} 439.75n {vdd} 439.85n 0 442.65n 0 442.75n {vdd} 444.75n {vdd} 444.85n 0 447.65n 0 447.75n {vdd} 449.75n {vdd} 449.85n 0 452.65n 0 452.75n {vdd} 454.75n {vdd} 454.85n 0 457.65n 0 457.75n {vdd} 459.75n {vdd} 459.85n 0 462.65n 0 462.75n {vdd} 464.75n {vdd} 464.85n 0 467.65n 0 467.75n {vdd} 469.75n {vdd} 469.85n 0 472.65n 0 472.75n {vdd} 474.75n {vdd} 474.85n 0 477.65n 0 477.75n {vdd} 479.75n {vdd} 479.85n 0 482.65n 0 482.75n {vdd} 484.75n {vdd} 484.85n 0 487.65n 0 487.75n {vdd} 489.75n {vdd} 489.85n 0 492.65n 0 492.75n {vdd} 494.75n {vdd} 494.85n 0 497.65n 0 497.75n {vdd} 499.75n {vdd} 499.85n 0 502.65n 0 502.75n {vdd} 504.75n {vdd} 504.85n 0 507.65n 0 507.75n {vdd} 509.75n {vdd} 509.85n 0)
rck2 ck2_s ck2 100
vck2b ck2b_s 0 pwl(0n {vdd} 12.65n {vdd} 12.75n 0 14.75n 0 14.85n {vdd} 17.65n {vdd} 17.75n 0 19.75n 0 19.85n {vdd} 22.65n {vdd} 22.75n 0 24.75n 0 24.85n {vdd} 27.65n {vdd} 27.75n 0 29.75n 0 29.85n {vdd} 32.65n {vdd} 32.75n 0 34.75n 0 34.85n {vdd} 37.65n {vdd} 37.75n 0 39.75n 0 39.85n {vdd} 42.65n {vdd} 42.75n 0 44.75n 0 44.85n {vdd} 47.65n {vdd} 47.75n 0 49.75n 0 49.85n {vdd} 52.65n {vdd} 52.75n 0 54.75n 0 54.85n {vdd} 57.65n {vdd} 57.75n 0 59.75n 0 59.85n {vdd} 62.65n {vdd} 62.75n 0 64.75n 0 64.85n {vdd} 67.65n {vdd} 67.75n 0 69.75n 0 69.85n {vdd} 72.65n {vdd} 72.75n 0 74.75n 0 74.85n {vdd} 77.65n {vdd} 77.75n 0 79.75n 0 79.85n {vdd} 82.65n {vdd} 82.75n 0 84.75n 0 84.85n {vdd} 87.65n {vdd} 87.75n 0 89.75n 0 89.85n {vdd} 92.65n {vdd} 92.75n 0 94.75n 0 94.85n {vdd} 97.65n {vdd} 97.75n 0 99.75n 0 99.85n {vdd} 102.65n {vdd} 102.75n 0 104.75n 0 104.85n {vdd} 107.65n {vdd} 107.75n 0 109.75n 0 109.85n {vdd} 112.65n {vdd} 112.75n 0 114.75n 0 114.85n {vdd} 117.65n {vdd} 117.75n 0 119.75n 0 119.85n {vdd} 122.65n {vdd} 122.75n 0 124.75n 0 124.85n {vdd} 127.65n {vdd} 127.75n 0 129.75n 0 129.85n {vdd} 132.65n {vdd} 132.75n 0 134.75n 0 134.85n {vdd} 137.65n {vdd} 137.75n 0 139.75n 0 139.85n {vdd} 142.65n {vdd} 142.75n 0 144.75n 0 144.85n {vdd} 147.65n {vdd} 147.75n 0 149.75n 0 149.85n {vdd} 152.65n {vdd} 152.75n 0 154.75n 0 154.85n {vdd} 157.65n {vdd} 157.75n 0 159.75n 0 159.85n {vdd} 162.65n {vdd} 162.75n 0 164.75n 0 164.85n {vdd} 167.65n {vdd} 167.75n 0 169.75n 0 169.85n {vdd} 172.65n {vdd} 172.75n 0 174.75n 0 174.85n {vdd} 177.65n {vdd} 177.75n 0 179.75n 0 179.85n {vdd} 182.65n {vdd} 182.75n 0 184.75n 0 184.85n {vdd} 187.65n {vdd} 187.75n 0 189.75n 0 189.85n {vdd} 192.65n {vdd} 192.75n 0 194.75n 0 194.85n {vdd} 197.65n {vdd} 197.75n 0 199.75n 0 199.85n {vdd} 202.65n {vdd} 202.75n 0 204.75n 0 204.85n {vdd} 207.65n {vdd} 207.75n 0 209.75n 0 209.85n {vdd} 212.65n {vdd} 212.75n 0 214.75n 0 214.85n {vdd} 217.65n {vdd} 217.75n 0 219.75n 0 219.85n {vdd} 222.65n {vdd} 222.75n 0 224.75n 0 224.85n {vdd} 227.65n {vdd} 227.75n 0 229.75n 0 229.85n {vdd} 232.65n {vdd} 232.75n 0 234.75n 0 234.85n {vdd} 237.65n {vdd} 237.75n 0 239.75n 0 239.85n {vdd} 242.65n {vdd} 242.75n 0 244.75n 0 244.85n {vdd} 247.65n {vdd} 247.75n 0 249.75n 0 249.85n {vdd} 252.65n {vdd} 252.75n 0 254.75n 0 254.85n {vdd} 257.65n {vdd} 257.75n 0 259.75n 0 259.85n {vdd} 262.65n {vdd} 262.75n 0 264.75n 0 264.85n {vdd} 267.65n {vdd} 267.75n 0 269.75n 0 269.85n {vdd} 272.65n {vdd} 272.75n 0 274.75n 0 274.85n {vdd} 277.65n {vdd} 277.75n 0 279.75n 0 279.85n {vdd} 282.65n {vdd} 282.75n 0 284.75n 0 284.85n {vdd} 287.65n {vdd} 287.75n 0 289.75n 0 289.85n {vdd} 292.65n {vdd} 292.75n 0 294.75n 0 294.85n {vdd} 297.65n {vdd} 297.75n 0 299.75n 0 299.85n {vdd} 302.65n {vdd} 302.75n 0 304.75n 0 304.85n {vdd} 307.65n {vdd} 307.75n 0 309.75n 0 309.85n {vdd} 312.65n {vdd} 312.75n 0 314.75n 0 314.85n {vdd} 317.65n {vdd} 317.75n 0 319.75n 0 319.85n {vdd} 322.65n {vdd} 322.75n 0 324.75n 0 324.85n {vdd} 327.65n {vdd} 327.75n 0 329.75n 0 329.85n {vdd} 332.65n {vdd} 332.75n 0 334.75n 0 334.85n {vdd} 337.65n {vdd} 337.75n 0 339.75n 0 339.85n {vdd} 342.65n {vdd} 342.75n 0 344.75n 0 344.85n {vdd} 347.65n {vdd} 347.75n 0 349.75n 0 349.85n {vdd} 352.65n {vdd} 352.75n 0 354.75n 0 354.85n {vdd} 357.65n {vdd} 357.75n 0 359.75n 0 359.85n {vdd} 362.65n {vdd} 362.75n 0 364.75n 0 364.85n {vdd} 367.65n {vdd} 367.75n 0 369.75n 0 369.85n {vdd} 372.65n {vdd} 372.75n 0 374.75n 0 374.85n {vdd} 377.65n {vdd} 377.75n 0 379.75n 0 379.85n {vdd} 382.65n {vdd} 382.75n 0 384.75n 0 384.85n {vdd} 387.65n {vdd} 387.75n 0 389.75n 0 389.85n {vdd} 392.65n {vdd} 392.75n 0 394.75n 0 394.85n {vdd} 397.65n {vdd} 397.75n 0 399.75n 0 399.85n {vdd} 402.65n {vdd} 402.75n 0 404.75n 0 404.85n {vdd} 407.65n {vdd} 407.75n 0 409.75n 0 409.85n {vdd} 412.65n {vdd} 412.75n 0 414.75n 0 414.85n {vdd} 417.65n {vdd} 417.75n 0 419.75n 0 419.85n {vdd} 422.65n {vdd} 422.75n 0 424.75n 0 424.85n {vdd} 427.65n {vdd} 427.75n 0 429.75n 0 429.85n {vdd} 432.65n {vdd} 432.75n 0 434.75n 0 434.85n {vdd} 437.65n {vdd} 437.75n 0 439.75n 0 439.85n {vdd} 442.65n {vdd} 442.75n 0 444.75n 0 444.85n {vdd} 447.65n {vdd} 447.75n 0 449.75n 0 449.85n {vdd} 452.65n {vdd} 452.75n 0 454.75n 0 454.85n {vdd} 457.65n {vdd} 457.75n 0 459.75n 0 459.85n {vdd} 462.65n {vdd} 462.75n 0 464.75n 0 464.85n {vdd} 467.65n {vdd} 467.75n 0 469.75n 0 469.85n {vdd} 472.65n {vdd} 472.75n 0 474.75n 0 474.85n {vdd} 477.65n {vdd} 477.75n 0 479.75n 0 479.85n {vdd} 482.65n {vdd} 482.75n 0 484.75n 0 484.85n {vdd} 487.65n {vdd} 487.75n 0 489.75n 0 489.85n {vdd} 492.65n {vdd} 492.75n 0 494.75n 0 494.85n {vdd} 497.65n {vdd} 497.75n 0 499.75n 0 499.85n {vdd} 502.65n {vdd} 502.75n 0 504.75n 0 504.85n {vdd} 507.65n {vdd} 507.75n 0 509.75n 0 509.85n {vdd})
rck2b ck2b_s ck2b 100
vt1 t1_s 0 pwl(0n {vdd} 351.45n {vdd} 351.55n 0 386.45n 0 386.55n {vdd})
rt1 t1_s t1 100
vt2 t2_s 0 pwl(0n {vdd} 351.45n {vdd} 351.55n 0 386.45n 0 386.55n {vdd})
rt2 t2_s t2 100
vt3 t3_s 0 pwl(0n {vdd} 351.45n {vdd} 351.55n 0 386.45n 0 386.55n {vdd})
rt3 t3_s t3 100
vt4 t4_s 0 pwl(0n {vdd} 351.45n {vdd} 351.55n 0 386.45n 0 386.55n {vdd})
rt4 t4_s t4 100
vt5 t5_s 0 pwl(0n {vdd} 186.45n {vdd} 186.55n 0 251.45n 0 251.55n {vdd} 351.45n {vdd} 351.55n 0 386.45n 0 386.55n {vdd})
rt5 t5_s t5 100
vt6 t6_s 0 pwl(0n {vdd} 186.45n {vdd} 186.55n 0 251.45n 0 251.55n {vdd} 351.45n {vdd} 351.55n 0 386.45n 0 386.55n {vdd})
rt6 t6_s t6 100
vt7 t7_s 0 pwl(0n {vdd} 186.45n {vdd} 186.55n 0 251.45n 0 251.55n {vdd} 351.45n {vdd} 351.55n 0 386.45n 0 386.55n {vdd})
rt7 t7_s t7 100
vt8 t8_s 0 pwl(0n {vdd} 51.45n {vdd} 51.55n 0 86.45n 0 86.55n {vdd} 151.45n {vdd} 151.55n 0 251.45n 0 251.55n {vdd} 351.45n {vdd} 351.55n 0 386.45n 0 386.55n {vdd})
rt8 t8_s t8 100
vt9 t9_s 0 pwl(0n {vdd} 51.45n {vdd} 51.55n 0 86.45n 0 86.55n {vdd} 151.45n {vdd} 151.55n 0 251.45n 0 251.55n {vdd} 351.45n {vdd} 351.55n 0 451.45n 0 451.55n {vdd})
rt9 t9_s t9 100
vt10 t10_s 0 pwl(0n 0 251.45n 0 251.55n {vdd} 286.45n {vdd} 286.55n 0 451.45n 0 451.55n {vdd})
rt10 t10_s t10 100
vt11 t11_s 0 pwl(0n 0 451.45n 0 451.55n {vdd})
rt11 t11_s t11 100
vt12 t12_s 0 pwl(0n 0 451.45n 0 451.55n {vdd})
rt12 t12_s t12 100
vt13 t13_s 0 pwl(0n 0 451.45n 0 451.55n {vdd})
rt13 t13_s t13 100
vt14 t14_s 0 pwl(0n 0 451.45n 0 451.55n {vdd} 486.45n {vdd} 486.55n 0)
rt14 t14_s t14 100
vovr ovr 0 0
vovrb ovrb 0 {vdd}
vovp ovp 0 0
vovnb ovnb 0 {vdd}

xsha vdd 0 vinp vinn rop ron vop von dacp dacn vcm vcmo ib sap san a_smp a_smpb a_top a_topb az azb
+ a_hold a_holdb a_rst a_rstb b_smp b_smpb b_tie b_tieb b_hold b_holdb b_rst b_rstb ck1 ck1b ck2 ck2b sha
xdac vdd 0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 ovr ovrb ovp ovnb tap2 tap4 tap6 tap8 tap10 tap12 tap14 tap16 tap18 tap20 tap22 tap24 tap26 tap28 tap30 dacp dacn sha_dac

* sub-adc input through its selection switch, residue amplifier gates
xselp sap a_smp subp 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xselpp sap a_smpb subp vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xseln san a_smp subn 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xselnp san a_smpb subn vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
csubp subp 0 0.3p
csubn subn 0 0.3p
cresp vop 0 80f
cresn von 0 80f

* the cmfb gate starts near its settled level; frame 0 finishes the job
.ic v(xsha.xota.cmc)=0.83

.control
* one thread a run: ngspice's OpenMP default is two threads, the second spinning while idle
set num_threads=1
save vop von @m.xsha.xota.xm3.msky130_fd_pr__pfet_01v8[id] @m.xsha.xota.xm4.msky130_fd_pr__pfet_01v8[id] @m.xsha.xota.xm7.msky130_fd_pr__pfet_01v8[id] @m.xsha.xota.xm8.msky130_fd_pr__pfet_01v8[id] @m.xsha.xota.xm17.msky130_fd_pr__pfet_01v8[id] @m.xsha.xota.xm18.msky130_fd_pr__pfet_01v8[id]
tran 0.1n 510n

* bank a after 30 ns of hold, at the sampling edge of bank b; bank b after 20 ns
let vd = v(vop)-v(von)
meas tran hold_a_v find vd at=185n
let err = 1000*(hold_a_v - (-0.0400))
echo "hold_err_mv = $&err"
meas tran hold_a_v find vd at=285n
let err = 1000*(hold_a_v - (0.0300))
echo "hold_err_mv = $&err"
meas tran hold_a_v find vd at=385n
let err = 1000*(hold_a_v - (0.0100))
echo "hold_err_mv = $&err"
meas tran hold_a_v find vd at=485n
let err = 1000*(hold_a_v - (0.0700))
echo "hold_err_mv = $&err"
meas tran hold_b_v find vd at=210n
let err = 1000*(hold_b_v - (-0.0200))
echo "hold_err_b_mv = $&err"
meas tran hold_b_v find vd at=310n
let err = 1000*(hold_b_v - (0.0400))
echo "hold_err_b_mv = $&err"
meas tran hold_b_v find vd at=410n
let err = 1000*(hold_b_v - (-0.0200))
echo "hold_err_b_mv = $&err"
meas tran hold_b_v find vd at=510n
let err = 1000*(hold_b_v - (-0.0400))
echo "hold_err_b_mv = $&err"

let iota = abs(@m.xsha.xota.xm3.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xsha.xota.xm4.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xsha.xota.xm7.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xsha.xota.xm8.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xsha.xota.xm17.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xsha.xota.xm18.msky130_fd_pr__pfet_01v8[id])
meas tran iota_avg avg iota from=110n to=510n
let iota_ma = iota_avg*1000
print iota_ma
.endc
.end
