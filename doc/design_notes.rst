Design notes
============

Each design failure met while building the converter, with its cause and fix.

Logic and benches
-----------------

Two threads a run outside the sign-off command
   ngspice starts two OpenMP threads for the device loads unless num_threads is set, and it does not read OMP_NUM_THREADS; the second thread spins while it waits.
   A two-frame converter run started by hand (cal's warm-up deck at tt, timed by /usr/bin/time) took 76 CPU-s on two threads against 51 CPU-s on one.
   The sign-off command's own start-up file already sets one thread, so its runs were not affected; every deck now sets num_threads=1 itself, so that a run by hand is timed as the sign-off command's.

d_cosim time reversal
   With a 1 ps Verilog precision, ngspice's rejected time steps sent Icarus back in time, and the shim printed an error on each.
   The d_cosim model cannot abandon a step.
   The logic now runs at a 100 ps precision and the co-simulation's output delay is 200 ps, so that a rejected step never reaches back a whole Verilog tick.

Forced small time step
   A 10 ps print step in ``.tran`` also set the largest step to 10 ps, and the phase driver's bench took 58 s for 250 ns.
   The benches give 0.1 ns, which the edges and the integration error control refine where needed.

XSPICE tightens the truncation error
   ngspice cuts trtol from 7 to 1 as soon as an XSPICE device is in the circuit, and the converter's transient took about 3750 time points a frame.
   The converter benches set ``xtrtol=7``.

Slow common-mode drift
   The first benches read the common modes at one tick of each frame and saw 0.1 to 0.4 mV a frame of drift for tens of frames.
   That reading picks up the frame-to-frame scatter of the integration, not a slow node.
   Fitted to frame means with its standard error, the drift is 0.005 +- 0.027 mV a frame by frames 4 to 9 at tt, so the 0.1 mV warm-up rule is met within 10 frames from the operating point.

Tolerances that are not monotonic
   The pair gain follows the OTA's output common mode, which the switched-capacitor CMFB holds as charge.
   reltol 3e-4 left that common mode 2 mV low (+0.21% of gain at tt), and chgtol 1e-13 left it 9 mV high at ff (-0.8%), while the defaults were within 0.08%.
   The side runs use chgtol 1e-15, the only setting within 0.05% of a reltol 1e-5 run at tt, ss and ff (doc/convergence.rst).

vctrl read at a pair's sampling edge
   The degeneration device's gate-channel capacitance couples vctrl to its source common mode, which steps by millivolts at every phase edge.
   Each pair takes the vctrl held between update windows, and the first pair of a run is left out of the fit.

Warm-up from the operating point moves vctrl
   vctrl rose 18 mV while the OTA's common mode settled from 0.57 to 0.8 V through that coupling.
   Every run after the warm-up starts vctrl, the error amplifier's inner nodes and the summing nodes at defined values, never carried from a run.

Error amplifier's gate carried between runs
   The error amplifier's auto-zeroed gate sits behind a 1 pF input capacitor and shares about 40% of its charge with the 1.5 pF filter when the auto-zero closes.
   Carried over from an earlier run at another vctrl, it moved vctrl by up to 57 mV in the first pair, so that a higher start gave a lower first update window and the search's starts missed their aim.
   Each run starts the error amplifier's inner nodes at the start value of vctrl; the fixed point itself is read between update windows, so the first pair's move only shifts where the first window lands.

Calibration switches at ss
   The calibration network's DAC and storage switches were regular transmission gates; at ss, 0 C and 1.71 V they barely conducted at the mid-rail levels, and the servo's pairs read a gain of 5.4 to 6.0 that no vctrl could raise to 8.
   Every switch of cal_sw between 0.75 and 1.3 V is an lvt gate, the storage switches equal to bank B's input switch.

Input steps held the old level
   The bench's piecewise-linear input repeated the first value of the previous point, so four of six DC levels were converted at the wrong input.
   The step now ends on the new level, and a test reads the source back at each sampling instant.

Comparator decisions under trapezoidal integration
   With trapezoidal integration at a 0.1 ns step, a comparator 5 mV from its threshold decided wrongly.
   The converter benches integrate with Gear's method.

Settling point outside the side runs at ff, 85 C
   The point predicted from the room runs and the DC sweep was 1.2295 V at ff, 85 C, and the side runs started 30 mV either side of it; the zero of their updates lay at 1.2657 V, 6 mV above the upper run, so cal and conv_dc gave no figure there (CI rehearsal of commit cc917d7).
   Where the zero falls outside the runs, the two side runs are made once more about it and the point is theirs alone; a second miss still fails.
   At ff, 85 C cal then settles at 1.2664 V with a gain of 8.0070 (gain_held 8.0066, vctrl_pos 0.659, loop factor 0.0485), and conv_dc at 1.266 V with 1.324 LSB (`signoff sim` on commit 4c8d75b).
   After the OTA's cascode diode changed (commit 8701bf1) the trim takes code 11 at ff in place of 10, and in the CI rehearsal of commit c781641 the point (1.2332 V, gain 8.0065) lay between the first side runs.

Phase driver
------------

Comparator edge
   Two long-channel inverters ahead of the comparators' clock driver give the 0.4 ns delay after the bank's top plate opens (drv_tran, tcmp_ns).
   With L = 0.5 um the delay was 0.31 ns at typical, with L = 0.8 um 0.60 ns.

Sample-and-hold
---------------

Mid-rail switches
   Regular-threshold switches at 0.8 to 0.9 V barely conducted; Cd's bottom plate reset to vcm with a 10 ns time constant and left 3 to 5 mV of hold error proportional to the input.
   Every switch between 0.75 and 0.95 V is an lvt transmission gate.

Bank B's input switch at ss
   Regular devices at 0.9 V from a 1.71 V supply at 0 C barely turned on, and bank B tracked the residue 88 mV short.
   The input switch, and the equal c1 and c2 switches of the calibration network, are lvt gates (nfet W = 4 um, pfet W = 8 um, L = 0.35 um).

Slow DAC path
   Regular PMOS switches on taps up to 1.25 V left a 12 ns settling tail.
   lvt PMOS for every tap from 0.95 V, and lvt gates in the bank's Cd path.

Pole in the hold loop
   The hold switch in series with Cs put a pole near 1 GHz, and the phase margin was 53 degrees.
   Larger lvt hold (W = 12 um) and top-plate (W = 8 um) switches.

OTA gain
   An L = 0.35 um lvt input pair gave 48 dB.
   L = 0.5 um, W = 96 um, and current sinks at L = 1 um.

OTA tail in bank B's hold
   Bank B's top plates are tied to vcm (0.9 V) while it samples, so in its hold the OTA's inputs sit near 0.85 V, 100 mV above bank A's hold.
   At ss, 0 C and 1.71 V the tail's margin above saturation was -9 mV there (sha_stb), with the real bias cell, string and residue amplifier around the OTA.
   The tail's mirror set (reference diode, tail, output sources) is twice as wide for a lower overdrive, and the input pair is 160 um wide for a smaller source-gate voltage; the least margin is now 73 mV at ss, 0 C.

OTA cascodes with low passives
   At ss with the resistors and capacitors low the bias cell gives 23.8 uA where ss with them high gives 16 to 19.5 uA, and the 0.6/1.5 um diode that sets the NMOS cascodes' gate rose with the current faster than the cascodes' gate-source voltage.
   At 85 C the cascodes sat 6.6 mV inside triode (sha_stb, headroom_mv -6.56) while the sinks under them kept 308 mV (`make crossed`, circuits of commit 86311e7).
   The diode is 0.8 um wide, which moves about 100 mV from the sinks to the cascodes there: cascodes 111 mV and sinks 201 mV above saturation, and the sinks' least margin anywhere 90 mV (ff, passives high, 0 C); at the locked corners the least margin stays the tail's 73 mV at ss, 0 C (`signoff sim` sha_stb at tt, ss and ff and at the crossed corners, with the change).

OTA open between the banks
   Both bank A switches open at F(15) and bank B connects at R(16); in between the OTA ran open loop, its inputs moved, and their charge was shared with bank B (about 27 mV in one frame).
   The logic closes the auto-zero switches from F(15) to R(16).

Bootstrap flatness
   A regular switch with a 0.5 pF boost capacitor varied +-4% in on-resistance over the input range.
   An lvt switch with a 1 pF capacitor, +-2.1%.

Gain core
---------

Error amplifier gain read through a resonance
   erramp_ac set the DC state through 1 MH inductors, and the one to the inverting gate resonated with that gate's 1.3 pF at 140 Hz.
   At the 1 kHz reading it fed 2% of the output back in phase, so the readings sat near 34 dB and peaked at 52 to 55 dB.
   The inductors are 1 TH, and the first cut reads 23.4 to 40.3 dB.

Error amplifier gain over vctrl
   The first cut's 8/4 loads had 0.35 to 0.39 V of saturation voltage and left saturation with the output at 1.3 V on 1.71 V.
   A long-channel five-transistor stage in weak inversion reached only 35.6 to 38.1 dB, because the pair's gate-drain capacitance feeds the output onto the floating inverting gate.
   The pair now sits under lvt cascodes, with 40/8 loads and half the tail current: 51.5 to 59.1 dB, and 61.0 to 66.2 degrees in auto-zero (erramp_ac and loops_ac, commit 8d987a9).

Cascode gates on vctrl
   With the cascode gates tied to vctrl, the open-loop output's swing after a pair coupled onto the filter, and cal at tt, 85 C fitted -106 uV a converting frame (gain_held 7.618).
   A quarter-current mirror leg into a narrow diode above the tail now biases the cascodes, and vctrl moves 0.006 and -0.09 uV a converting frame at tt, 0 and 85 C (cal, commit 8d987a9).

Servo range at ss, 85 C
   At ss, 85 C and 1.71 V the servo settles at 1.2847 V, 0.836 of a range from 0.7906 V to 1.3814 V, where the error amplifier's gain through its input capacitors falls below 45 dB (cal, `signoff sim` on commit 4c8d75b).
   The trim centres the point at 27 C and 1.8 V (code 3 at ss puts it 1.4 mV below the middle, `make trim CORNER=ss`); from there the DC estimate of the point rises 97 mV to 85 C and 17 mV more to 1.71 V, while the range's top falls 40 mV to 85 C and 90 mV more to 1.71 V (range sweeps at trim code 3, ss, run by hand).
   The error amplifier's gates auto-zero at vctrl, so its pair's common mode and its output both follow vctrl, and its PMOS mirror load runs out of drain-source voltage near the supply.
   Attempt 1: the load mirror twice as wide (80/8 um) and the cascode bias leg four times (40/8 um) raised the 45 dB point at ss from 1.38 to 1.42 V at 85 C and 1.71 V, and from 1.51 to 1.54 V at 27 C and 1.8 V (gain sweeps run by hand); the trim then took code 2, the point settled at 1.3088 V, 0.820 of the range, and the loop factor fell from 0.035 to 0.028, so that the point's standard error (0.053% of gain) failed its acceptance (cal at ss, 85 C, `signoff sim` on the circuits of commit 8701bf1 with the change). Not kept.
   An error amplifier whose gates auto-zero to a fixed common mode, with the offset stored on an output-side capacitor, would keep its gain independent of vctrl; it is not built.

Conversion error at ss
   conv_dc reads 3.69 LSB at ss against 1.32 at tt and ff (CI rehearsal of commit c781641): after the line fit the codes bow +-3.7 LSB over the range, odd about mid-scale.
   Its first chunk of eight levels was run again at ss and at tt from the rehearsal's own decks, with the S/H, residue, DAC and comparator nodes saved (run by hand under the sign-off tool's start-up file).
   The first pass's S/H output at R(15) follows the sampled input less the DAC's D1 level within 2.6 mV at both.
   In the second pass the S/H output at R(0) lies 22 to 82 mV from the residue at R(15) less the DAC's D2 level at ss, and 0.6 to 4 mV at tt, while the DAC's own level is within 3 mV of D2 times 100 mV at both; the third decision carries this into the codes, which lie -7.6 to +0.7 LSB from the ideal at ss and -3.1 to +0.7 at tt.
   The error is not proportional to the residue (two levels with the same residue, 0.379 V, miss by 61 and 82 mV), so it lies in what bank B holds or in its flip at R(16), not in the residue amplifier's gain; it is not yet traced and the row stays open.

