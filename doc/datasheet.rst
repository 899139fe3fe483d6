Datasheet
=========

The macro converts a differential input of +-0.8 V about 0.9 V into a 10-bit offset-binary code at 10 MS/s from a 200 MHz clock.
Each conversion takes one frame of 20 clock ticks and passes the signal three times through the S/H and the residue amplifier.
The code of a frame leaves in tick 2 of the next frame, with valid high for that tick.

Conversion
----------

A frame has three phases.

===== ====== ==================================================================================
Phase Ticks  Operation
===== ====== ==================================================================================
S     0-7    Bank A samples the input through the bootstrapped switches while the OTA auto-zeroes
             on its top plates; the comparators see the input and give D1 at the end.
C1    8-14   Bank A is flipped around the OTA with Cd at D1; the residue amplifier's output is
             sampled by bank B and gives D2.
C2    15-19  Bank B is flipped around the OTA with Cd at D2; the residue amplifier's output
             gives D3.
===== ====== ==================================================================================

The code is 512 + 64 D1 + 8 D2 + D3, with each decision from -7 to +7.
The first two decisions have a redundancy of +-VR/16 (50 mV) at the stage input.

Calibration
-----------

With cal high the macro runs calibration pairs of two frames and gives no valid.
In S of each frame bank A samples the DAC's +1 level (first frame) or -1 level (second frame) in place of the input, and in C1 the residue amplifier amplifies it with the DAC at 0.
The storage capacitors take bank B's place and sample the residue at R(15), about 0.2 ns after bank B's tie gates open.
In C2 of the second frame the error amplifier compares the difference of the two stored residues with 2 VR and moves vctrl through the filter for three ticks.
One pair removes a fixed share of the gain error, the loop factor, which is 0.056 to 0.072 in the six tt mismatch samples and 0.035 to 0.087 over the corners (cal, CI rehearsal of commit c781641).
During a pair the +1, 0 and -1 levels reach bank A through the conversion's own tap switches: gates on the thermometer lines force the code while the override is on, so the calibration step sees the DAC path that conversion uses.

The trim code on trim[3:0] centres the servo's settling point in its range at 27 C and 1.8 V.
It is found on transistors by ``make trim CORNER=name``, which runs one calibration pair at each of two codes with vctrl in the middle of the range, predicts the settling point of each, and interpolates the code.

The comparators sit behind their own track-and-hold, which holds their four inputs from about 0.1 ns after the bank's top plates open, so their kickback never reaches the shared input nodes.

Performance
-----------

The limits and the figures measured so far, each with its corners and the run that made it, are in the results table of the README, and the rows not met yet are in ``signoff/pending``.

Curves
------

.. image:: img/sine_spectrum.png

.. image:: img/gain_vctrl.png

Both plots are made by ``tools/plots.py``: the spectrum from the codes of conv_sine at tt (``signoff sim`` on commit 697a435, 53.6 dB), the gain from the range sweep of cal at tt, 0 C with its trim code 8 (the CI rehearsal of commit 5d99e0d).
