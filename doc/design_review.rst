Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, each looking for one class of fault: ordinary operation (O), limits, errors and mode changes (L), and budgets (B).
A second reading of the plan and the specification added the cases C1 to C5.
The first transistor cut was then read netlist by netlist and run, which gave the findings R1 to R12, a reading of the revised plan added V1 to V4, and a closed-loop run of the converter on transistors added T1.
Each row gives the failing case, its severity, the fix and the test or run that covers it.
A row whose test needs a part that is not built yet is listed in ``signoff/pending``.

Severity: *blocks* means the converter or a row fails outright; *margin* means a budget closes only with the fix.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - In a calibration frame the comparators see the sampled +1 level and set D1 = +1, the DAC follows and the bank holds 0 in both frames, so the servo runs the gain to its top.
     - blocks
     - adc_ctrl overrides sha_dac for the whole calibration frame (+-1 in S, 0 in C1), registered at the frame boundary, and masks the comparator code.
     - cal (the sampled DAC steps are checked to be +1 then -1 before a gain is computed); the logic testbench is pending.
   * - O2
     - Comparators fired on the edge that opens the sampling bank would put their kickback into the sampled charge, nonlinear in the residue.
     - blocks
     - phase_drv delays the comparator edge by about 0.4 ns (drv_tran prints tcmp_ns); the holding bank lets go only at the falling edge, after the decision.
     - drv_tran, conv_dc, conv_sine
   * - O3
     - Storage capacitors that load the amplifier only in calibration change its settling, so the servo corrects a gain that conversion never sees.
     - blocks
     - The storage capacitors equal Cs and sit behind switches equal to bank B's input switch; their summing nodes open at R(15) with bank B's top plates.
     - cal, gain_trimmed
   * - O4
     - At ff, 85 C the input pair's drain-source voltage at -VR output falls below saturation at the points where the servo takes its secant.
     - blocks
     - The OTA's output common mode is 0.8 V, the amplifier's output 0.9 V, and the split tails are sized for low saturation voltage.
     - cal and resamp_ac at 0 and 85 C
   * - O5
     - The stage offset was missing from the redundancy budget.
     - margin
     - A budget line; the OTA auto-zeroes on bank A's top plates in S.
     - conv_dc; inl_mismatch (model) is pending.
   * - L1
     - A fixed point taken while the common modes still move reads common-mode drift as vctrl; uic leaves extracted gate pieces at 0 V.
     - blocks
     - Warm-up frames with cal low before every pair; vctrl changes are taken between update windows; every .ic without uic. The plan's rule of 0.1 mV a frame is not met in a bench's time: the OTA's output common mode keeps drifting 0.1 to 0.4 mV a frame for tens of frames, so the benches accept 0.5 mV a frame and print the drift (listed as open).
     - cal and conv benches (warmup_ns, warmup_drift_mv), startup
   * - L2
     - Interpolation between starts 100 mV apart on a curved step puts the point mV away, and compression makes a ringing loop read below 1.
     - blocks
     - Secant steps until the bracket is within +-10 mV, the loop factor from that bracket, acceptance by the remaining change per update, and a sign check on every start.
     - tests/test_servo.py (known loops, a curved one and a ringing one), servo_stability
   * - L3
     - A five-transistor error amplifier of 30 to 40 dB settles with an input error (vctrl - Vo0)/A.
     - blocks
     - The error amplifier auto-zeroes with its non-inverting gate at vctrl, so its output starts each update at vctrl and Vo0 follows vctrl.
     - cal, gain_trimmed at every corner
   * - L4
     - At ss, 0 C the degeneration MOS turns on only near the middle of the error amplifier's swing, so the servo has little authority there.
     - blocks
     - The range runs from the MOS's turn-on (dG/dvctrl at a third of its peak) to the error amplifier's top, both measured in one run; the trim centres the settling point in it.
     - vctrl_window (cal prints range_low, range_high and dgain_dvctrl)
   * - L5
     - The update was lost when cal fell after a pair, never came in a two-frame blanking, and a stopped clock could leave the filter switch closed.
     - margin
     - The update is in C2 of the pair's own second frame; pairs start on a frame boundary, restart when cal rises, and are dropped when cal is low at their second frame; rst_n opens the filter switch.
     - The logic testbench (cal high for 1, 2 and 3 frames, cal falling in every phase) is pending.
   * - B1
     - Each command run repeated a trim search and a long fixed point, 290 to 530 CPU-minutes in all, and a clocked 100 us hold is 1000 frames.
     - margin
     - The trim is interpolated from two codes; the hold runs with the clock stopped; CPU time per frame is measured and each bench's minutes set from it.
     - CI's printed bench times
   * - B2
     - No storage capacitor size met both the 0.1% ratio and the error amplifier's offset divided by the network's attenuation.
     - blocks
     - Equal load as in O3; the error amplifier is auto-zeroed on its input capacitors, so its offset is not divided by the attenuation.
     - gain_trimmed_mismatch
   * - B3
     - String segment mismatch of a minimum res_high_po gave DAC level errors of 2.2 LSB.
     - blocks
     - Segments of about 215 um2 (sigma 0.2%), the middle four of 0.1%.
     - inl_mismatch and gain_trimmed_mismatch; the model is pending.
   * - B4
     - Each pair carries 0.16 to 0.19% rms of gain noise, which a loop factor near 1 passes to the gain; no transient shows it.
     - margin
     - The design aims at a loop factor of 0.1 or less; the model's update carries the per-pair noise.
     - servo_stability and the project row loop_factor_noise (C5); the model is pending.
   * - B5
     - With 1/gm a large share of the gain-setting resistance and a fixed bias current, the gain falls 4 to 10% from 27 to 85 C.
     - margin
     - The tails come from a constant-gm bias on res_high_po, so 1/gm tracks the resistors; trim steps of 1% or less.
     - vctrl_window at 0 and 85 C
   * - C1
     - cal falls at tick 10 of a pair's second frame and clk stops at tick 17, with the filter switch closed, so the error amplifier drives vctrl open loop for the whole stop.
     - blocks
     - clk may stop only after the first valid pulse that follows the fall of cal (stated at the pin).
     - The logic testbench's check that the filter switch is then open is pending.
   * - C2
     - A model with no frequency-dependent input path reports the same SNDR at 1 and 4.9 MHz, hiding a weak bootstrap at ss.
     - blocks
     - The model must take the sampling network's signal-dependent gain and delay and the comparator edge delay from transistor runs at each corner.
     - Pending with the model.
   * - C3
     - The hold row is measured with the clock stopped, while in use vctrl is held for about 1000 converting frames.
     - margin
     - cal measures vctrl's change over converting frames after the final pair and uses 1000 times that per-frame change where it exceeds the stopped-clock droop.
       The case holds for this design: vctrl falls 156 to 209 uV a converting frame against a stopped-clock droop of 0.03 to 0.07 mV in 100 us, and the row is open.
     - gain_after_hold (cal prints converting_uv_per_frame and hold_droop_mv)
   * - C4
     - The gain is read from calibration residues only, so a difference between calibration and conversion timing or reset stays unseen.
     - margin
     - Every storage capacitor is reset before it samples, and it is sampled at R(15) like bank B.
     - The suggested check, the gain from bank B's residues in conversion timing with D1 forced to +-1, needs a D1 override in the logic and is pending.
   * - C5
     - A loop factor that passes its row (up to 1) can break the gain limit through update noise that no transient shows.
     - margin
     - A project row limits cal.loop_factor to 0.1.
     - loop_factor_noise
   * - R1
     - tt, +0.70 V: after 37.5 ns of reset the comparators' tails float up and draw about 15 fC/V each from the shared nodes behind sub_mux; comparator 14 sees -101 mV for +52 mV, so D1 = 5 for 7 and the codes clip at 129 and 895.
     - blocks
     - A track-and-hold (cmp_th) on each comparator's four inputs, opened by phase_drv's trk before the delayed comparator edge, and an lvt sub_mux.
     - subadc_tran at the converter's cadence through the real input path (rows subadc_thresholds and subadc_aperture, both still open at one corner), conv_sine (conversion_typical), conv_dc
   * - R2
     - ss, 0 C, 1.71 V: the comparators' SR latch reaches 0.77 of the supply 3 ns after the edge and falls back at reset; the bubbled code joins two taps in sha_dac and loads the string.
     - blocks
     - An output latch that completes within 1.5 ns at ss, and a tap tree that selects one tap a side for any thermometer code.
     - subadc_tran (decision time, row comparator_decision); the tap tree is still the first cut's (signoff/pending, tap_tree)
   * - R3
     - ss, 0 C: the calibration override's own NMOS switches pass tap18 through 10.3 kohm, the sampled step is 8% short, and calibration does not see conversion's DAC path.
     - blocks
     - The override forces the thermometer code of +1, 0 and -1 onto the conversion's tap tree.
     - cal prints the sampled step against the taps (step_error_pct, 0.22% at ss, 0 C)
   * - R4
     - The hold was read at F(0) of the first converting frame, where the degeneration MOS's gate-channel coupling steps vctrl by about 5 mV; read so, vctrl fell 156 to 209 uV a frame.
     - blocks
     - vctrl's change a converting frame is fitted over converting frames at one tick away from edges, with its standard error, against the stopped-clock droop.
     - cal (converting_uv_per_frame), gain_after_hold
   * - R5
     - The secant search took 4 to 9 sequential runs a point and cal was stopped by a time limit in CI; at default tolerances two pairs at one vctrl read 0.19% apart, so a single-difference acceptance of 0.05% passed by chance.
     - blocks
     - Two closed-loop side runs a point, a line fitted to every update, acceptance from the standard error of the settling point, defined starts for the servo's floating nodes, tolerances from a convergence study, CPU time from the operating system.
     - the fitting code's tests, doc/convergence.rst, CI's printed CPU minutes
   * - R6
     - The error amplifier's gates auto-zero to vctrl, so its input common mode follows vctrl and its gain falls from 34.6 dB at 1.2 V to 3 dB at 1.4 V (ss, 0 C); A times alpha of 45 dB held nowhere.
     - margin
     - An NMOS pair under lvt cascodes with long PMOS loads, whose gain through the input capacitors holds 51.5 to 59.1 dB from 0.9 to 1.3 V; the servo's range ends where that gain falls below 45 dB, or at the output top if lower.
     - erramp_ac (erramp_gain), loops_ac (erramp_az_stability), cal (range_high, erramp_gain_top)
   * - R7
     - The residue amplifier's split tails kept 7 to 32 mV above saturation at +-VR output, its CMFB tail was in triode at ff, 85 C, and its transfer departed 1.07 to 1.5% of VR from the +-VR secant.
     - margin
     - Wider tails, mirrors and input pair, an lvt CMFB pair, loads three times as wide; rows of the project's own for the margins and the secant deviation.
     - resamp_dc (resamp_headroom and resamp_cmfb_headroom met; resamp_linearity still open at 0.99 to 1.22%)
   * - R8
     - sha_stb ran on an ideal bias, an ideal string, forced CMFB and an 80 fF stand-in for the residue amplifier, never in bank B's hold or in auto-zero; the OTA's tail was in triode at ss, 0 C in bank B's hold.
     - margin
     - sha_stb on the bias cell, ref_string, the residue amplifier and the sub-ADC, in both hold states and in auto-zero, with the loop gain and the OTA's headroom printed; a wider tail mirror and input pair.
     - sha_stb (sha_phase_margin, sha_cm_stability, sha_az_stability, sha_headroom)
   * - R9
     - startup only checked that waveforms stopped moving, so a bias left at zero current passed; no run showed the bias loop's or the error amplifier's auto-zero loop's stability.
     - rule
     - startup checks the final bias currents and common modes against bands; loops_ac breaks both loops at a gate.
     - startup_levels and the planted fault bias_no_startup, loops_ac (bias_loop, erramp_az_stability)
   * - R10
     - The logic drove sha_dac's override gates directly; resamp, erramp and sub_mux had no wire loads; resamp_ac inferred its CMFB margin from a closed-loop transfer, used vctrl points above the range and an ideal 1.2 pF load.
     - rule
     - ovp and ovn through phase_drv; wire loads; resamp_ac into bank B, the calibration switches and the tracking sub-ADC, with the common-mode loop broken at the CMFB gate.
     - resamp_ac; its vctrl points are still fixed (0.98, 1.10 and 1.22 V), not each corner's own range and trim (signoff/pending, resamp_range)
   * - R11
     - The pending list, design notes, datasheet and power figure did not say what the runs showed.
     - rule
     - The record follows the runs, and each figure names its run.
     - this review at each landing
   * - R12
     - Every leaf schematic is a grid of labelled devices with no wires.
     - style
     - Devices placed by function and wired, labels only at ports and long nets.
     - reading the cells; sha_dac and phase_drv are drawn by their scripts (tools/)
   * - V1
     - Each side of the residue amplifier drives 14 hold capacitors of 32 fF through sub_mux, about 0.47 pF more, which takes ss, 85 C to about 50 MHz.
     - blocks
     - Hold capacitors sized against the bandwidth; resamp_ac loads the amplifier with the sub-ADC as it tracks.
     - resamp_ac
   * - V2
     - ss, 0 C: the logic copied D1 at R(9) and D2 at R(16), while a late decision may still resolve and move the DAC, so residue and code could be one step apart.
     - margin
     - D1 captured at R(15), D2 at R(0) and D3 at R(1).
     - conv_dc; the logic testbench's check of the capture ticks waits for the logic testbench (signoff/pending, review_v2)
   * - V3
     - The override registered at R(0) moved bank B's Cd while it still held the last residue for D3.
     - margin
     - ovr, ovp and ovn registered on F(0), after bank B lets go.
     - The logic testbench's check waits for the logic testbench (signoff/pending, review_v3)
   * - V4
     - The time estimate used default tolerances that the convergence study as first written would reject.
     - blocks
     - The study bounds the mean gain's bias only and measures CPU time at the chosen setting.
     - doc/convergence.rst, CI's printed CPU minutes
   * - T1
     - ss, 0 C: residues read at b_tie's mid-point took the comparators' pedestal (+0.1%); a straight fit read 0.07% low.
     - margin
     - Residues read as bank B's tie opens; gain fitted along the DC curve.
     - cal_transistors, tests/test_converter.py
