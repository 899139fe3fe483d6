# Cyclic ADC macro, 10 bit, 10 MS/s, SKY130

A fully differential 10-bit cyclic ADC hard macro for SKY130 at 1.8 V.
One flip-around sample-and-hold and one open-loop residue amplifier are used three times in each 100 ns conversion.
A 14-comparator sub-ADC resolves 3.5 bits per pass with redundancy, the residue is amplified by 8, and the logic adds the three decisions with digital error correction.

The residue amplifier is a source-degenerated NMOS pair whose gain is held at 8 by a servo.
During line blanking (cal high) the converter runs calibration pairs in place of conversions.
Each pair amplifies the sub-range DAC's +VR/8 and -VR/8 steps through the converter's own S/H, DAC and amplifier, subtracts the two outputs on capacitors, which cancels the amplifier's offset, and compares the difference with 2 VR.
A five-transistor error amplifier then moves vctrl, the gate of the triode MOS in the degeneration, through an RC filter.
Because the servo uses the DAC's own step and timing, it also corrects tap mismatch and linear incomplete settling.
A 4-bit res_high_po trim, set from pins, centres the servo's range at room temperature.

```
 vinp/vinn ─► bootstrap_sw ─► sha_bank A ─┐                  ┌─► sha_bank B (samples residue)
                  │                       ├─► sha_ota ─► resamp ─┬─► cal_sw ─► erramp ─► vctrl
                  │          sha_dac ─────┘   (flip-around)  ▲   │                       │
                  │            ▲                             └───┼───────────────────────┘
                  └─► sub_mux ─┴─ 14 comparators ◄── ref_string  │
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

RESULTS_TABLE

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
