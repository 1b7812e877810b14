Design review findings
======================

The plan was reviewed before design work by reviewers who had no part in it, working by hand calculation and small Monte Carlo scripts of the plan's charge model. Second readings of the plan and the specification added more cases. The table keeps each finding that held for the plan, its severity, what the design does about it, and the run that covers it. Figures name their run and whether it took the schematic or the extracted core. Those of the circuit fixes (injector currents, edge time, pair mismatch, gm/Id) come from block runs made while sizing, whose development decks are not in the tree; the others name their run.

.. list-table::
   :header-rows: 1
   :widths: 22 8 35 35

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The turn-on kick becomes the calibration's floor: 1.3 mV of built-in pair offset from unequal coil currents rings the tank above the source noise, and a carrier alternating in phase against the ring loses ones.
     - serious
     - A common-gate branch carries the same DC into OUTN as the common-source branch into OUTP over matched cascodes (0.307 and 0.302 mA at tt, within 8 % at the four corners), the DAC turns on over 5.8 ns at tt (69 dB under a step at 915 MHz), the pair is 4 instances a side with sigma(dVth) of 0.85 mV, and the tank MIM is two mirrored halves. At each corner's calibrated code the nominal kick is 20 to 70 dB under the median noise start on the extracted core (``make kick``). With the pair's sides forced 3 sigma apart the receiver received without error at ff_cold and ss_hot (``make robustness``). In 10 mismatch samples at tt and code 28 the kick is 0.11 to 1.97 uV, the largest 13 dB under the median noise start of 8.6 uV (``make kick-mismatch``), and the model carries the kick as a start of its own at every corner.
     - receive_typical, receive_mismatch; ``make kick``; ``make kick-mismatch``; ``make robustness``; the model bench's kick term
   * - The wideband regime was overstated: at 1.6 times critical the growth rate is about 1.3e8 per second, and holding 2.2e8 at ss_hot needs more than full scale.
     - serious
     - The pair works at gm/Id of 18.4 at ss_hot, full scale is 1.49 mA, and the critical codes of the extracted core lie at 6.7 (ff_cold) to 15.1 (ss_hot). At the calibrated codes the growth rate is 3.7e8 (ss_hot) to 4.9e8 (ss_cold) per second, and at tt a carrier 40 MHz off loses 3.2 dB.
     - code_range; receive at ss_hot and ff_cold; ``make kick`` (growth, kick and noise start at the calibrated codes)
   * - A back-off of a fixed number of codes fits no corner set.
     - serious
     - The code drops by (code + 4 + 16) >> 5, a 32nd of its own tail current with the 4-LSB base, computed by shift and subtract. A sixteenth took the -70 dBm windows at ss_hot onto the threshold (``doc/failures.rst``).
     - receive at every corner; logic_bench checks the back-off of every search result from 0 to 63; the model's code gain against the yield in ``make sar-sizing`` (a 32nd is one code below code 44, which leaves more than 1 % false windows in a quarter to two thirds of the model's draws)
   * - Comparator offset was not calibrated out, because SAR steps and bits weighed it differently.
     - serious
     - Calibration and reception both use one-window decisions, and the integrator is cleared before every window.
     - receive_mismatch (0 errors in 3 samples); the model bench measures the comparator's switching point on its own integrator (sigma 1.40 to 1.46 mV in 16 instances at tt, ss_cold and ss_hot, 8.0 mV at ff_cold, sign-off run) and draws it in calibration_yield
   * - Two-window SAR steps are too noisy.
     - serious
     - Each decision is taken by its largest window, and the search takes 8 decisions over 14 windows (1, 1, 1, 2, 2, 2, 2 and 3) with overlapping steps. In the logic bench's noisy decision model (400 seeded searches a case, a threshold falling 0.35 to 1.2 neper a code) the landing spread is 0.19 to 0.98 code.
     - logic_bench (landing group); calibration_yield; ``make sar-sizing`` (landing spread 0.4 to 1.0 code in the model against 0.3 to 1.3 for the binary search)
   * - Bits framed from DONE are lost when the pattern starts off the window grid.
     - serious
     - The slicer frames on the first window decided 1, checks the start bit by a vote, and votes each bit so that one wrong edge window is tolerated. The bench places its pattern 0.38 us into a window.
     - receiver bench; logic_bench (frames at 4 whole-window and 6 sub-window offsets, edge windows decided either way)
   * - The -70 dBm margin exists only because devices are silent in transient.
     - serious
     - Reduced, not fixed. The noise bench (``.noise`` at the last lossy code with Q on, 902 to 928 MHz) put the core's total tank noise 20.7 dB above the share of the 50 ohm source at tt with the first cut's injector. With the common-gate branch it is 13.3 dB at tt and 14.9 dB at ss_hot on the extracted core. The model computes the error rates from ``.noise`` with Rayleigh and Rician statistics, and the receiver bench raises its source noise by the 15 dB allowance in receive_total_noise.
     - sensitivity (model estimate); receive_total_noise; pending (device_noise)
   * - Power-up had no defined start.
     - serious
     - The logic is held in reset while EN is low and calibrates from a synchronised EN edge, EN rises only after VDD and IREF, and CALERR flags an implausible code.
     - logic_reset; logic_bench (EN dropped mid-calibration and mid-frame); receiver bench with a VDD ramp before EN
   * - CPU time was understated.
     - serious
     - The 2 us receiver deck was measured first (figures below), and the bench's noise source was changed so that it sets no breakpoint every 0.2 ns.
     - ``make timing``; CI duration in the README
   * - calibration_time could pass vacuously.
     - minor
     - calibration_us is printed only when CALERR is low and the code lies inside 14 to 58.
     - ``tests/test_receiver_post.py``
   * - The -85 dBm stretch row is out of reach in this regime.
     - minor
     - The row stays printed as unmet with the model's estimate, -67.5 dBm at tt and -61.5 dBm at ss_hot with the total noise.
     - sensitivity (stretch, model bench); pending (sensitivity)
   * - One false noise window starts the slicer and nothing returns it to waiting.
     - serious
     - A frame needs its opening window and the next both decided 1, then one more 1 in the start bit's last two windows, a frame is a start bit and 8 data bits, and the slicer re-arms after it. A 2 to 2 tie in a bit is decided by its third window, so a frame opened one window early on a noise window still reads every bit (``doc/failures.rst``).
     - logic_bench (a false window 1, 2 and 3 windows before each start); logic smoke bench (seed 17)
   * - With its own device noise the receiver cannot receive -70 dBm.
     - serious
     - Reduced, not fixed. The project's row noise_excess holds the total at or under 15 dB over the source at every corner, and the receiver bench raises its source noise by that allowance (``excess_db``) in the stretch row receive_total_noise at tt.
     - noise bench (noise_excess); receive_total_noise; ``make total-noise``; pending (device_noise)
   * - The INJD sink carries 0.25 mA and 15 times the source's noise into OUTN and no signal.
     - serious
     - INJD is now a common-gate nfet driven from RFIN through its own 6 pF DC block, with a resistor to VSS as its DC path and a replica setting its gate. Its input conductance sits in parallel with the termination, which grew from 2 x 101 to 2 x 127 ohm. The common-source branch drives OUTP and the common-gate branch OUTN, so their signal currents add differentially.
     - noise bench; s11
   * - The plan's levers and the supply row do not meet, because two branches of 0.4 mA come to 1.15 to 1.2 mA in all.
     - serious
     - The injector is sized from the supply row, 0.61 mA for both branches at tt plus 0.02 mA of replica bias, and the resulting total noise of 13.1 dB over the source is written down.
     - supply_current; noise bench
   * - The gain of one DAC code omits the saturated amplitude.
     - serious
     - The decision no longer depends on the saturated amplitude (see the second round). The code gain was measured with ``benches/decision.sp`` at two codes a corner: near the calibrated codes one code moves the quiet windows by about 12 mV at tt, 5.4 mV at ss_hot and 21 mV at ff_cold, and the back-off was sized from it.
     - ``make decision``; receive at every corner
   * - A noisy early SAR decision cannot be undone.
     - serious
     - The steps after each decision add up to more than it (16 against 8, 4, 2, 2, 1, 1 and the final decision's 1), so a wrong early decision is undone by the later ones, crossing codes just below 16, 32 and 48 included.
     - logic_bench (landing at c50 of 15.7, 31.7 and 47.7)

Second round: the first cut resolved
------------------------------------

The first cut was run again with the tank resolved, and its device noise was broken down by device. Those findings (A) changed the plan, and a second reading of the revised plan added more (B).

.. list-table::
   :header-rows: 1
   :widths: 22 8 35 35

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - A1. The receiver bench stepped at up to 2 ns, past the tank's 1.09 ns period. At 0.1 ns the same circuit calibrated 16 codes lower and received nothing.
     - serious
     - The bench holds the step at or under 0.05 ns from 20 ns before each Q rise to 75 ns after it with a gated quadrature probe that keeps second-order integration, and its post prints the longest step there (fine_step_ns). The step halved moved no code and no decision at tt.
     - resolved_step (own row, every receiver run); ``make convergence``
   * - A2. The fixed threshold current made the decision follow the saturated amplitude, so one code moved the charge more than the input did.
     - serious
     - The integrator's level detector steers its whole current once ENV passes about 14 mV, so the margin counts time above the level, and the zero stands for a trigger time about 50 ns after Q rises.
     - ``make decision``; receive rows
   * - A3. With its own device noise the resolved receiver separates -70 dBm windows from quiet ones by 1.7 sigma.
     - serious
     - See device noise above. The total noise is 13.1 dB over the source at tt after the injector's rework, written down, and receive_total_noise runs it at tt.
     - noise bench; receive_total_noise; pending (device_noise)
   * - A4. The INJD sink carries no signal and 15 times the source's noise.
     - serious
     - Common-gate branch, see above.
     - noise bench; s11
   * - B1. At the detuned cap corners a slow growth rate loses 7 to 13 dB, and a hand Monte Carlo put 11 to 14 % of calibrations outside 1 % false and 1 % missed windows at b = 2.2e8.
     - serious
     - The trigger time is early, so the calibrated growth rate is 3.7 to 4.9e8 per second at every corner (``make kick``). The gap between the landing code and the code where -70 dBm windows fall through the threshold is still only 2.9 codes at ss_hot and 1.5 at ff_cold (5.7 at tt), so the back-off became a 32nd of the tail. The search now has overlapping steps, and the model's Monte Carlo of it puts the calibration yield at 35.5 % (ss_cold) and 70.9 % (ss_hot) with the source noise alone, lost to false windows at one code of back-off.
     - receive at every corner; logic_bench (landing); calibration_yield; ``make sar-sizing``
   * - B2. Eleven receiver runs of 25 CPU minutes exceed 8 cores for 30 minutes, and breakpoints damp the growing tank.
     - serious
     - CI runs seven receiver runs and the stretch run. The probe sets no breakpoint, the noise is gated to the probe's window, and the coarse step is 1 ns.
     - CI time in the README; ``make convergence``
   * - B3. The plan's levers and the supply row do not meet.
     - serious
     - The injector is sized from the supply row, see above.
     - supply_current; noise bench
   * - B4. receive_total_noise cannot pass at the detuned corners in this release.
     - serious
     - A stretch row at tt in CI, and ``make total-noise`` at every corner.
     - receive_total_noise; ``make total-noise``
   * - B5. The DAC's full scale might not cover the calibrated tail at ss_hot.
     - minor
     - The search landed at code 52 at ss_hot on the extracted core and backed off to 50, inside the 12 to 58 that CALERR allows, with 11 codes to the top.
     - code_range; calibration_time (CALERR withholds it)

The model against the transistors
---------------------------------

The model bench put every term of the plan's charge model beside a block run, and three findings came out of it.

.. list-table::
   :header-rows: 1
   :widths: 22 8 35 35

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1. The detector's level lies near the tank's saturated amplitude (246 mV against about 290 mV at tt, code 27), so the tank spends 15 to 20 ns in compression before the level detector fires, and that time still depends on the code. Treated as a fixed level and delay, the model's step was 5 % off at tt.
     - minor
     - The model measures the trigger delay at each code from the baseband blocks driven by the core's own envelopes, and the comparator's zero in trigger time at each code. The circuits are unchanged.
     - model_step (within 1.4 % at every corner)
   * - C2. A back-off of a 32nd of the tail is one code below code 44, which leaves more than 1 % false windows in a quarter to two thirds of the model's calibrations, and 5.4 % at the model's own code at ss_cold.
     - serious
     - Not fixed. A 16th raised the model's yield to 96.5 % at ss_cold and 89.2 % at ss_hot, but took the -70 dBm windows at ss_hot onto the threshold in the receiver bench with the earlier binary search, and the model calibrates below the receiver bench (C3). The back-off stays a 32nd until both agree.
     - calibration_yield (stretch); ``make sar-sizing``
   * - C3. The model calibrates 1 to 4 codes below the receiver bench (27 against 28 at tt, 47 against 51 at ss_hot). Its noise start comes from ``.noise`` at the last lossy code and the receiver's from the seeded source, so the two crossing codes need not agree, and the step, compared at the model's own code, does not test it.
     - minor
     - Written down. The datasheet gives the model's yield as a guide to the back-off, not a prediction.
     - model bench (calibrated_code); receiver bench (code)

Third round: the signed-off design read
---------------------------------------

The signed-off design was read as landed: its leaf netlists, the receiver's strobe margins in the clean-clone CI run, DC mismatch sweeps and short transients of the detector and the injector, and the model's terms against super-regenerative theory (A). The plan's third version, which adds the trim, the back-off in trigger time, a narrowband mode, listening and a frequency monitor, was then read by hand calculation and small scripts of the slicer and the search (B). This release takes the repairs of the signed-off design, the back-off in trigger time (CALM with a majority search) and the tank trim. The narrowband mode and listening are not built yet, and each finding that waits for them names its row on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 22 8 35 35

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - A1. The level detector fired at 21 mV of ENV - ENVREF at ff_cold, against 38 mV of saturated envelope at the calibrated code 18 and 16 mV at code 12, which CALERR accepted. Near saturation the decision followed the amplitude.
     - serious
     - The followers work in weak inversion (30/0.5 um, 2 uA each), where a follower pair rectifies hardest, and the level detector's pair is 20/3 against 24/3 um. The level is 7.2 mV at ff_cold and 5.2 to 7.3 mV over the corners (``benches/level.sp``, DC, schematic). At ff_cold and code 14 the saturated envelope was 30.4 mV, 4.2 times the level, and 26.0 mV at code 13, so CALERR's lower bound is now 14 (``benches/decision.sp``, extracted core, before the injector's replicas were matched). With the present injector it is 29.0 mV at code 14, 4.0 times the level. At the other corners' codes the envelope is 8 to 20 times the level. Code 12 would need gain ahead of the followers.
     - ``make decision`` and the decision deck at ff_cold, code 14; receive at ff_cold; logic_bench (CALERR at 14)
   * - A2. The level detector's threshold spread with sigma 5.5 mV in DC mismatch, and no run put the baseband in mismatch.
     - serious
     - The pair is 20/3 and 24/3 um over a 12/4 um mirror, the followers 30/0.5 um over 8/4 um sinks, and the replica two 60/0.5 um devices, to be drawn common centroid. In 30 samples the level is 7.24 mV with sigma 1.12 mV at ff_cold and 5.28 mV with sigma 1.12 mV at ss_cold, and ENV - ENVREF at rest spreads with sigma 0.75 mV. In 5 samples of the decision deck at ff_cold and code 14 every window fired, and the saturated envelope lay between 24.1 and 30.8 mV, 3.3 times the nominal level at the least.
     - ``make baseband-mismatch``
   * - A3. The injector's branch currents followed VDD and process, 208 to 411 uA over the corners, lowest at the crossings where noise_excess missed.
     - serious
     - The replicas carry the branch's cascode and sit at the branch's drain voltage, so the mirrors copy at matched Vds. Over the locked corners, 1.62 to 1.98 V at tt and the 19 crossings the common-source branch stays within -5.4 to +9.8 % of its 310 uA at tt and the common-gate branch within -10.6 to +12.6 % of its 312 uA (transient of the extracted core with its loads, Q low). At the crossings the noise bench now gives 13.71 dB at ss, -20 C, 1.62 V with low passives (15.02 dB before) and 15.05 dB at ss, 85 C, 1.62 V with low passives (15.68 dB before), still over the allowance, with the detector's larger input on the tank (``make crossed``, extracted core).
     - noise bench; ``make crossed``; supply_current; s11; pending (noise_excess_crossed)
   * - A4. The receive rows rested on one noise realisation and on the votes: at ss_cold and ss_hot the quiet windows ended around the comparator's threshold, against a budget of 1 % false windows.
     - serious
     - The receiver's post counts, after DONE, the quiet windows decided 1 and the carrier windows decided 0, read from DEC where the logic samples it, and the row quiet_windows_fired holds the first at 1 or fewer in every receiver run, mismatch samples included. The model bench's rows false_windows (0.3 % or less) and missed_windows at -70 dBm (1 % or less) hold the calibrated code at every corner. With CALM, the majority search and the trim, ``make decision-statistics`` (three noise realisations at ss_cold and ss_hot, commit 74dd7b3) calibrated ss_cold to 31, 32 and 32 with no bit error, no quiet window decided 1 and no carrier window decided 0.
     - quiet_windows_fired, quiet_windows_fired_mismatch (receiver); false_windows, missed_windows (model); ``make decision-statistics``
   * - A5. README, datasheet and the review table gave different total-noise results.
     - serious
     - ``make total-noise`` runs the four corners in one command and writes ``doc/total_noise.rst`` with ``doc/total_noise.py``, and the README, the datasheet and this table cite that table alone.
     - ``make total-noise``; tests of ``doc/total_noise.py``
   * - A6. A back-off in tail current cannot reach 99.9 % calibration yield, because one code is 0.25 to 0.74 neper across the corners.
     - serious
     - During the search CALM sinks about 0.13 uA more from INTN, which moves the comparator's zero 2.5 ns later in trigger time (21.5 to 28.8 mV of margin, sigma 0.9 to 1.4 mV, model bench). The last three decisions take a majority of three windows, so the search lands about 0.7 code under the code where half the windows fire. A shift in trigger time alone fits no two corners, because the growth at the trigger is twice as fast at the slow corners (``doc/failures.rst``), so a back-off of (R - 4) >> 4 codes stays, which is worth most at tt's low codes and takes none up to code 19, where ff_cold lands. The model's Monte Carlo sized both on the trimmed tank. The model's yield is 99.95 % at ss_cold and 99.96 % at ss_hot, over the stretch row's 99.9 % (clean-clone CI run of commit fdcefb8).
     - calibration_yield (stretch); false_windows, missed_windows; logic_bench (landing)
   * - A7. The model voted a 2 to 2 tie as 1 only when windows 2 and 3 were both 1, where the slicer takes the third window.
     - minor
     - The model's vote and its probability are the slicer's.
     - tests of the model (ties in both orders)
   * - A8. The model calibrated 1 to 4 codes below the receiver bench and predicted 0.04 % false windows where the transient's quiet windows ended around the threshold.
     - serious
     - The model bench measures the comparator's switching point on 16 comparators, each on its own integrator, with every margin read as STROBE rises, when the integrator's hold freezes it, and puts the model's threshold there. Before the baseband's resizing the model then calibrated to 28, 41, 50 and 17 against the receiver's 28, 42, 51 and 18 (model bench and receiver bench at the four corners, extracted core). With the resized baseband and injector the model calibrated to 24, 40, 53 and 15 against the receiver's 25, 42, 54 and 16 (sign-off run of the previous release), and with CALM, the new search and the trim to 23, 31, 42 and 17 against 23, 31, 44 and 19 (clean-clone CI run of commit b01a469). With the margins read as STROBE rises and the back-off of (R - 4) >> 4 it calibrated to 23, 32, 43 and 19 against 23, 31, 44 and 19 (clean-clone CI run of commit fdcefb8).
     - model bench (calibrated_code) against the receiver bench (code)
   * - A9. The level detector's tail and the quench switch had little headroom at ss_cold, DEC was sampled on the edge that drops STROBE, the noise bench worked at a third of the operating tail, and the comparator's offset was given twice, without kickback.
     - minor
     - The level detector's tail has 180 mV of Vds against 81 mV of Vdsat at ss_cold, and its pair 131 against 106 mV at ss_hot, the thinnest left. The quench switch is 96/0.15 um in 16 fingers, with 126 mV against 94 mV at ss_cold and code 42. The logic samples DEC one clock after STROBE rises, and STROBE falls one clock after that. The model bench prints the total noise at its calibrated code too (noise_excess_calibrated_db), and the comparator's one figure is its switching point with kickback.
     - flow_setup, flow_hold; logic_bench; model bench; pending (noise_calibrated_code)
   * - A10. At ff_cold most calibrations backed off to code 17, where every -70 dBm window was decided 0, and the model predicted none.
     - serious
     - Margins read as STROBE rises; back-off (R - 4) >> 4.
     - ``make landing``; model bench
   * - A11. A calibration held after the supply or the temperature moves can lose the -70 dBm windows.
     - serious
     - Not fixed in the circuit; the Pins table says to take EN low and high again.
     - datasheet (Pins); no bench
   * - B1. The envelope's hold node had no reset, so with more gain a saturated window would leave ENV above the level into the next windows.
     - serious
     - While RST is high ENV sinks 8 uA more and ENVREF 16 uA more, twice each node's own current, so both are treated alike and ENV - ENVREF returns to its rest offset. After a saturated window ENV - ENVREF was -1.48 mV at the next Q rise at ff_cold (codes 14 and 58) and -0.93 mV at ss_hot (code 58), and the quiet window after a fired one read -139 mV (decision deck, extracted core, before the injector's replicas were matched). With the present injector it is -1.19 mV at ff_cold and code 14, and the quiet window after a fired one reads -168 mV. The rest offset comes from the injector's current through the coil, which holds the tank 1 to 2 mV under VDD. In mismatch ENV - ENVREF returns to each sample's own rest offset within 4 uV, which reached -3.9 mV in one of 5 samples.
     - decision deck (cleared_mv, envelope_mv); baseband bench (env_cleared_mv)
   * - B2. In narrowband one code is coarser than the decision window.
     - serious
     - Not built; the narrowband mode brings a finer actuator.
     - pending (narrowband)
   * - B3. A search of 15 windows or more ends after 8 us.
     - serious
     - The new search keeps 14 windows (DONE 7.54 us after EN, 7.561 us at the most in the logic testbench).
     - calibration_time; logic_bench
   * - B4. A narrowband receiver run may pass its CPU budget.
     - serious
     - Not built; one narrowband run is measured before its rows are fixed.
     - pending (narrowband)
   * - B5. A wake-up preamble that runs into the start bit has no edge for the slicer.
     - serious
     - Not built; listening comes with the duty-cycled quench.
     - pending (duty_cycled_quench)
   * - B6. NB or TRIM changed while EN is high would break the windows' timing or the calibration.
     - minor
     - TRIM is a pin of pufra_rx that the system changes only while EN is low, which the datasheet states; NB comes with its mode.
     - datasheet (Pins); pending (narrowband)
   * - B7. A trim span of 0.63 pF reaches only 905 MHz at ff_cold.
     - minor
     - pufra_trim spans about 0.75 pF at tt, and its drawn, extracted bank reaches 804 to 932 MHz at ss_cold and 897 to 1014 MHz at ff_cold in steps of 1.36 MHz or less (range bench).
     - trim_low, trim_high, trim_step, trim_q, trim_monotonic (range bench)

Recorded runs
-------------

These runs are not part of CI. Unless named otherwise they take the drawn leaves from their extraction, as the sign-off runs do. This release added CALM, the majority search, the new back-off, the integrator's hold and the tank trim; of the records below only the decision statistics were made on that design, and the others are the previous release's. This release resized the detector and the level detector, gave the injector's replicas matched Vds and narrowed the quench switch. The baseband-mismatch, total-noise and crossed-corner records and one convergence run were made with those circuits, and so were the decision deck runs named below. The kick records and the sensitivity runs were made before them with the present search, and the robustness records and the earlier convergence runs with the earlier binary search (13 windows, 7.04 us), and none of these was run again.

Decision statistics
   ``make decision-statistics`` runs the receiver at ss_cold and ss_hot with the noise file read from 0, 1.1 and 2.3 us on, three realisations of the source noise a corner, on commit 74dd7b3 (CALM's 2.5 ns, the majority search, the back-off of (R - 2) >> 4 and the trim, with the bank as drawn before it was redrawn on its extraction, so the trim codes differ from this release's). All six received the 8 bits without error and decided none of their 14 quiet windows 1 and none of their 24 carrier windows 0. ss_cold calibrated to 31, 32 and 32 (trim code 3, 914.7 MHz) and ss_hot to 44, 42 and 42 (trim code 3, 916.0 MHz). The runs took 268,280 to 271,674 time points and 2,151 to 2,339 s of analysis each, three side by side with two other receiver runs and, for ss_hot, a clean-clone CI run, so the CPU figures are those of a loaded machine.

Baseband in mismatch
   ``make baseband-mismatch`` runs ``benches/level.sp``, a DC sweep that lifts both tank nodes together and finds the ENV - ENVREF at which TRIG flips less its rest value, in 30 mismatch samples at ff_cold and at ss_cold, and the decision deck at ff_cold and code 14 in 5 samples (schematic baseband, extracted core). The level was 7.24 mV with sigma 1.12 mV at ff_cold (5.0 mV at the least) and 5.28 mV with sigma 1.12 mV at ss_cold (3.0 mV at the least), where the former detector gave 18.8 and 15.8 mV with sigma 4.5 mV. In the decision deck every window fired, between 48 and 70 ns after Q rose, with a saturated envelope of 24.1 to 30.8 mV, and ENV - ENVREF at every Q rise equalled its sample's rest offset (-0.56 to -3.86 mV) within 4 uV. The target took 7 minutes 40 s on two threads.

Decision at fixed codes
   The margins in this record were read 1 ns before the strobe, where the deck now reads them as STROBE rises. On the resized baseband, before the injector's replicas were matched, the decision deck at ff_cold gave a saturated envelope of 26.0 mV at code 13 and 30.4 mV at code 14 against a level of 7.18 mV, and every window fired at code 14 (carrier windows at about 48 ns, quiet ones at 57 to 59 ns). A fired carrier window followed by a quiet one left ENV - ENVREF at -1.48 mV at the next Q rise, and the quiet window read -139 mV. Near each corner's landing the -70 dBm and quiet windows ended at +17.2 and -1.1 mV (ss_cold, code 39), +2.8 and -13.1 mV (ss_hot, code 47) and +69.5 and +11.1 mV (tt, code 25). With the present injector the deck at ff_cold and code 14 (``signoff sim benches/records.toml decision --corner ff_cold --samples 0 --at code=14``, 56,446 time points, 97 s) gave an envelope of 29.0 mV, ENV - ENVREF of -1.19 mV at every Q rise, -70 dBm windows firing at 49.2 to 49.6 ns and quiet ones at 58.9 to 60.7 ns. With the probe at 8 GHz, which halves the fine step (103,453 time points, 154 s), the margins moved 1.4 mV at the most in the -70 dBm windows and 4.3 mV in the quiet ones, which end 160 mV or more below zero, and the envelope 0.03 mV. The runs below were made on the former baseband.

   ``make decision`` runs ``benches/decision.sp``: the core, coil, bias, detector, integrator and comparator at a fixed code, with quiet windows and -70 dBm windows of both carrier phases against the kick, the tank resolved as in the receiver bench. It sized the level detector and the trigger time on the schematic before the leaves were drawn. At tt, codes 23, 26 and 29 put the -70 dBm windows at -69, +44 and +101 mV (lowest) and the quiet ones at -156, -17 and +51 mV (highest). The level detector fired 6 to 10 ns earlier in -70 dBm windows than in quiet ones.

Convergence
   ``make convergence`` runs the receiver at tt twice, with the step probe at 3 GHz (the sign-off run) and at 6 GHz, which halves the fine step, and compares INTP minus INTN at all 54 strobes and the calibrated code. On the schematic before the tank MIMs were resized, both runs calibrated to code 28 and received all 8 bits, and the margins moved by 1.9 mV on average (rms 2.2 mV, 7.2 mV at the most, about 0.2 ns of trigger time). On the extracted core the two runs again both calibrated to code 28 and received all 8 bits, and the margins at the 52 strobes moved by 1.8 mV on average (rms 2.2 mV, 8.9 mV at the most, in a quiet window next to a carrier edge). The halved run took 432,910 time points and 1,257 s. On this release's design the sign-off run at tt was set against the same deck with the probe at 6 GHz (``signoff sim benches/records.toml receiver --corner tt --samples 0 --at probe_freq=6e9``, longest fine step 0.023 ns). Both calibrated to code 25, received all 8 bits and decided the same 1 of 14 quiet windows 1. The margins at the 52 strobes moved 0.7 mV on average (rms 2.5 mV, 6.1 mV at the most), apart from the first window after EN, which ends at -764 mV and moved 80 mV. The halved run took 432,950 time points and 1,226 s.

Pattern offset, carrier phase and EN inside the ramp
   ``make robustness`` runs the receiver at tt with the pattern starting 141, 266 and 16 ns into a window (8.68, 9.305 and 10.555 us), besides the sign-off run's 391 ns (8.93 us), with the carrier at 90 degrees, and with EN rising at 0.25 us, halfway up the VDD ramp. All five received the 8 bits without error at code 28, or 27 with EN in the ramp, where calibration took 7.38 us from EN because the clock starts only at 0.6 us. With the pair's two sides forced 2.55 mV (3 sigma) apart either way, half on each side's extracted device, the receiver calibrated to code 17 at ff_cold and 50 at ss_hot and received without error in all four runs.

Total noise
   ``make total-noise`` runs the receiver at the four corners with the source noise raised by the 15 dB allowance of noise_excess, and writes the table that the README and the datasheet cite:

   .. include:: total_noise.rst

   With the former detector the same record lost 2 of 8 bits at tt (code 25), 1 at ss_cold (code 39), 3 at ss_hot (code 46) and all 8 at ff_cold (code 16). With the present one it calibrates 3 to 8 codes below the source-noise runs, and at tt the -70 dBm windows end 2 to 15 mV under the comparator's zero, so every one is decided 0. The four runs took 251,102 to 260,134 time points and 648 to 715 s of analysis time each, four side by side with four receiver runs of ``make crossed``.

Sensitivity
   ``make sensitivity`` lowers the carrier at tt and at ss_hot, where the decision margins are thinnest, with the present logic. With the source noise alone the pattern was received without error at -76 and -82 dBm at tt, with 2 bit errors at -86 dBm and 8 at -90 dBm, and without error at -73 and -76 dBm at ss_hot. With the source noise raised by the 15 dB allowance the sign-off run lost 1 bit at -70 dBm at tt (code 25), and -67 and -64 dBm were received without error. At ss_hot the receiver calibrated to code 44 with the raised noise and lost 8, 8 and 3 bits at -70, -67 and -64 dBm, and none at -61 and -58 dBm. A single 9-bit pattern gives no bit error rate, and the model's estimate of the level for a bit error rate of 1e-3 with the total noise is -67.5 dBm at tt and -61.5 dBm at ss_hot.

Kick against the noise start
   ``make kick`` runs ``benches/kick.sp``, ``benches/noise_start.sp`` and ``benches/growth.sp`` at each corner's calibrated code, all three timing the start from the middle of the DAC's turn-on (QS at 0.65 V) and extrapolating the growth from 1 mV to 30 mV back to it. That reference suits tt best, so the start amplitudes compare within a corner, not across corners.

   .. list-table::
      :header-rows: 1

      * - Corner, code
        - Kick, uV
        - Noise start, median of 10 windows, uV
        - Kick under the median, dB
        - Growth rate, 1/s
      * - tt, 28
        - 0.013
        - 8.6
        - 56
        - 3.9e8
      * - ss_cold, 42
        - 0.00045
        - 0.063
        - 43
        - 4.9e8
      * - ss_hot, 50
        - 0.00033
        - 1.0
        - 70
        - 3.7e8
      * - ff_cold, 17
        - 2.5
        - 24
        - 20
        - 4.6e8

   The three decks step at 20 ps. With the step halved at tt and code 28 (``--at step=10p``), the kick moved from 0.01302 to 0.01299 uV, the growth rate from 3.883e8 to 3.886e8 per second, and the ten noise starts by 3 % at the most (median 8.58 and 8.57 uV). The mismatch samples of the kick were run on the first cut only (0.03 to 1.55 uV at tt and code 37 in 10 samples).

Timing of the resolved receiver
   The 28.5 us receiver run with a 4 GHz single-sine probe took 361,000 time points and 1,300 s at tt on the schematic, past 25 minutes with eight runs sharing the machine. The quadrature probe at 3 GHz, a 100 ns window and a 1 ns coarse step brought the extracted run at tt to 253,345 time points and 778 s, and the slowest corner (ss_hot) to 824 s, with eight receiver runs sharing 8 cores. In this release's sign-off run it took 253,155 time points and 758 s at tt, and 265,296 time points and 830 s at ss_hot, the slowest, with eight receiver runs and ``make crossed`` sharing 8 cores.

Crossed corners
   ``make crossed`` runs the range, s11, noise and model benches at 19 crossings of process, supply, temperature and passives outside the locked corners, and the receiver at four of them, with the present logic. The four receiver runs had no bit error. Every figure held its row but the noise bench's, which gave 15.02 and 15.68 dB with slow devices, 1.62 V and low passives. The table is in the datasheet.

Source noise
   ``make noise-check`` runs ``benches/noise_check.sp``: the seeded, linearly interpolated source that the receiver bench uses, against ``.noise`` of a 50 ohm resistor at 27 C. Between 880 and 950 MHz the source's density is 8.45e-19 V^2/Hz against 8.29e-19 V^2/Hz from ``.noise``, 0.08 dB high.

First-cut records
-----------------

The three records below were made with the first cut's receiver bench, which stepped past the tank's period, so their codes and start amplitudes are not those of a resolved run. They are kept as they were made.

SAR landing spread
   ``make sar-spread`` runs the receiver bench at tt up to 9.2 us with the noise file read from 0, 1.1, 2.3, 3.7 and 5.3 us on. The calibrated codes (after the back-off) were 37, 39, 38, 39 and 35, and calibration_us was 7.038 in each. An earlier run of this target started the noise file late instead of early, so the first microseconds of calibration saw no noise at all and the codes went up to 56; that run is void.

Kick and noise start
   ``make records`` runs ``benches/kick.sp`` and ``benches/noise_start.sp`` at tt and code 37, both measuring the start amplitude by extrapolating the growth from 1 mV to 30 mV back to the middle of the DAC's turn-on. With RFIN silent the kick is 0.019 uV, and 0.03 to 1.55 uV in 10 mismatch samples (``--samples 10``), with the first cut's INJD sink. With the common-gate branch it is 0.020 uV nominal (``signoff sim benches/records.toml kick --corner tt --samples 0 --at code=37``), and the mismatch samples were not re-run. With the bench's source noise alone the ten windows started at 0.19, 0.59, 1.03, 1.13, 1.28, 2.10, 2.43, 2.59, 3.13 and 3.15 uV (median 1.7 uV). Neither measure has a known-answer test of its own, so they are records, not gates.

Timing of the receiver deck
   The 2 us receiver deck at tt (``make timing``) was run three ways. With a ``trrandom`` source it took 48,622 time points and 243 s (four runs sharing the machine). With the file source it took 5,699 time points and 28 s, and 4 us took 22,185 time points and 90 s. With ``set xtrtol=7`` as well, 4 us took 8,426 time points and 42 s. The whole 28.5 us run at tt then took 75,180 time points and 555 s of CPU in the sign-off run, and the slowest corner 78,917 time points and 584 s.
