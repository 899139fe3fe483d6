Convergence of the servo's transients
=====================================

The servo's gain is read from calibration pairs in transients of the whole converter, and ngspice's integration error moves it.
Most of that error is in the OTA's output common mode, which the switched-capacitor CMFB holds as charge on its capacitors.
A setting that leaves the common mode 2 mV off moves the pair gain by about 0.2%, while the pair-to-pair spread stays small.
The side runs of cal, conv_sine and conv_dc therefore use tolerances chosen by this study, which must keep the mean fixed-vctrl gain of the pairs within 0.05% of a run at reltol 1e-5.
Warm-ups, the trim's predictions and the conversions keep ngspice's defaults, because their error moves no servo figure.

Method
------

Each process corner is run at 27 C and 1.8 V with trim code 8.
One warm-up (cal low from the operating point, default tolerances) and one run of two pairs put vctrl near the corner's settling point.
From that warm-up state every setting then runs two frames with cal low and four calibration pairs, with the servo's floating nodes started at the same values.
Each pair's gain is moved to one fixed vctrl with dG/dvctrl from the DC sweep, using the vctrl held through the pair (the start value or the previous update window), so that the loop's own moves drop out.
The bias is the mean of the four pairs against the reference run, the spread is their standard deviation, and the CPU time a frame is the kernel's account of each ngspice process (getrusage of the child).
All runs use Gear integration, KLU, ``xtrtol=7`` and a 1 ns largest step, and the comparators as their measured load.

The study runs as a mode of the cal bench:

.. code-block:: sh

   SERVO_STUDY=tolerances signoff sim signoff/adc.toml cal --corner tt --samples 0 --at temp=27 -j 1 --out build/signoff/study-tt
   SERVO_STUDY=tolerances signoff sim signoff/adc.toml cal --corner ss --samples 0 --at temp=27 -j 1 --out build/signoff/study-ss
   SERVO_STUDY=tolerances signoff sim signoff/adc.toml cal --corner ff --samples 0 --at temp=27 -j 1 --out build/signoff/study-ff

Results
-------

The reference (reltol 1e-5, chgtol 1e-14) read 8.0041 at tt (vctrl 1.1283 V), 7.9909 at ss (1.0658 V) and 8.0030 at ff (1.2338 V).
The first table gives the bias of each setting's mean against the reference, in percent of gain.

=============================  ========  ========  ========
Setting                        tt        ss        ff
=============================  ========  ========  ========
reltol 1e-3, chgtol 1e-14      -0.080    +0.055    -0.033
reltol 3e-4                    +0.212
reltol 1e-4                    -0.029    +0.060    +0.072
chgtol 1e-15                   -0.039    -0.021    -0.021
chgtol 1e-13                   +0.012    +0.202    -0.815
=============================  ========  ========  ========

The second table gives the pair-to-pair spread (percent of gain) and the CPU time (seconds a frame).

=============================  ======  ======  ======  ======  ======  ======
Setting                        Spread  Spread  Spread  CPU     CPU     CPU
                               tt      ss      ff      tt      ss      ff
=============================  ======  ======  ======  ======  ======  ======
reltol 1e-5 (reference)        0.008   0.106   0.033   104     113     119
reltol 1e-3, chgtol 1e-14      0.047   0.135   0.082   19.1    22.4    23.6
reltol 3e-4                    0.033                   37.3
reltol 1e-4                    0.008   0.108   0.026   56.1    53.4    54.5
chgtol 1e-15                   0.007   0.100   0.027   39.5    41.7    37.1
chgtol 1e-13                   0.014   0.143   0.078   14.6    14.0    11.3
=============================  ======  ======  ======  ======  ======  ======

The bias does not fall steadily with reltol: at tt, reltol 3e-4 left the OTA's common mode 2 mV low and read 0.21% high, more than the default.
chgtol 1e-13 is the fastest and passes at tt, but at ff it left the common mode 9 mV high and read 0.8% low.
reltol 3e-4 was run at tt only, before it was dropped from the list.
At ss the servo drove vctrl up about 5 mV a pair in every run, because the sampled DAC step there is 4.4% short of the taps and the loop settles well above a gain of 8.
Most of the ss spread is therefore the DC slope's error in moving each pair to the fixed vctrl, and it is common to all settings.

Choice
------

The side runs use reltol 1e-3 with chgtol 1e-15 (``NUMERICS`` in adctools/calibration.py).
It is the only setting within 0.05% at tt, ss and ff, and it costs 35 to 45 CPU seconds a frame against 19 to 24 at the defaults (the spread is the machine's load).

A cal run at tt, 27 C (``signoff sim signoff/adc.toml cal --corner tt --samples 0 --at temp=27 -j 1``) ran 45 frames: 18 at the defaults (warm-up and trim) and 27 in the side runs at 34.7 CPU seconds a frame.
It took 21.3 CPU minutes in all and 17 minutes of wall time, with the two side runs side by side.

Comparators in the servo's runs
-------------------------------

The servo's runs see the 14 comparators as their measured input and clock capacitance (benches/servo/sub_adc_load.spice, sized by ``comparator_load`` in the same bench), and the conversions run every comparator as transistors.
``COMPARATORS`` in adctools/calibration.py selects ``"load"`` or ``"transistors"`` for the servo's runs.
The stand-in is kept only while the calibrated gain at a fixed vctrl agrees with the transistors within 0.02%.

The check runs each choice from its own warm-up (cal low from the operating point) and then four pairs at the chosen tolerances, at tt, 27 C, trim code 8, vctrl 1.1283 V:

.. code-block:: sh

   SERVO_STUDY=comparators signoff sim signoff/adc.toml cal --corner tt --samples 0 --at temp=27 -j 1 --out build/signoff/study-comparators

==================  =============  ==========  ======================  ========================
Comparators         Gain at        Spread (%)  CPU s a frame, pairs    CPU s a frame, warm-up
                    1.1283 V                   (chgtol 1e-15)          (defaults)
==================  =============  ==========  ======================  ========================
Measured load       8.0010         0.007       45                      19
Transistors         8.0008         0.003       80                      36
==================  =============  ==========  ======================  ========================

The load read 0.003% above the transistors, with a standard error of 0.004%, so the stand-in was kept.
That check was made on the comparators without their track-and-hold.

With each comparator behind its track-and-hold (cmp_th) the same command, at trim code 8 and vctrl 1.1203 V (commit fecc330, with the error amplifier's 1.46 pF filter of commit b36988c), gave:

==================  =============  ==========  ======================  ========================
Comparators         Gain at        Spread (%)  CPU s a frame, pairs    CPU s a frame, warm-up
                    1.1203 V                   (chgtol 1e-15)          (defaults)
==================  =============  ==========  ======================  ========================
Measured load       8.0072         0.076       67                      not printed
Transistors         8.0215         0.101       127                     63
==================  =============  ==========  ======================  ========================

The load now reads 0.177% below the transistors, with a standard error of 0.063%, against the 0.02% that the stand-in needs.
The hold capacitors are charged from their last held level at every track edge, which a fixed capacitance does not draw from the residue amplifier.
The servo's runs still use the stand-in, so cal's gain figures carry this difference; the stand-in is open (signoff/pending, servo_load) until a stand-in that keeps the track-and-holds and replaces only the comparators behind them passes the check, or the servo's runs take the transistors at about twice the CPU a frame.
