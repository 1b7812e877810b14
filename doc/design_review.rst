Design review findings
======================

The plan was reviewed before design work by reviewers who had no part in it, working by hand calculation and small Monte Carlo scripts of the plan's charge model. Second readings of the plan and the specification added more cases. The table keeps each finding that held for the plan, its severity, what the design does about it, and the run that covers it. Figures are from the schematic. Those of the circuit fixes (injector currents, edge time, pair mismatch, gm/Id) come from block runs made while sizing, whose development decks are not in the tree; the others name their run.

.. list-table::
   :header-rows: 1
   :widths: 22 8 35 35

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The turn-on kick becomes the calibration's floor: 1.3 mV of built-in pair offset from unequal coil currents rings the tank above the source noise, and a carrier alternating in phase against the ring loses ones.
     - serious
     - A common-gate branch carries the same DC into OUTN as the common-source branch into OUTP over matched cascodes (0.307 and 0.302 mA at tt, within 8 % at the four corners), the DAC turns on over 5.8 ns at tt (69 dB under a step at 915 MHz), the pair is 4 instances a side with sigma(dVth) of 0.85 mV, and the tank MIM is two mirrored halves. At the calibrated code at tt (37) the kick is 0.020 uV nominal (0.019 uV with the first cut's sink in place of the common-gate branch), and with the sink it was 0.03 to 1.55 uV in 10 mismatch samples (sigma 0.51 uV, not re-run), against a median source-noise start of 1.7 uV over 10 windows. The budget of 6 dB under the noise start (0.85 uV) is missed by the worst samples, and the forced 3 sigma runs are not built, so the case stays open on the pending list.
     - receive_typical, receive_mismatch; ``benches/kick.sp`` and ``benches/noise_start.sp`` at tt (``make records``)
   * - The wideband regime was overstated: at 1.6 times critical the growth rate is about 1.3e8 per second, and holding 2.2e8 at ss_hot needs more than full scale.
     - serious
     - The pair works at gm/Id of 18.4 at ss_hot, full scale is 1.49 mA, and the critical codes lie at 6.4 (ff_cold) to 15.7 (ss_hot). At the calibrated code at tt (37) the growth rate is 5.2e8 per second and the loss 40 MHz off is 2.6 dB.
     - code_range; receive at ss_hot and ff_cold; ``benches/growth.sp`` at code 37, tt
   * - A back-off of a fixed number of codes fits no corner set.
     - serious
     - The code drops by (code + 4 + 8) >> 4, a sixteenth of its own tail current with the 4-LSB base, computed by shift and subtract.
     - receive at every corner; the logic smoke bench checks the arithmetic
   * - Comparator offset was not calibrated out, because SAR steps and bits weighed it differently.
     - serious
     - Calibration and reception both use one-window decisions, and the integrator is cleared before every window.
     - receive_mismatch (0 errors in 3 samples)
   * - Two-window SAR steps are too noisy.
     - serious
     - Each step is decided by its largest window, with 1, 1, 2, 2, 3 and 4 windows for bits 5 to 0 (13 in all). Over five noise realisations at tt the calibrated code landed at 35, 37, 38, 39 and 39.
     - ``make sar-spread``; receive rows
   * - Bits framed from DONE are lost when the pattern starts off the window grid.
     - serious
     - The slicer frames on the first window decided 1, checks the start bit by a vote, and votes each bit so that one wrong edge window is tolerated. The bench places its pattern 0.38 us into a window.
     - receiver bench; logic smoke bench (four frame variants)
   * - The -70 dBm margin exists only because devices are silent in transient.
     - serious
     - Reduced, not fixed. The noise bench (``.noise`` at the last lossy code with Q on, 902 to 928 MHz) put the core's total tank noise 20.7 dB above the share of the 50 ohm source at tt with the first cut's injector. With the common-gate branch it is 13.1 dB at tt and 14.6 dB at ss_hot. The model and the raised-noise run are not built.
     - pending (device_noise)
   * - Power-up had no defined start.
     - serious
     - The logic is held in reset while EN is low and calibrates from a synchronised EN edge, EN rises only after VDD and IREF, and CALERR flags an implausible code.
     - logic smoke bench (reset case); receiver bench with a VDD ramp before EN
   * - CPU time was understated.
     - serious
     - The 2 us receiver deck was measured first (figures below), and the bench's noise source was changed so that it sets no breakpoint every 0.2 ns.
     - ``make timing``; CI duration in the README
   * - calibration_time could pass vacuously.
     - minor
     - calibration_us is printed only when CALERR is low and the code lies inside 12 to 58.
     - ``tests/test_receiver_post.py``
   * - The -85 dBm stretch row is out of reach in this regime.
     - minor
     - The row stays printed as unmet once the model estimates it.
     - pending (sensitivity)
   * - One false noise window starts the slicer and nothing returns it to waiting.
     - serious
     - The start bit must pass a vote (two of the next three windows), a frame is a start bit and 8 data bits, and the slicer re-arms after it. A false one right before a real start still frames the pattern early.
     - logic smoke bench: 400 idle windows with 1 % false ones, then two patterns; pending (false_start)
   * - With its own device noise the receiver cannot receive -70 dBm.
     - serious
     - Held, see the noise floor above. The project's row noise_excess holds the total at or under 15 dB over the source at every corner, and the receiver bench is to raise its source noise by that allowance.
     - noise bench (noise_excess); pending (device_noise)
   * - The INJD sink carries 0.25 mA and 15 times the source's noise into OUTN and no signal.
     - serious
     - INJD is now a common-gate nfet driven from RFIN through its own 6 pF DC block, with a resistor to VSS as its DC path and a replica setting its gate. Its input conductance sits in parallel with the termination, which grew from 2 x 101 to 2 x 127 ohm. The common-source branch drives OUTP and the common-gate branch OUTN, so their signal currents add differentially.
     - noise bench; s11
   * - The plan's levers and the supply row do not meet, because two branches of 0.4 mA come to 1.15 to 1.2 mA in all.
     - serious
     - The injector is sized from the supply row, 0.61 mA for both branches at tt plus 0.02 mA of replica bias, and the resulting total noise of 13.1 dB over the source is written down. The receiver bench has not been run with it, so its supply current (expected near 0.94 mA at tt) is not measured yet.
     - supply_current; noise bench
   * - The gain of one DAC code omits the saturated amplitude.
     - serious
     - Not measured yet at ff_cold. The step at -70 dBm is 174 mV at ff_cold and 60 mV at ss_cold (receiver bench).
     - pending (code_gain)
   * - A noisy early SAR decision cannot be undone.
     - serious
     - Not fixed. The top steps keep one window each.
     - pending (sar_early_decision)

Recorded runs
-------------

Source noise
   ``make noise-check`` runs ``benches/noise_check.sp``: the seeded, linearly interpolated source that the receiver bench uses, against ``.noise`` of a 50 ohm resistor at 27 C. Between 880 and 950 MHz the source's density is 8.45e-19 V^2/Hz against 8.29e-19 V^2/Hz from ``.noise``, 0.08 dB high.

SAR landing spread
   ``make sar-spread`` runs the receiver bench at tt up to 9.2 us with the noise file read from 0, 1.1, 2.3, 3.7 and 5.3 us on. The calibrated codes (after the back-off) were 37, 39, 38, 39 and 35, and calibration_us was 7.038 in each. An earlier run of this target started the noise file late instead of early, so the first microseconds of calibration saw no noise at all and the codes went up to 56; that run is void.

Kick and noise start
   ``make records`` runs ``benches/kick.sp`` and ``benches/noise_start.sp`` at tt and code 37, both measuring the start amplitude by extrapolating the growth from 1 mV to 30 mV back to the middle of the DAC's turn-on. With RFIN silent the kick is 0.019 uV, and 0.03 to 1.55 uV in 10 mismatch samples (``--samples 10``), with the first cut's INJD sink. With the common-gate branch it is 0.020 uV nominal (``signoff sim benches/records.toml kick --corner tt --samples 0 --at code=37``), and the mismatch samples were not re-run. With the bench's source noise alone the ten windows started at 0.19, 0.59, 1.03, 1.13, 1.28, 2.10, 2.43, 2.59, 3.13 and 3.15 uV (median 1.7 uV). Neither measure has a known-answer test of its own, so they are records, not gates.

Timing of the receiver deck
   The 2 us receiver deck at tt (``make timing``) was run three ways. With a ``trrandom`` source it took 48,622 time points and 243 s (four runs sharing the machine). With the file source it took 5,699 time points and 28 s, and 4 us took 22,185 time points and 90 s. With ``set xtrtol=7`` as well, 4 us took 8,426 time points and 42 s. The whole 28.5 us run at tt then took 75,180 time points and 555 s of CPU in the sign-off run, and the slowest corner 78,917 time points and 584 s.
