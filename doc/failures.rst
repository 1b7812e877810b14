Design failures
===============

Each entry is a failure met while building the first cut of Pufra, with its cause and the fix that stands in the tree.

Receiver bench
--------------

Source noise set a breakpoint every 0.2 ns
   The first receiver deck drew the 50 ohm source's noise from ``trrandom``. Every sample is a breakpoint, and ngspice cuts its step to a tenth of the interval after each one, so the deck took 22.6 time points a nanosecond even while the tank was quiet. The 2 us receiver deck ran 48,622 time points in 243 s, which puts the 28.5 us run near 36 CPU minutes against a budget of 12. The fix draws the same kind of source from a seeded file of Gaussian samples every 0.2 ns (``benches/source_noise.py``), read by XSPICE ``filesource`` with linear interpolation, which sets no breakpoints. The sample spread is 2kTR/ts divided by the interpolation's sinc squared at 915 MHz, and ``make noise-check`` compares its density with ``.noise`` of the source resistor.

XSPICE tightened the truncation tolerance
   Any XSPICE device makes ngspice drop ``trtol`` from 7 to 1 for the whole circuit. With the file source the 4 us deck still took 22,185 time points and 90 s. ``set xtrtol=7`` keeps the analog default and brought it to 8,426 time points and 42 s.

Failed measures in a short run
   A run that stops before the pattern ends made ``meas avg`` of the supply return exactly 0, which voids the run. The supply is now measured only when the run covers the whole pattern.

Noise realisations started late
   The first SAR spread run shifted the noise file later in time, so the first microseconds of calibration saw no noise at all and the calibrated codes went up to 56. The file is now read from ``noise_delay`` on (a negative time offset), and the rerun landed at 35 to 39.

RF core
-------

DAC switched in the unit sources
   With the quench switch in the units' sources, the sources floated up while Q was low and dumped a 1 ns current step at turn-on, so the kick was only 34 dB below a step. The quench switch moved to the drain side, on TAIL.

Bit switches in the drains with their gates at VDD
   At ff_cold the switches had almost no overdrive, and the node between switch and unit dumped its charge at turn-on. The bit switches moved into the unit sources.

Bit selection on the unit gates
   Transmission gates on the unit gate lines were too weak at ss_cold. The gate lines floated 90 mV high and code 21 gave 0.92 mA instead of 0.55 mA. Source switches replaced them.

Tail overshoot at turn-on
   The units' channel charge lifts the IDAC line when the quench switch closes. With 4/1 um units the tail overshot by 60 %. Units of 2/0.5 um and 1.9 pF on IDAC brought it to about 15 % at tt and 21 % at ff_cold, settling in about 20 ns. The rest remains, so calibration lands on lower codes than the AC range bench suggests.

Base current of 0.2 mA
   With the pair at gm/Id of 18 or more, the critical tail current is only 0.24 to 0.43 mA, and a 0.2 mA base put the critical codes at 1.8 (ff_cold) to 10.7 (ss_hot). The base is 4 units (90 uA), and the back-off counts it as 4 LSBs.

``linearize`` starts a new plot
   A ``wrdata`` of vectors that were not linearized failed with "no such vector" after ``linearize``. Vectors are written before linearizing, or linearized together.

Integrated noise underflowed near critical
   The noise bench first read ngspice's integrated totals (``onoise_total`` in the noise2 plot). At tt the last lossy code is 10, and there the totals came out as 1.9e-15 V with every device at zero, while the density was a clean peak of 1.8e-7 V per root hertz. ngspice integrates each interval as a power law, and across 0.1 to 1 MHz at 915 MHz the density's log-log slope runs into the hundreds, so the power law's coefficient underflows. The bench now squares the noise1 densities and integrates them itself with the trapezoid rule over 261 points.

The INJD sink made noise and no signal
   The first cut's INJD branch was a degenerated sink that matched the injector's DC into OUTN. The noise bench put it and its source resistor at 15 times the source's share at tt, with the whole core 20.7 dB over the source. It became a common-gate branch from RFIN into OUTN with its own DC block and a resistor DC path, which brought the total to 13.1 dB.

Baseband
--------

PMOS pairs had no headroom
   pfet_01v8 needs 1.0 to 1.25 V of gate drive at microamperes, so a PMOS pair on ENV, which sits near 0.8 V, has none at 1.62 V. The integrator pair and the StrongARM input pair are NMOS.

Comparator offset
   A strong, short tail and minimum latch devices gave 6.7 mV of offset sigma. A weak long tail, L = 1 um inputs and 2/0.5 um latch devices gave 1.8 mV.

ngspice control language
   ``round`` is a built-in function and cannot name a vector. ``meas ... find`` of an expression fails, so the difference is formed with ``let`` first. A difference of two failed measures computed in ngspice reads as a passing 0, so the deck writes raw values and the post script computes differences and refuses the failure value.

Calibration logic
-----------------

A false one just before a start bit
   In the smoke bench (seed 17), a noise window decided 1 in the window just before a real start bit, whose own edge window was decided 0. The two-of-three start vote accepted the frame two windows early, and three of eight bits came out wrong. The same four windows (1, 0, 1, 1) also come from a real start whose second window was missed, so a stricter vote would trade false starts for missed ones. The case stays in the smoke bench as an expected failure and on the pending list.

Stale simulation binary
   vvp ran the previous binary after a failed compile. The smoke bench builds into a fresh temporary folder every run.