Loop factor at ff
   With the cascoded error amplifier the loop factor read 0.0978 at ff, 0 C (cal, `signoff sim`, commit b36988c), against the 0.1 that keeps the update noise in the gain budget, and 0.0795 and 0.0424 at tt.
   The update is a current from the pair into the filter for a fixed window, so the loop factor falls with the filter capacitance, which is 30 um square (1.8 pF) in place of 27 um (1.46 pF).

Summing nodes wandered
   The hold switches on the calibration summing nodes were 0.42 um wide, about 25 kohm, with a 70 ns time constant, and the nodes moved about 100 mV.
   Widened to 4/8 um, and the ev switches likewise.

Outer decisions of the converter
   On the first cut at tt the codes of DC levels beyond about +-0.5 V lay 33 to 99 LSB toward mid-scale (conv_dc, 47.1 LSB), and a sine clipped at codes 129 and 895.
   After 37.5 ns of reset the comparators' tails floated up, and at the edge each drew about 15 fC/V from the shared nodes behind sub_mux, whose resistance was 0.75 to 5.7 kohm; comparator 14 saw -101 mV for +52 mV.
   Every comparator now sits behind its own track-and-hold (cmp_th), which opens on phase_drv's trk before the comparator edge, and sub_mux is lvt.

vctrl fell while converting
   The first cal read vctrl at F(0) of the first converting frame, where the degeneration device's gate coupling steps it by about 5 mV, and reported a fall of 156 to 209 uV a frame.
   Fitted over converting frames at one tick away from every edge, vctrl moves 0.0096 +- 0.0007 uV a frame at tt (cal).

