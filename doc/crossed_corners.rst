Crossed corners
===============

The locked corners are tt (1.8 V, 27 C), ss (1.71 V, 0 C, resistors and capacitors high) and ff (1.89 V, 85 C, resistors and capacitors low), and the rows that ask for it run at 0 and 85 C at each.
The specification's ranges (1.71 to 1.89 V, 0 to 85 C, and the kit's process and passive corners, which are independent) allow crossings that these leave out.
``make crossed`` runs every block bench once at them, outside CI, through ``signoff sim`` on benches/crossed.toml, which adds the corners below to the converter's configuration and keeps its rows:

============ ======= ======== ====== ========================================================
Corner       Process Supply   Temp   Passives
============ ======= ======== ====== ========================================================
ss_hot       ss      1.71 V   85 C   high
ss_hv        ss      1.89 V   0 C    high
ff_lv        ff      1.71 V   85 C   low
ss_rc_low    ss      1.71 V   0 C    low
ff_rc_high   ff      1.89 V   85 C   high
sf           sf      1.8 V    27 C   typical
fs           fs      1.8 V    27 C   typical
============ ======= ======== ====== ========================================================

A row that asks for 0 and 85 C runs at both at each of these corners, whatever the corner's own temperature.
The benches are the eleven deck benches of the blocks: bias_dc, startup, drv_tran, loops_ac, erramp_ac, resamp_dc, resamp_ac, sha_stb, sha_tran, gain_tran and subadc_tran.
The converter's command benches (cal, conv_dc, conv_sine) were not run at these corners.

Results
-------

Run: ``make crossed`` on commit 8701bf1 (7 corners, 112 bench runs, none failed to run).
Every bench ran to its end at every corner; drv_tran, bias_dc, sha_tran and gain_tran, which have no rows, printed all their figures.
The table gives each row's worst figure over the crossed corners; where it misses, the figures that miss.

===================== ============ ============================== =============================================================
Row                   Limit        Worst (where)                  Misses
===================== ============ ============================== =============================================================
resamp_bandwidth      >= 50 MHz    49.25 (ss_hv, 85 C)            ss_hv 85 C (51.43 at 0 C); ff_rc_high 50.24 at 85 C is met
resamp_cmfb_stability >= 45 deg    56.15 (ss_rc_low, 0 C)
sha_phase_margin      >= 60 deg    89.17 (ss_rc_low, 85 C)
sha_cm_stability      >= 45 deg    80.06 (fs, 0 C)
sha_az_stability      >= 45 deg    74.21 (ss_rc_low, 0 C)
sha_headroom          >= 50 mV     21.56 (ss_rc_low, 0 C)         ss_rc_low 0 C: the OTA's PMOS tail (69.52 at 85 C)
startup               <= 2000 ns   1018.7 (sf)
startup_levels        0            0
subadc_thresholds     <= 8 mV      10.79 (ff_lv)                  ff_lv 10.79, fs 10.27, ff_rc_high 8.47
subadc_aperture       <= 10 mV     15.57 (ss_rc_low)              ss_rc_low 15.57, ss_hot 15.04
comparator_decision   <= 1.5 ns    1.522 (ss_rc_low)              ss_rc_low 1.522
resamp_headroom       >= 100 mV    88.77 (ss_rc_low, 0 C)         ss_rc_low 88.77 (0 C) and 98.57 (85 C), fs 90.07 (0 C)
resamp_cmfb_headroom  >= 100 mV    174.05 (ss_rc_low, 0 C)
resamp_linearity      <= 1%        1.575 (ff_lv, 85 C)            11 of 14 points, 1.004 to 1.575; met at fs (0.930, 0.990) and ss_hv 0 C (0.958)
bias_loop             <= -3 dB     -4.71 (ss_rc_low, 85 C)
erramp_az_stability   >= 45 deg    58.95 (sf, 0 C)
erramp_gain           >= 45 dB     47.42 (ff_lv, 85 C)
===================== ============ ============================== =============================================================

What failed, and what was done
------------------------------

- sha_headroom at ss with low passives: the bias cell gives 23.8 uA there (16 to 19.5 uA at ss with the passives high), and in the first run, on the circuits of commit 86311e7, the OTA's NMOS cascodes were 6.6 mV inside triode at 85 C (headroom_mv -6.56) while the sinks under them kept 308 mV.
  Mended: the diode that sets the cascodes' gate is 0.8 um wide in place of 0.6 um (doc/design_notes.rst, "OTA cascodes with low passives"); the cascodes now keep 111 mV there and the sinks at least 90 mV at any corner.
  The OTA's PMOS tail keeps 21.6 mV above saturation at 0 C there, in saturation but under the row's 50 mV; it is listed.
- The other misses are listed in signoff/pending under crossed_corners, unmended: resamp_bandwidth at ss, 1.89 V, 85 C; resamp_headroom and comparator_decision at ss with low passives, resamp_headroom at fs, 0 C; and the rows already open at the locked corners (subadc_thresholds, subadc_aperture, resamp_linearity), which the crossings take further.
- No block stopped working otherwise: start-up reached its levels everywhere, and every loop kept its margin.

The crossings are not kept as rows of the converter's configuration: the sign-off tool runs every row at every corner that the configuration names, so a crossed corner there would run the servo and conversion benches at it too, beyond CI's time.
