# Cyclic ADC macro, 10 bit, 10 MS/s, SKY130

A fully differential 10-bit cyclic ADC hard macro for SKY130 at 1.8 V.
One flip-around sample-and-hold and one open-loop residue amplifier are used three times in each 100 ns conversion.
A 14-comparator sub-ADC resolves 3.5 bits per pass with redundancy, the residue is amplified by 8, and the logic adds the three decisions with digital error correction.

The residue amplifier is a source-degenerated NMOS pair whose gain is held at 8 by a servo.
During line blanking (cal high) the converter runs calibration pairs in place of conversions.
Each pair amplifies the sub-range DAC's +VR/8 and -VR/8 steps through the converter's own S/H, DAC and amplifier, subtracts the two outputs on capacitors, which cancels the amplifier's offset, and compares the difference with 2 VR.
A cascoded error amplifier then moves vctrl, the gate of the triode MOS in the degeneration, through an RC filter.
Because the servo uses the DAC's own step and timing, it also corrects tap mismatch and linear incomplete settling.
A 4-bit res_high_po trim, set from pins, centres the servo's range at room temperature.

```
 vinp/vinn ─► bootstrap_sw ─► sha_bank A ─┐                  ┌─► sha_bank B (samples residue)
                  │                       ├─► sha_ota ─► resamp ─┬─► cal_sw ─► erramp ─► vctrl
                  │          sha_dac ─────┘   (flip-around)  ▲   │                       │
                  │            ▲                             └───┼───────────────────────┘
                  └─► sub_mux ─┴─ 14 cmp_th ─► 14 comparators    │
                          │                   ▲ ref_string       │
                          ▲                                      │
                          └──────────────────────────────────────┘
 clk, rst_n, cal ─► adc_logic (adc_ctrl, adc_decode) ─► phase_drv ─► every switch
                                     └─► code[9:0], valid
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| vinp, vinn | in | Analog input, common mode 0.9 V, full scale +-0.8 V differential |
| vrefp, vrefn, vcm | in | 1.3 V, 0.5 V and 0.9 V references; 20 pF of MIM decoupling each inside the macro |
| clk | in | 200 MHz, 50% duty |
| rst_n | in | Asynchronous reset, active low; opens the servo's filter switch |
| cal | in | High for calibration pairs (line blanking) |
| trim[3:0] | in | Degeneration trim code |
| code[9:0] | out | Output code, offset binary |
| valid | out | One clk period high for each new code, in tick 2 of the frame after the conversion |
| vdd, vss | supply | 1.71 V to 1.89 V, ground |

clk may stop only while cal is low, and only after the first valid pulse that follows the fall of cal.
A calibration pair whose second frame has started runs to its update in C2 even when cal falls during it, and the filter switch is closed in that update window, so a clock stopped earlier could leave vctrl driven open loop.

A pair starts only on a frame boundary with cal high.
A rise of cal restarts the pairing, and a pair whose second frame would start with cal low is dropped without an update.

## Results

Every figure below is from the schematic (no layout exists yet).
"CI rehearsal" is a run of `.ci/run` on a fresh clone of the named commit with an empty HOME, on 8 cores.
The model rows wait for the real-number model and the logic rows for its testbench and flow; `signoff/pending` gives the reason of every row not met.

| Row | Limit | Figure | Corners | Run |
|---|---|---|---|---|
| conversion_typical | SNDR >= 52 dB | 54.65 dB (32 conversions of a 0.94 MHz sine at -1 dBFS) | tt | conv_sine, CI rehearsal of commit c781641 |
| power | <= 12 mW | 6.47 mW, logic 0.36 of it as an estimate from its budget | tt | conv_sine, CI rehearsal of commit c781641 |
| conversion_corners | <= 2 LSB after a line fit | 1.32 (tt), 3.69 (ss), not met, 1.32 (ff) | tt, ss, ff | conv_dc, CI rehearsal of commit c781641 |
| gain_trimmed | 7.96 to 8.04 | 7.9989 (ff 0 C), 8.0022 (tt 0 C), 8.0075 (tt 85 C), 8.0359 (ss 0 C), 8.0051 (ss 85 C), 8.0065 (ff 85 C). With the comparators as transistors ss, 0 C reads 8.0280 (cal_transistors), 0.012 under the upper limit | 0 and 85 C | cal and cal_transistors, CI rehearsal of commit c781641 |
| gain_trimmed_mismatch | 7.96 to 8.04 | 8.0016 (sample 4) to 8.0114 (sample 1) | tt, 6 samples | cal, CI rehearsal of commit c781641 |
| gain_after_hold | 7.96 to 8.04 | 8.0072 (tt 85 C), 8.0048 (ss 85 C), 8.0063 (ff 85 C) | 85 C | cal, CI rehearsal of commit c781641 |
| vctrl_window | 0.2 to 0.8 | 0.349 (ff 0 C) to 0.736 (tt 85 C); 0.840 at ss 85 C, not met | 0 and 85 C | cal, CI rehearsal of commit c781641 |
| servo_stability | 0.01 to 1 | 0.035 (ss 85 C) to 0.087 (ff 0 C) | 0 and 85 C | cal, CI rehearsal of commit c781641 |
| loop_factor_noise (own) | <= 0.1 | 0.035 to 0.087, and 0.056 to 0.072 in the samples | 0 and 85 C | cal, CI rehearsal of commit c781641 |
| gain_trimmed_transistors (own) | 7.96 to 8.04 | 8.0280 (trim code 3) | ss, 0 C | cal_transistors, CI rehearsal of commit c781641 |
| resamp_bandwidth | >= 50 MHz | 51.2 (ss 85 C) to 82.0 (ff 0 C) | all six | resamp_ac, CI rehearsal of commit c781641 |
| resamp_cmfb_stability | >= 45 deg | 54.8 (ff 0 C) to 63.2 | all six | resamp_ac, CI rehearsal of commit c781641 |
| sha_phase_margin | >= 60 deg | 90.3 (ss 85 C) to 105.0 | all six | sha_stb, CI rehearsal of commit c781641 |
| sha_cm_stability | >= 45 deg | 83.6 to 85.5 | all six | sha_stb, CI rehearsal of commit c781641 |
| sha_az_stability (own) | >= 45 deg | 81.5 (ss 0 C) to 90.9 | all six | sha_stb, CI rehearsal of commit c781641 |
| sha_headroom (own) | >= 50 mV | 73.4 (ss 0 C) to 167.2 | all six | sha_stb, CI rehearsal of commit c781641 |
| startup | <= 2000 ns | 564 (tt) to 698 (ss) | tt, ss, ff | startup, CI rehearsal of commit c781641 |
| startup_levels (own) | 0 levels out of band | 0 | tt, ss, ff | startup, CI rehearsal of commit c781641 |
| resamp_headroom (own) | >= 100 mV | 111.9 (ss 0 C) to 155.1 | all six | resamp_dc, CI rehearsal of commit c781641 |
| resamp_cmfb_headroom (own) | >= 100 mV | 197.6 (ss 0 C) to 238.6 | all six | resamp_dc, CI rehearsal of commit c781641 |
| resamp_linearity (own) | <= 1% of VR | 0.99 (ff 0 C) to 1.22 (ss 85 C), not met | all six | resamp_dc, CI rehearsal of commit c781641 |
| bias_loop (own) | <= -3 dB | -5.12 to -4.81 | all six | loops_ac, CI rehearsal of commit c781641 |
| erramp_az_stability (own) | >= 45 deg | 61.0 (ss 0 C) to 66.1 | all six | loops_ac, CI rehearsal of commit c781641 |
| erramp_gain (own) | >= 45 dB | 51.5 (ss 85 C) to 57.6 | all six | erramp_ac, CI rehearsal of commit c781641 |
| subadc_thresholds (own) | <= 8 mV | 6.98 (tt), 5.06 (ss), 8.06 (ff), not met at ff | tt, ss, ff | subadc_tran, CI rehearsal of commit c781641 |
| subadc_aperture (own) | <= 10 mV | 6.63 (tt), 19.05 (ss), 4.66 (ff), not met at ss | tt, ss, ff | subadc_tran, CI rehearsal of commit c781641 |
| comparator_decision (own) | <= 1.5 ns | 1.12 (tt), 1.48 (ss), 0.94 (ff) | tt, ss, ff | subadc_tran, CI rehearsal of commit c781641 |
| sndr_1mhz, sndr_4p9mhz, inl, inl_mismatch, model_agreement | | not built (model) | | |
| logic_bench, logic_reset, logic_routed, slacks | | not built | | |

In every calibrated run of the CI rehearsal of commit c781641 the sampled +-1 step, which takes the conversion's tap switches, and the taps it comes from agree within 0.25% (cal, step_error_pct).
At ss, 0 C the gain after trim is 8.0280 on the comparators themselves, 0.012 under the upper limit (cal_transistors, CI rehearsal of commit c781641); on the comparators' stand-in, six mismatch samples there lie 0.006 below to 0.004 above its nominal 8.0359 (8.0301 to 8.0395; `signoff sim` cal at ss, 0 C on commit 2d6b68e).

CPU time from the operating system, in the CI rehearsal of commit c781641 with eight bench runs side by side:

| Run | CPU minutes | CPU-s a frame |
|---|---|---|
| cal, tt mismatch samples 1 to 5 (34 frames) | 10.6 to 12.4 | 13.4 to 16.3 |
| cal, tt mismatch sample 6 (48 frames, two more warm-up extensions) | 12.8 | 12.0 |
| cal, 0 C points (44 frames) | 12.6 to 14.1 | 14.6 to 15.9 |
| cal, 85 C points (51 frames, with the hold) | 13.3 to 15.4 | 14.2 to 14.7 |
| cal_transistors, ss 0 C (44 frames) | 21.1 | 24.6 |
| conv_dc, tt, ss and ff (54, 64 and 64 frames) | 19.2, 21.4 and 18.7 | 17.8, 17.0 and 16.8 |
| conv_sine, tt (70 frames) | 24.5 | 18.2 |

The whole of CI took 43.8 minutes on 8 cores and 288 CPU-minutes (`.ci/run` on a fresh clone of commit c781641, empty HOME), within the 60 minutes asked for.
Run again on a fresh clone of commit f1a7de0, whose changes after c781641 are to docs and pending texts only, it gave the same figures in every row in 48.1 minutes and 325 CPU-minutes.
The benches run as many frames as in the rehearsal of commit cc917d7, which took 84.2 minutes and 592 CPU-minutes; the machine of this rehearsal is faster: cal at ss, 85 C on commit 4c8d75b, whose transients are those of commit cc917d7, took 14.4 CPU-s a frame on it, against 31.6 to 32.4 for the 85 C points of that rehearsal.
No side run was made again in this rehearsal: at ff, 85 C the trim took code 11 (code 10 before the OTA's cascode diode changed) and the predicted point lay between the side runs.
The servo's side runs at chgtol 1e-15 take most of it, and the conversions start only after their own trim and side runs.

## Benches

| Bench | Kind | Figures | What it runs |
|---|---|---|---|
| cal | command | gain, gain_held, vctrl_pos, loop_factor | Trim at 27 C and 1.8 V, two side runs at the corner, the hold fit and the 100 us stopped clock |
| cal_transistors | command | gain | cal at ss, 0 C with the servo's runs on the 14 comparators themselves (`benches/cal.py --comparators transistors`) |
| conv_sine | command | sndr_db, power_mw | Its own trim, one pair of side runs, then 32 conversions of a 0.94 MHz sine at -1 dBFS on the whole converter |
| conv_dc | command | max_error_lsb | Its own trim, one pair of side runs, then 16 DC levels from -0.94 VR to +0.94 VR on the whole converter |
| resamp_ac | deck | bw_mhz, cmfb_pm_deg | Residue amplifier into bank B, the calibration switches and the tracking sub-ADC at three vctrl points; its common-mode loop broken at the CMFB gate |
| resamp_dc | deck | tail_margin_mv, cmfb_tail_margin_mv, secant_dev_pct | Headroom of the residue amplifier's tails at +-VR output and its deviation from the +-VR secant |
| sha_stb | deck | pm_deg, cm_pm_deg, az_pm_deg, headroom_mv | The S/H on the bias cell, string, residue amplifier and sub-ADC in both hold states and in auto-zero, loops broken by double injection |
| subadc_tran | deck | th_err_worst_mv, aperture_mv, tdec_ns | The sub-ADC at the converter's cadence through the bootstrapped switch, bank A, sub_mux and the 14 track-and-holds |
| loops_ac | deck | bias_loop_db, erramp_az_pm_deg | The bias cell's loop and the error amplifier's auto-zero loop, each broken at a gate |
| erramp_ac | deck | gain_min_db | Error amplifier gain through its input capacitors over vctrl |
| startup | deck | settle_ns, levels_out | Supply ramp into the bias cell and every common-mode loop, from zero |
| trim | command | trim_code | The trim of cal alone (`make trim`) |
| drv_tran, sha_tran, gain_tran, bias_dc | deck | block figures | Development benches of the blocks |

The command benches share their code in `adctools/`.
The settling point comes from two closed-loop runs started 30 mV either side of a predicted point, three pairs each, run side by side.
Where the zero of their updates falls outside them, the two runs are made once more about that zero, and the point is theirs.
A line through every update gives the settling point, the loop factor and their standard errors, and the point is accepted when the standard error is worth less than 0.05% of gain.
Each pair's residues are read where bank B's tie gates open (b_tie at 90% of the supply), before the comparators' track-and-holds kick the residue amplifier's output.
The gain at the point is fitted to the pair gains along the DC sweep's gain curve, because a straight line between runs 60 mV apart reads it 0.07% low where the gain bends (ss, 0 C).
doc/convergence.rst gives the tolerances of these runs and the check of the comparators' capacitive stand-in in them; the conversions run every comparator as transistors, and so does cal_transistors.

## Tools

The project needs these tools on the PATH, with the SKY130 kit (sky130A) under `PDK_ROOT`:

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. |
| ngspice 45 (with XSPICE and d_cosim) | Every transistor bench |
| xschem | Netlists the leaf cells |
| Icarus Verilog 13 | Runs the logic inside the transistor benches through d_cosim |
| Python 3 with numpy, pytest | Bench scripts and their tests |

## Use

Convert a sine on the transistor converter at typical, with its own trim and servo, and print its SNDR:

    make sine

Run the scripts' tests, then `signoff run` on every configuration in `signoff/`, then print the open items:

    make test

`make trim CORNER=ss` prints the trim code found on transistors for a corner.
`make crossed` runs every block bench once at the crossed corners (ss at 85 C and at 1.89 V, ff at 1.71 V, ss and ff with the opposite passives, sf and fs), outside CI; doc/crossed_corners.rst records the results and what missed.
`signoff sim signoff/adc.toml BENCH --corner tt` runs one bench at one corner.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells (xschem schematics of sky130_fd_pr devices) |
| `spice/` | Hand-written levels: sha, gain_core, sub_adc, cyclic_adc |
| `rtl/` | adc_ctrl, adc_decode and adc_logic in SystemVerilog |
| `benches/` | ngspice decks, command benches and the d_cosim wrapper of the logic |
| `adctools/` | Measurement code of the command benches (spectrum, linearity, servo fixed point, waveforms) |
| `tests/` | Tests of the measurement code; their inputs in `tests/cases/` |
| `tools/` | Generator of the phase driver's schematic |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Blocks and timing, design review, design notes |