Servo settled 2.2% low
   The error amplifier's output was a high-impedance node behind 0.9 Mohm of filter resistance and barely moved in the 12.5 ns update, so the update was set by where the output started, and the auto-zero switch's charge set that (+37 mV when it opened).
   The error amplifier now charges the filter capacitor directly through 0.35/20 um of res_high_po, and its auto-zero switches are small and matched; the settling point is at a gain of 7.990 (gain_tran, tt), with a loop factor of 0.074.

Re-tying the summing nodes
   With one pair of summing nodes, tying them to vcm again in the second frame put the first frame's c1 switching error back in.
   Each frame's storage capacitors have top plates of their own, joined at ev.

Storage tops off vcm
   NMOS-only ties at 0.9 V left the storage tops 10 mV off vcm at R(15).
   Transmission gates equal to bank B's tie.

Residue amplifier headroom
   The split tails kept 10 to 24 mV above saturation at +-VR output, and the CMFB tail 8 mV (-11 mV at ff, 85 C), against the 100 mV that the plan asks (resamp_dc).
   The tails and every mirror of the 20 uA diode are five times as wide for a lower overdrive, and the input pair is 400 um wide for a smaller gate-source voltage, which brings the tails to 86 mV at ss, 0 C and 117 mV at ff.
   A CMFB pair three times as wide gave its tail 102 mV but left the common-mode loop 42 degrees of margin at ss, 0 C, because the loop's gain rises against the pole at the load mirror's gate; a capacitor across the sense resistors did not help (44 degrees).
   The CMFB pair is lvt at its former size instead, which keeps its tail 198 to 239 mV above saturation with the loop at 55 to 63 degrees.
   The input pair is 500 um wide and the tails and their mirrors 3000 um at the same ratios, which brings the tails to 112 mV at ss, 0 C and 155 mV at ff, 85 C (resamp_dc, commit 065198b).
   At ss, 0 C and -VR output the input sits at 0.746 V, the pair's gate-source voltage is 0.587 V in weak inversion, and the tail is at 0.159 V against a saturation voltage of 47 mV.

