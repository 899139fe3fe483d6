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
``benches/cal.py --comparators transistors`` runs the servo's runs at the corner on the comparators themselves, at about twice the CPU a frame; the bench cal_transistors does so at ss, 0 C, where the trimmed gain has the least room.
The stand-in is meant to agree with the transistors within 0.02% of the calibrated gain at a fixed vctrl.

The check runs each choice from its own warm-up (cal low from the operating point) and then four pairs at the chosen tolerances, at trim code 8 near that code's settling point.
The first pair of each run follows frames with cal low and reads about 0.2% lower than the next, so it is left out, as in the side runs:

.. code-block:: sh

   SERVO_STUDY=comparators signoff sim signoff/adc.toml cal --corner ss --samples 0 --at temp=0 -j 1 --out build/signoff/study-comparators

==============================================  ===========  ========  ===================  ===========  ===================
Stand-in                                        Corner       vctrl     Load - transistors   Std. error   CPU s a frame,
                                                                       (% of gain)          (%)          load / transistors
==============================================  ===========  ========  ===================  ===========  ===================
Load, comparators behind track-and-holds (1)    tt, 27 C     1.1205    -0.052               0.003        32 / 72
Load, comparators without track-and-hold (2)    tt, 27 C     1.1283    +0.003               0.004        45 / 80
Load, comparators behind track-and-holds (3)    tt, 27 C     1.1203    -0.177               0.063        67 / 127
Track-and-holds kept, comparators as load (4)   tt, 27 C     1.1187    -0.144               0.003        44 / 87
Track-and-holds kept, comparators as load (4)   ss, 0 C      1.0514    -0.084               0.003        55 / 88
==============================================  ===========  ========  ===================  ===========  ===================

(1) The committed stand-in, with the residues read where bank B's tie gates open (90% of b_tie's fall), ``signoff sim`` on commit 2d6b68e; the rows below read them at b_tie's mid-point, where the track-and-holds' pedestal had begun.
(2) The first cut, whose comparators had no track-and-hold.
(3) Commit fecc330, with the first pair of each run included.
(4) Each comparator replaced by 3.4 fF on each of its four inputs and 3.0 fF on its clock, behind the real track-and-holds, in a version of the bench that was not committed; in the side runs at ss, 0 C it took 61 CPU seconds a frame against 46 with the load, so it was not kept.

No stand-in passes.
At a fixed vctrl the committed load reads the gain 0.052% below the transistors.
In closed loop the difference has the other sign, because the storage capacitors open about 0.22 ns after bank B's tie gates and take the start of the track-and-holds' pedestal, which the load leaves out, and the servo balances what they hold: at ss, 0 C cal on the load settles at 8.0359 and cal_transistors at 8.0286, 0.09% apart (``signoff sim`` on commit 2d6b68e).
cal's gain figures therefore carry the load's difference (signoff/pending, servo_load), and cal_transistors gives the figure at ss, 0 C on the comparators themselves.