Residue amplifier linearity
   The transfer departed 1.04 to 1.53% of VR from its +-VR secant.
   The PMOS loads had about 0.39 V across them at the top of the swing at 1.71 V and added about 0.7% at ss, 85 C.
   They are three times as wide, and the load resistors and the degeneration are 7% and 14% lower to hold the bandwidth and the gain, which brings the deviation to 0.99 to 1.22% (resamp_dc, commit 065198b).
   With the pair's drains held at 0.9 V in a diagnostic run, the deviation at ss, 85 C fell from 1.22 to 0.73%, so the pair's drain, which comes within about 0.25 V of its source at -VR, is now the largest term.
   13% more tail current gave about 1.17% for 2.15 mA, over the budget, and a pair of L = 0.4 or 0.5 um made the deviation worse and the bandwidth 48 to 49 MHz.
   Moving degeneration from the triode device into the fixed res_high_po made the deviation worse at the same vctrl (1.49% against 1.41% at ff), because the gain rose.
   The row stays open; a folded load that holds the pair's drains is the remaining route.

Gain spread over process
   The L = 0.15 um input pair's output resistance was part of the gain, and the gain at fixed vctrl spread +-10.5% over the process corners.
   L = 0.25 um and a smaller load resistor, +-4.7%.

Range sweep with floating trim pins
   The range sweep wrote the trim levels as bare numbers on the instance line, so they became nodes and trim bit 3 floated; the gain read 7.35 where it was 7.91.
   The sweep drives the trim pins from sources.

Servo ran the wrong way at low gain
   The error amplifier auto-zeroed to a fixed level and its output could not leave it within the update window.
   It now auto-zeroes with its non-inverting gate at vctrl, so its output starts each update at vctrl.

Auto-zero switch too weak
   The 0.42 um switch barely conducted at about 0.8 V of gate drive, and the output dropped about 0.36 V when it opened.
   Widened to 2/4 um.

Bias start-up
   The start-up's sense transistor was too weak to leave the zero-current state.
   An lvt device, W = 4 um.

Bias supply sensitivity
   The uncascoded bias delivered 15.8 uA where 20 uA was asked, and moved +4.6% from 1.71 to 1.89 V, which moved the residue gain about 3% over the supply range.
   Cascoded mirrors: 20.15 uA at tt and 0.19 to 0.28% over the supply range at every corner (bias_dc).

pfet_01v8 threshold
   At 10 uA the regular PMOS needs 1.26 V of gate drive in these models, which left no room for a cascode under the mirror's gate.
   lvt PMOS for the mirrors and cascodes.

Bias cascode bias
   Two stacked NMOS diodes put the cascode gate at 1.3 V at ss, 0 C; a cascode weaker than the reference device pushed the gm device into triode (1.4 uA at 1.71 V).
   A resistor above the reference diode sets the cascode gate, and the cascode matches the reference device.

Bias start-up kick
   The old kick into the NMOS gate cut itself off before the PMOS gate came down, and at ss, 0 C the bias took 1.5 us; a stronger kick drove the core to 3 to 4 times its current.
   A small long device pulls the PMOS gate down; start-up takes 409 to 774 ns over the corners (startup).

Simulator behaviour
   The sign-off tool runs ngspice with ``ngbehavior=hsa``; the same deck in plain ngspice gave a gain of 7.72 where the sign-off run gave 8.39.
   Every figure is taken through the sign-off tool, and hand runs use its start-up file.

Settled gain at ss, 0 C read after bank B's sample
   A closed-loop run on transistors at ss, 0 C and trim code 0, started at 1.1755 V, read 8.049 after two pairs, with vctrl still falling 0.09 mV a pair; cal on the comparators' capacitive stand-in reported 8.030 there (CI rehearsal of commit fecc330).
   cal read each residue where b_tie crossed half the supply.
   Bank B's tie gates, lvt transmission gates at vcm, stop conducting before that, and from there on the comparators' track-and-holds, going to hold, kick rop - ron.
   Read again on the side runs of cal_transistors at ss, 0 C (`signoff sim` on commit d6d8b6c), each pair's gain is flat within 0.001% with b_tie between 97% and 90% of the supply, and rises by 0.003% at 85% and by 0.09% to 0.1% at the mid-point.
   cal now reads the residues where b_tie has fallen through 90% of the supply: at ss, 0 C cal_transistors gives 8.0286 where it gave 8.0359, and cal on the stand-in, which has no track-and-hold to kick, 8.0359 where it gave 8.0367 (`signoff sim` on commit 2d6b68e).
   A straight line through the side runs' pairs, 60 mV apart, also read the gain at the settling point 0.07% low at ss, 0 C, because the gain bends over vctrl (-17 /V squared in the DC sweep); cal fits the pair gains along the DC sweep's gain curve, which agreed within 0.005% with the pairs of runs started at the settling point.
   The bench cal_transistors runs cal's servo runs on the comparators themselves at ss, 0 C (row gain_trimmed_transistors).
   At R(15) the storage capacitors' top plates open through cal_sw's frame gates about 0.22 ns after bank B's tie, while the comparators' track-and-holds go to hold about 0.1 ns after it and kick rop - ron up by 19 mV, so the storage capacitors take part of a pedestal that bank B's sample escapes, and the servo balances what they hold.
   The stand-in has no pedestal, so at ss, 0 C it settles 0.09% above the transistors (signoff/pending, servo_load).
   Before the reading was moved, these changes to the circuit were tried at ss, 0 C, each with the netlists patched by hand and the gain read at b_tie's mid-point:

   * Storage tops tied through bank B's own tie gates, in series with the frame gates, and the track-and-holds held at R(15) until bank B's tie had opened (a gate on a_hold and b_tie ahead of trk): 8.022 on transistors, but the gate slowed trk at R(8) as well and subadc_thresholds at ff rose from 8.06 to 11.38 mV (subadc_tran), so it was left out.
   * The same storage tops without the gate: the extra load slowed b_tie behind the pedestal and the pairs read 2.2% higher.
   * With b_tie's driver twice as wide as well: the storage capacitors sampled before the pedestal, but it began at b_tie's mid-point, where the gain was then read, and the pairs read 8.064.
   * The OTA auto-zeroed through C2 of calibration frames (-0.02%, on the stand-in); bank A holding through C2 of calibration frames (+0.15%, the sampled step 0.25% shorter without bank A's reset); a 7.2 pF filter behind a five times smaller resistor (+0.08%, loop factor 0.023); a stand-in that keeps the track-and-holds (doc/convergence.rst).

   None was kept; read where bank B samples, the gain meets its row at ss, 0 C on the comparators themselves without them.
   Most of the gain's offset at ss, 0 C is the servo's own: on the stand-in it balances the stored difference about 0.5% above 2 VR there, as vctrl rises about 1 mV between the error amplifier's auto-zero at R(16) and the update, with the OTA's output common mode recovering from F(15) through the degeneration device's gate, and the error amplifier starts the update that far below it.

Sub-ADC
-------

Kickback on the shared comparator inputs
   The 14 dynamic comparators hung on one pair of nodes behind about 1 kohm (source and input switch), and each clock edge moved them by hundreds of mV.
   Four clock-driven dummy devices on the inputs cancelled most of the charge at tt but not at ss and ff, and on the whole converter the outer decisions failed (see the gain core's note on the outer decisions).
   Each comparator now has its own track-and-hold on all four inputs, and the dummies are gone.

Hold pedestal shared on op
   The first hold gates (nmos 1/0.15, pmos 2/0.35) kicked op by about 30 mV as 14 switches opened together, while each tap saw only two, so the thresholds moved in proportion to their level, up to 27.7 mV at tt.
   Gates of 0.42/0.15 and 1.26/0.35 bring the worst threshold to 7.0 mV (subadc_tran).

Aperture at mid-range at ss (open)
   At 0.9 V and ss, 0 C both lvt hold gates have about 0.1 V of overdrive, so the held node lags op by about 0.45 ns, and a full-scale 4.9 MHz ramp moves comparator 8's threshold by 19.1 mV against the 10 mV budget.
   Widening the gates raises the pedestal at tt and ff.
   A trial bench with l_cmp 0.4 ns later at tick 8 gave 7.5 mV at ss, 0 C.
   In phase_drv, a shared long-channel stage that put both trk and cmpd 0.3 ns later brought the aperture to 1.2 (tt), 13.0 (ss, 0 C) and 1.2 mV (ff, 85 C), but the held nodes then took in the kick of bank A's top plates opening, and the outer thresholds moved to 11.0 mV at ff, 85 C (8.1 mV before), so the change was not kept (subadc_tran, both runs).
   Bootstrapped lvt nmos hold switches (0.42/0.15 um, gates about 1.4 V above their input, one booster for each comparator's input and tap, shared with the comparator of mirrored threshold) met both rows: thresholds 2.74, 0.61 and 3.93 mV and aperture 0.66, 4.30 and 0.74 mV at tt, ss and ff, decision 1.41 ns at ss (subadc_tran, commit bd33705).
   Their 224 devices and gate lines took the residue amplifier's bandwidth at ss, 85 C to 46.4 MHz against 50 (resamp_ac), doubled subadc_tran's CPU, and their gates have no DC solution above vdd, so the AC benches see the hold switches barely on. The cell was taken out again (commit 1c369f5) until its load is paid for.

The held-input estimate is not a threshold
   At ff, decisions 1 mV past the threshold estimated from the held inputs were wrong for 8 of 14 comparators, so subadc_tran bisects the real decisions.

Triode-input latch
   The first comparator acted on the latch only through a 0.1 to 0.2 V shift of its sources, so the latch's own mismatch was multiplied by about 7; a mismatch sample decided at random within +-20 mV.
   Replaced by the StrongARM above.

Tail-less StrongARM
   With its sources at vss and W = 0.5, L = 4 um inputs (about 10 uA) it made no decision at 1 mV within 2.5 ns; enough speed needed about 60 uA of static current a comparator.

Output latch hysteresis
   Set devices driven straight from the latch nodes conducted while both nodes sagged to about 0.8 V during integration, and coupled back: +-1.5 mV of hysteresis.
   The latch nodes now drive inverters with hvt pmos, which switch late and load both nodes alike.

Kickback of a two-pair StrongARM
   Each pair's tail floated up during reset and was pulled down at the clock edge by a swing that followed that pair's common mode; the 14 comparators pulled one input down by 430 mV, and comparator 1 read high 46 mV below its threshold.
   Replaced by a latch whose inputs work as resistors into its sources.

Output latch memory
   A NAND SR latch on the latch nodes loaded them by its state and repeated the previous decision at tt, even at +5 mV.
   Inverters with hvt pmos on both latch nodes feed a NOR latch; the output settles 1.12 ns after the edge at tt and 1.43 ns at ss, 0 C, 1 mV past the threshold.

Memory in the latch
   The latch's source nodes kept the last decision's level, about 7 mV apart, and the comparator toggled from cycle to cycle.
   Reset PMOS on those nodes.

Fast clocked switch
   A W = 1 um, L = 0.15 um switch let the charge-sharing step decide before the inputs acted, 50 mV wrong.
   A slow switch, W = 0.42 um, L = 0.5 um.

Sub-range DAC
-------------

Tap decoder too costly for the servo's runs
   A decoder that reads the thermometer code as a binary tree and drives one switch a tap selected one tap a side for every code, bubbles included, and took the calibration override through the conversion's switches (dac_tran, bubble_taps = 1 at every corner).
   Its 266 extra devices took the servo's runs from about 27 to 59 CPU-s a frame, and CI's estimate past its time limit, so it was taken out again.
   The decoder also showed that the 0.1 LSB settling budget at 10 ns is missed at tt and ss (0.64 and 6.4 LSB at 0 C), set by bank B's top-plate and hold switches and the string more than by the DAC.

Override through its own switches
   The override passed the +-1 levels through NMOS switches of its own, 8% short at ss, 0 C, and calibration never saw the conversion's DAC path; with the short step the servo's settling point at ss lay outside both side runs.
   Each thermometer line now passes a NOR, NAND or AOI gate that forces the code of D = +1, 0 or -1 while ovr is high, and the gated line and an inverter's complement drive the first cut's tree (92 devices in place of 16; a two-frame side run at ss, 0 C, started by hand on two threads, took 135 CPU-s against 114 with the old cell).
   At ss, 0 C the sampled step reads 99.79 and -100.03 mV against 99.68 mV between the taps (0.22%), and the settling point (1.114 V) lies between the side runs (cal at ss, 0 C, `signoff sim`, commit 236440d).
   A bubbled code still joins two taps (tap_tree).
