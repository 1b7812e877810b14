Design failures
===============

Each entry is a failure met while building Pufra, with its cause and the fix that stands in the tree, or the pending row that holds it where there is no fix yet.

Receiver bench
--------------

The tank was stepped past its period
   The first cut's receiver deck ran ``tran 2n``, so ngspice took steps of up to 2 ns while the tank was small, which is exactly when a window is decided, and the tank's period is 1.09 ns. That run calibrated to code 37 and received every bit. With a 0.1 ns maximum step the same circuit calibrated to code 21 and received nothing (8 bit errors, step 24.8 mV). The bench now holds the step at or under 0.05 ns from 20 ns before each Q rise to 90 ns after it, and the post prints the longest step in those intervals as ``fine_step_ns``, which the row resolved_step holds at 0.05 ns.

A probe on the tank did not shorten the step
   A bench-side probe that scales the tank's differential voltage onto a capacitor, gated to the windows, left the steps at 0.13 ns (median) and 0.39 ns (longest) around each Q rise, with gains of 1e4, 1e5 and 1e6 alike (``benches/decision.sp`` at tt, code 35). The error control is relative once the probe is large, and before that the seeded noise's interpolation corners set the step. The probe now carries a 4 GHz sine of fixed amplitude, gated from 25 ns before each Q rise to 95 ns after it, which holds the step near 0.033 ns there (0.049 ns at the longest) and keeps second-order integration.

A 0.066 ns step still moved the quiet windows
   With a 2 GHz probe (steps of 0.066 ns, 0.099 ns at the longest) the quiet windows at tt and code 35 ended up to 17 mV (1.7 ns of trigger time) away from the 4 GHz run, while the carrier windows moved 3 mV. Between the 4 GHz and 8 GHz runs the quiet windows moved at most 3.7 mV and the carrier windows under 1 mV. The bench keeps 4 GHz, and ``make convergence`` runs the whole receiver at 8 GHz.

The resolved receiver ran past its 25 minutes
   The first resolved receiver runs took longer than 25 minutes at every corner. The seeded source noise holds the step near 0.14 ns everywhere, because its interpolated samples change slope every 0.2 ns, and the probe window reached 110 ns past each Q rise. The noise is now gated with the probe's window, which opens 25 ns (7 tank decay times) before each Q rise, and the window ends 95 ns after it, once the trigger time has passed and the tank has saturated.

The extracted leaves split every finger
   Signoff's extraction of the drawn leaves gives one transistor a finger, 561 devices in pufra_inj, pufra_sro and pufra_dac where the schematics have 110. With them every receiver run passed 25 minutes and was stopped, at every corner. The leaves are now extracted by the project's own Magic script (``make extraction``) with parallel fingers merged, which signoff accepts as matching the schematic, and the short receiver deck ran in 46 s against 283 s.

Merged fingers drew one finger's mismatch
   Magic writes merged fingers as one device with m, and the kit's threshold mismatch scales as 1/sqrt(l w mult), which m does not set, so the 80 fingers of one side of the pair drew the mismatch of a single 5 um finger. The resonance spread over 40 samples at tt grew from 0.062 to 0.36 MHz (range bench). ``layout/extraction_netlist.py`` now folds m into w and nf, with areas and perimeters scaled alike, and the spread at ss_hot came back to 0.061 MHz.

A sixteenth of the tail was too much back-off at ss_hot
   With the back-off at (code + 4) / 16, the receiver at ss_hot (schematic) landed at code 51 and backed off to 48, where the -70 dBm windows ended 8.9 to 14 mV above zero before the strobe. The integrator keeps steering its current to INTP during the comparator's decision, so the threshold sits near +9.5 mV there, and the last bit was decided 0. Between the landing and the code where the -70 dBm windows fall through the threshold there were 5.7 codes at tt, 2.9 at ss_hot and 1.5 at ff_cold, and the back-off took 2, 3 and 1. It is now (code + 4) / 32, which takes 1, 2 and 1.

The trim and CALM took the receiver over its CPU budget
   The clean-clone CI run of commit b01a469 spent 2,154 to 2,315 s of analysis on each receiver run and 305.7 CPU minutes in all, against 20 minutes a run and 200 in all. Three recorded receiver runs shared the machine for its first 40 minutes, which inflates the figures, but short paired runs of the same 3 us deck still put the new design at about 1.3 to 1.5 times the previous release's CPU a time point. The count of time points did not change (about 261,000 at tt). The cost is in the transistors: the trim adds 35 (a switch and four small DC-path devices a bit), the integrator's hold and CALM sink 17, and CALM's kit buffer 6, where the former receiver's leaf netlists held 91 transistor lines. CALM's second comparator run also took the model bench to about 15 minutes a corner. The receive_total_noise stretch row moved to ``make total-noise`` and the integrator fault to the cheap baseband bench, which was not enough. With nothing else on the machine, the clean-clone CI run of commit fdcefb8 took 149.8 CPU minutes in all and 711 to 742 s of analysis a receiver run, within both budgets, so most of the excess came from the load.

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

The extracted tank sat 36 MHz low
   Sized on the schematic with 15 fF of estimated wiring a side, the tank resonated at 915.9 MHz, but with the drawn leaves extracted it fell to 879.9 MHz at tt, because the pair's and the MIMs' wiring adds about 0.2 pF across the tank (122 fF between OUTP and OUTN alone). The two MIM halves went from 23 x 21.5 um to 21.5 x 20.9 um, and the wire loads in ``spice/pufra_core.sp`` now stand only for the runs between the leaves, which put the extracted tank at 914.2 MHz (range bench). The schematics alone now resonate near 953 MHz, so every bench takes the leaves extracted.

The first-cut baseband bench lost its probe
   ``benches/baseband.sp`` read the integrator's old tail node and drove a 100 ns envelope in its whole-period case, which the new decision counts as 0, so DEC never rose and the run was void. It now reads the steering tail (SS) and drives 125 ns of envelope.

Integrated noise underflowed near critical
   The noise bench first read ngspice's integrated totals (``onoise_total`` in the noise2 plot). At tt the last lossy code is 10, and there the totals came out as 1.9e-15 V with every device at zero, while the density was a clean peak of 1.8e-7 V per root hertz. ngspice integrates each interval as a power law, and across 0.1 to 1 MHz at 915 MHz the density's log-log slope runs into the hundreds, so the power law's coefficient underflows. The bench now squares the noise1 densities and integrates them itself with the trapezoid rule over 261 points.

Replica fingers narrower than the branches
   The first cut of the Vds-matched injector bias kept VBI at 10 uA and narrowed MR to two 4.2 um fingers, so that the area ratio of 30 would give 0.3 mA. The common-source branch drew 434 uA at tt and 379 to 530 uA over the corners and crossings (schematic, a 3 us transient of the core with its real loads), because a 4.2 um finger does not track a 6 um one in the kit's models, least of all across process. Every replica now uses 6 um fingers, the area ratio is 21, and VBI is 14 uA (14 fingers of M5 in pufra_bias).

The common-gate copy still followed VDD
   With MCS's drain held by the cascode replicas, the common-gate branch still moved from 252 to 285 uA between 1.62 and 1.98 V at tt and reached 15.4 % over its tt value at ff_hot, 1.98 V (schematic). Fed from an ideal 9.33 uA, the same branch moved only 279 to 292 uA, so most of the error came from the fold: MPD's gate sits about 1.2 V under VDD, which at 1.62 V left MRNC and MRN in triode. PMOS fold devices of L = 2 made ss_cold worse (232 against 248 uA) and wider ones gained a few uA. The fix moved MCN's gate from VDD to VBI, one RA drop over VM, so that the branch's drain no longer follows VDD, and set the fold to 5:4 so that the two branches carry the same current.

Narrower quench switch turned on earlier
   Cutting MQ from 38 to 16 fingers gave it saturation headroom at ss_cold, but its gate is most of QS's load, and the tail current at tt and code 28 rose 1.9 ns earlier with a 0.5 ns shorter edge (DAC alone with TAIL held at 1.03 V). C2 at 11 um brought that edge back to 6.7 ns, but in the core the tank still started 1.1 ns early (``benches/growth.sp`` at tt and code 37, schematic DAC). C2 is now 12 um, where the tank starts at 41.2 ns as before.

The INJD sink made noise and no signal
   The first cut's INJD branch was a degenerated sink that matched the injector's DC into OUTN. The noise bench put it and its source resistor at 15 times the source's share at tt, with the whole core 20.7 dB over the source. It became a common-gate branch from RFIN into OUTN with its own DC block and a resistor DC path, which brought the total to 13.1 dB.

S11 was read at five frequencies
   The s11 bench sweeps each tail code with ``ac lin 5 902e6 928e6``, so its figures hold at 902, 908.5, 915, 921.5 and 928 MHz, and they had been given as the worst from 902 to 928 MHz. Next to the critical code with Q on the reflection peaks between those points, near the tank's resonance. Copies of the s11 deck with 2,601 points over the band, 10 kHz apart, gave -16.9, -17.3, -16.8 and -16.0 dB at tt, ss_cold, ss_hot and ff_cold (tail codes 11, 8, 13 and 8 with Q on, at 917.8 to 919.8 MHz) against -17.8, -17.4, -17.6 and -16.3 dB at the five points (commit 8700d52, extracted core). The -8 dB limit holds. The README and the datasheet name the five frequencies, and the bench still samples five.

Layout
------

MIM bottom plates too close
   The first pufra_trim array put its units at a 3.8 um pitch, which left the 2.75 um metal3 plates of OUTP's half 1.05 um apart, under the kit's 1.2 um between bottom plates (capm.2b), and each plate 1.25 um from its neighbour's MIM, under the 1.34 um of capm.11. The pitch is now 4.0 um.

Every track across the whole array
   In the first cut every channel of pufra_trim carried all eight tracks from end to end, so bit 0, a single 12.5 fF unit a side, carried 100 fF of wiring, 44 fF of it to OUTP and 40 fF to bit 1's track (``make extraction``). A track now runs from its trunk only to the last unit of its bit in that channel, and a trunk only over the channels that use it, which brought bit 0 to 19 fF.

A slice line lost its via
   With the shorter tracks, a bit whose switch sits on a channel with none of its units also lost the via from its line to its trunk, which the channel's track had carried, and LVS found bits 0 and 1 open from their units. The line now has its own via on the trunk.

Tracks short of their trunk
   On OUTN's side the first tracks of pufra_trim ended 0.2 um outside their trunk, 0.1 um from the trunk's via (m2.2), because the end's offset was not mirrored with the side. Both ends now follow the side.

Neighbouring bit tracks bent the trim's steps
   With the tracks of neighbouring bits side by side at a 0.6 um pitch, the switch nodes of neighbouring large bits coupled by up to 37 fF on each side, and such a coupling counts only while one of the two bits is on. On the range bench's trim sweep with the drawn bank extracted, the bits' own steps then added up to 140 LSB against 127 for the whole bank, and the resonance stepped 4.6 MHz at code 31 to 32 and went backwards by 0.39 MHz at 23 to 24 (tt). Setting the tracks 0.5 um apart in bit order made the sweep rise at every code (smallest step 0.42 MHz at tt), but the bits still coupled by up to 36 fF (bits 5 and 6), and the step from code 63 to 64 was 5.3 LSB, 4.3 MHz at tt. The shields that stand now are in the entry on the bank's wiring below.

Shields between the tracks moved the tank
   OUTP's own tracks as shields between the bit tracks lie in parallel with each bit's units and grow with the track's length, not with the bit, so they reached half the units' capacitance on bits 1 to 3, and the sweep went backwards by 11.8 MHz at code 63 to 64 (tt). VSS shields cut the largest coupling between two bits to 9 fF and the bits' sum to 130 LSB, but they added about 0.08 pF of differential capacitance at code 0 (from the sweeps' resonances and the 12 nH coil), so code 0 resonated at only 903.5 MHz at ss_cold, and the s11 deck's trim search found no code within 5 MHz of 915 MHz there. The shields are now tracks of the half's own tank node, and the tank MIMs are set on the extracted bank (next entry).

The bank's wiring moved the tank and the binary weights
   The unit sizes and the tank MIMs were set on the schematic, whose bank has no wiring. With the drawn bank extracted, code 0 resonated at 918.9 MHz at ss_cold and 920.2 MHz at ss_hot, under trim_high's 928 MHz, and the largest in-band step was 4.30 MHz at tt, 2.51 MHz at ss_cold and ss_hot and 2.66 MHz at ff_cold, against trim_step's 1.5 MHz (range bench, every corner). Bit 6 weighed 68.7 LSB against 35.4 for bit 5 at tt. New unit sizes alone could not have closed the step. The step where a bit turns on moved with the other bits' states, by up to 2.5 LSB for bit 5 at tt (1.40 to 3.92 LSB), because neighbouring bits' tracks coupled their switch nodes by up to 36 fF. With a track of the half's own tank node between every two bit tracks, bit 2's step still moved by 0.7 LSB with bit 3's state, through their trunks, which lay side by side. A VSS trunk now lies between every two bit trunks too, and no bit's step moves by more than 0.3 LSB at tt. The shield tracks add wiring in parallel with each bit's units, a third to a half of the units on bits 0 to 4, so the units were sized from each bit's weight fitted over all 128 codes of the extracted sweep. The first resize still left steps of 0.44 to 2.66 LSB at tt, because the smaller units shortened the array's pitch and with it the wiring. Two more, with the pitch held by bit 0's and the dummies' 2.38 um, brought the units to 2.38, 2.21, 2.12, 2.15, 2.10, 2.16 and 2.19 um on bits 0 to 6, and the tank MIMs went from 18.71 x 18.11 to 18.71 x 16.96 um. With both halves' tank nodes on the top plates, code 0 now reaches 931.7 MHz at ss_cold and 933.0 MHz at ss_hot, code 127 falls to 896.6 MHz at ff_cold, and the largest in-band step is 1.36 MHz at ss_hot (range bench, every corner).

Switch fingers from an integer division
   Tcl's ``expr`` divided the schematic's whole-number switch widths by the finger count as integers, so bits 2 to 6 were drawn with 4 um fingers and LVS found MS2 at W = 8 against 9. The finger width is now formed as a double.

Via1 on narrow strips
   The pulls' 0.23 um drain strips and the small switches' strips, 0.18 um apart, leave no room for the kit's via1 drawing, which widens metal1 on both sides, and the first vias there broke via.5a and Magic's via1 overlap rules. Each now widens metal1 only away from its neighbour (``via1_tight``), with metal2 widened over it. The via stacks on OUTN's top-plate tails and the pulls also left metal3 islands under the 0.24 um2 minimum area, and each now sits on a 0.5 um square of metal3.

Baseband
--------

The decision followed the saturated amplitude
   The first cut's integrator steered a weakly biased pair with ENV against ENVREF and sank a fixed threshold current from INTP. Resolved at tt, the tank saturated at only 0.22 V differential at code 21 and ENV rose 37 mV, so the pair steered part of its current, and the charge followed the envelope's height, which follows the tail code. Every -70 dBm window ended at -27 to -31 mV and every quiet one at -48 to -59 mV, none above zero, while at code 30 all of them were above zero (``benches/decision.sp`` with the first cut's integrator, at codes 21 and 30). The integrator now has a level detector, a 2:3 pair with a mirror load and two inverters, which steers the whole 5 uA to INTN while ENV is above the level and to INTP otherwise, so the margin counts the time above the level.

A level near the saturated envelope
   With the level detector at about 25 mV (a 1:2 pair), the saturated envelope at the low codes was only a little above it, so the firing time still followed the code through the approach to saturation. At tt the -70 dBm and quiet windows were then only 1.5 to 2 codes apart. A 2:3 pair (about 14 mV, 5 sigma of the pair's offset) put them 5.5 codes apart at tt, 6.5 at ss_hot and 3.5 at ff_cold (``benches/decision.sp`` at two codes a corner, both pairs).

PMOS pairs had no headroom
   pfet_01v8 needs 1.0 to 1.25 V of gate drive at microamperes, so a PMOS pair on ENV, which sits near 0.8 V, has none at 1.62 V. The integrator pair and the StrongARM input pair are NMOS.

Followers alone could not give a quarter at code 12
   Moved into weak inversion (20/0.5 um at 2 uA), the followers raised the saturated envelope at ff_cold and code 12 only from 16 to 21 mV, close to the most a follower pair can rectify from the tank's 72 mV (a copy of ``benches/decision.sp`` that wrote the waveforms). With the level's sigma near 1 mV the level cannot go much under 6 mV, so the quarter rule holds from code 14 (30.4 mV against 7.2 mV) and not at 12. CALERR's lower bound follows it. Reaching code 12 needs gain ahead of the followers, which is not built.

A long mirror fired the level detector at saturation
   With the level detector's pair at 40/2.5 and 48/2.5 um and a 16/8 um PMOS mirror, the mirror's gate node took about 150 ns to settle, and TRIG rose 25 ns after ENV crossed the level, when ENV was within 1 mV of its saturated value (ff_cold, code 13, the waveform copy of the decision deck). Every window was decided 0. The mirror is 12/4 um and the tail 12 uA, which fire about 14 ns after the crossing at code 14 with the envelope still rising.

The lower level moved the search's landing
   At 7 mV the level detector stays fired about 20 ns longer after Q falls than at 18 mV (TRIG falls at 178 ns against 156 ns at ff_cold), which added about 190 mV to every window's margin at ff_cold, enough to move the landing 3 to 4 codes down to CALERR's new bound (``benches/decision.sp`` at ff_cold, codes 14 to 18, and ss_hot, codes 47 and 50). A 2 uA offset sink on INTP restored ff_cold but left ss_hot's windows 37 mV under the former design at code 50, where the margin moves only 4 mV a code, so the search would have run into CODE_MAX. The sink is now 1.8 uA.

The baseband bench's envelope edges ran past their windows
   With the followers in weak inversion and the level detector's larger pair on ENV, the detector's input is 67 fF a side at 915 MHz and ENV - ENVREF settles more slowly on the baseband bench's 0.3 V envelope step. Its 90 % rise no longer fell within 11 ns of the step and its 10 % fall not within 20 ns, so those measures found nothing and the run was void (``benches/records.toml`` baseband at tt). The rise is now measured over the whole 125 ns burst (25.2 ns from 10 to 90 %), and the fall time, which the clear while RST is high has replaced, gave way to ENV - ENVREF just before RST rises and at the next Q rise (0.08 and 0.02 mV at tt, schematic). The growth, kick, noise, range and s11 benches had loaded each tank node with a 30 fF estimate of the detector, and now take its 67 fF.

Comparator offset
   A strong, short tail and minimum latch devices gave 6.7 mV of offset sigma. A weak long tail, L = 1 um inputs and 2/0.5 um latch devices gave 1.8 mV.

ngspice control language
   ``round`` is a built-in function and cannot name a vector. ``meas ... find`` of an expression fails, so the difference is formed with ``let`` first. A difference of two failed measures computed in ngspice reads as a passing 0, so the deck writes raw values and the post script computes differences and refuses the failure value.

A single CALM device did not track ITH
   The shift of the zero that CALM makes is its sink's charge over the integration against the steered 5 uA, so the sink must be a fixed fraction of ITH. A single nfet of 0.83/8 um mirrored from ITH's 2/2 um diode gave 112 to 151 nA over the four corners, and one of 0.42/2 um gave 198 to 300 nA, because the threshold moves with channel length and with narrow width (operating point of 30 sinks on ideal 1 uA references at each corner, schematic, a deck not kept in the tree). Eight units of the diode's own size in series gave 115 to 117 nA at every corner. The sink is now seven such units in series behind a 0.42/0.5 um switch on CALM.

The steering pair followed TRIG's slow fall
   At ff_cold the level detector releases slowly, and TRIG took about 4 ns to fall from 1.9 to 0.2 V. The former pair had TRIG itself on its INTN gate, so SS followed the falling gate down, and for about 2 ns the tail drew its current from SS instead of from either integrating capacitor, then took the charge back from INTP when TRIGB rose (the decision deck's first two windows at ff_cold and code 14, written out). Each pair gate is now driven by a NOR gate with STROBE, so the edge is sharp and the tail stays on INTN until the flip. Every window's margin at ff_cold and code 14 rose by 15.5 to 19.4 mV with this (``benches/decision.sp`` on the former and the present integrator). The search's landing at ff_cold therefore has to be taken again on the present integrator.

Model bench
-----------

The baseband decks stopped at the end of their envelope
   The model bench drives the detector, integrator and comparator with each core window's envelope through an XSPICE filesource, whose file ended about 164 ns after Q rose, before the run's end. In a whole sign-off run the baseband decks at ss_hot and ff_cold stopped there on 'timestep too small', while the same decks had run in an earlier extraction whose capacitors came out in another order. The bench now holds each envelope's last value to 100 ns past the run's end, and the failing deck then gave the earlier run's margins within 3 uV.

The model calibrated below the receiver
   The model compared the margin 1 ns before the strobe with a comparator offset measured on ideal ramps, so its threshold sat at about 0 mV of margin. It calibrated 1 to 4 codes below the receiver bench (tt 27 against 28, ss_cold 40 against 42, ss_hot 47 against 51) and predicted 0.04 % false windows at its code at ss_hot, where the receiver's quiet windows end between -16 and +11 mV. In the receiver's searches, windows at +4.4 to +7.8 mV of margin decided 0 at every corner. The integrator still steers its current into INTP while the latch decides (about 6 mV/ns), and the decision kicks back onto the integrating capacitors, so the comparator switches near +10 mV. The comparator deck now drives each comparator from its own integrator and bisects that switching point, and the model puts its threshold there. The model then calibrates to 28, 41, 50 and 17 against the receiver's 28, 42, 51 and 18, each inside the model's landing distribution (model bench and ``benches/records.toml`` receiver runs at the four corners, extracted core).

A shared detector output shifted every comparator
   The first comparator deck fed all 16 integrators from one pufra_det, whose ENV with the kit's mismatch sat close to the integrators' level. Their trigger then fell about 17 ns after ENV did, near the strobe, and the switching points spread over -8.5 to +14 mV (sigma 7 mV), where two instances on another draw of the detector had switched at +10.3 and +11.1 mV. Each ENV is now ENVREF plus the step, and the 16 switching points at tt came to +10.2 mV with a sigma of 1.5 mV.

The sensitivity row went unmeasured
   With the threshold at the switching point and the slicer's tie rule, false windows at the total-noise calibrated code at ss_cold and ss_hot hold the bit error rate above 1e-3 at any level (0.39 % at ss_cold), and the bench printed no sensitivity figure, so the stretch row could not be read. The bench now prints the top of its search (-20 dBm) as the figure with a note and the floor as ``bit_error_floor``.

The resized level detector released near the strobe
   With the level at about 7 mV the level detector stays fired about 20 ns longer after Q falls, so TRIG falls within about 10 ns of STROBE's rise at ff_cold, and the integrator's steering moves while the latch decides. The model bench's comparator deck, which steps ENV down after Q would fall, then found the 16 switching points at ff_cold in two groups, near -4 mV and near +12 mV (sigma 8.0 mV), where the other corners gave -5.0 to -6.0 mV with sigma 1.4 to 1.5 mV (model bench of the sign-off run, schematic baseband). At the crossing of sf devices, 85 C and 1.62 V one comparator of the deck did not switch exactly once from 0 to 1 as its margin rose, and the model bench stopped there (``make crossed``). The receiver at ff_cold decided every window right (sign-off run). The integrator now holds its steering while STROBE is high, and the comparator deck's ENV falls earlier (next entry).

The hold alone left the comparator deck split
   With the integrator holding its steering while STROBE is high, the comparator deck at ff_cold still gave 13 switching points between -9.6 and -1.2 mV and 3 between +10.6 and +12.6 mV (mean -2.3 mV, sigma 7.4 mV, model bench at ff_cold). Written out, the deck's level detectors released TRIG between 178 and 203 ns after RST fell, because the deck held ENV 100 mV above ENVREF until 150 ns. The three that released before the margin is sampled, 1 ns before the strobe, saw the margin fall 9.6 mV until the strobe, and the others saw it rise 4.2 mV while the 5 uA still flowed into INTN. From the strobe on both groups moved alike, so the hold worked and the split came from the last nanosecond before the strobe. In the receiver TRIG falls well before the sample (176.5 ns at ff_cold and code 14 in the decision deck). The deck's ENV now falls at 125 ns, as Q would, and the 16 switching points at ff_cold came to +12.2 mV with sigma 2.5 mV, in one group, and those at ss_cold and ss_hot to -3.8 mV with sigma 2.3 and 2.4 mV (model bench). At tt, though, the same three instances now released before the sample and the other 13 after it, and the points split into +10.0 to +12.4 mV and -8.8 to 0 mV (mean -1.7 mV, sigma 6.9 mV, model bench at tt), where the deck with ENV held to 150 ns gave one group at -5.5 mV. The level detector takes 28 to 53 ns to release after ENV falls back at ff_cold (written out) and longer at the other corners, most likely because ENV then lies only the level's 5 to 7 mV under the threshold and the mirror recovers on a small current. Wherever ENV falls, some corner has TRIG falling within a nanosecond or two of the sample. The hold cannot reach the steering before STROBE rises, so the model's decks now read every margin as STROBE rises (Calibration logic, the back-off at ff_cold).

CALM's shift read through a straight line
   The first reading of CALM's shift took each comparator's switching trigger time with CALM low and high and turned the difference into margin with a straight line fitted through all 14 windows of the instance. With ENV falling at 125 ns the level detector releases sooner after a short pulse than after a long one, so the margin is not straight in the trigger time, and the fitted gains spread from 11.9 to 16.3 mV/ns at ff_cold. The shift then read 33.3 mV with sigma 3.5 mV (model bench at ff_cold). The bench now takes the margin that CALM adds at the two trigger times that both runs share, the bisection's opening windows, and adds the change of the switching point itself. The same tables then give 28.7 mV with sigma 1.4 mV, and 28.7 mV on the deck with ENV held to 150 ns.

The resized baseband lost the total-noise record
   With the source noise raised by the 15 dB allowance the former detector lost 2, 1, 3 and 8 of 8 bits at tt, ss_cold, ss_hot and ff_cold, and after the detector, level detector and injector of this release ``make total-noise`` lost 8, 2, 8 and 8. At tt the search landed at code 21 against 25 with the source noise alone, and the -70 dBm windows ended 2 to 15 mV under the comparator's zero while the quiet ones ended 40 to 90 mV under it (``margins.txt`` of the run), so the carrier's start, about 11 dB over the total noise's, no longer reaches the zero at that code. The search's landing on the largest of a decision's windows and the back-off in tail current set that code. The back-off in trigger time (CALM with the majority search), the trim and the back-off of (R - 4) >> 4 did not mend it. At tt with the raised noise the search landed at 21 against 23 with the source noise alone, and after DONE the -70 dBm windows ended 0.2 to 31.8 mV under the comparator's zero, 1 ns before the strobe, and the quiet ones 38 to 124 mV under it, so all 24 -70 dBm windows were decided 0 and the 8 bits lost (``signoff sim benches/records.toml receiver --corner tt --samples 0 --at excess_db=15`` on commit 8700d52, extracted core, 259,279 time points, 519 s of analysis). The other corners were not run on this design. The narrowband mode is the route, and the stretch row stands on ``signoff/pending`` as total_noise_reception.

Tank trim
---------

The planned switch gave a bank Q of 14
   With a 40 um top switch, halved a bit, and 11 fF units, an AC run of pufra_trim alone at full setting and 915 MHz gave a Q of 22 at tt and 13.6 at ss_hot (schematic), against the 40 that the tank's loss budget allows. The switch's on-resistance at ss, 85 C and a 1.62 V gate sets it. The switches are now 2.3 x 2^k um (147.2 um for bit 6), which gives 43 at ss_hot and 69 at tt on the range bench.

The DC paths shortened the small bits
   With the switch-node paths at 0.42/0.15 um, the pull-up's channel holds an off node close to VDD at 915 MHz, so an off bit still couples most of its units to the supply, and bit 0 stepped 0.43 of a unit while bit 6 stepped 1.02 (AC runs of the bank alone, tt, schematic). At L 4 and 8 the gate capacitance behind the channel did the same from the other side (0.68 and 0.53 of a unit). L 1 was the best at 0.80, but with equal units the step from code 63 to 64 was still 2.3 MHz at tt on the core, where the other steps were near 1.1 MHz. Bits 0 to 4 were given units of 2.61, 2.50, 2.44, 2.40 and 2.39 um against 2.38 um for bits 5 and 6, and every bit was within 1 % of its binary weight at tt, 4 % at ss_hot and 5 % at ff_cold, so the largest in-band step at tt was 1.26 MHz (range bench, tt, schematic bank). The sizes that stand were set on the extracted bank (Layout, the bank's wiring).

The trim could not reach 902 MHz at ff_cold with the middle code at 915 MHz
   A span of 0.73 pF at tt, with the fixed MIM set for 915 MHz at code 64, left ff_cold's lowest resonance at 907 MHz (AC sweep of the core with the extracted pair). Widening the span to 0.82 pF reached 900 MHz there but made the in-band step 1.56 MHz at ss, because the small units' capacitance is 1.5 times higher at ss than at ff_cold, where the MIM's area term alone moves by 1.25 times: the kit's perimeter term is 0.35 fF/um at high caps and 0.03 fF/um at low caps. A span of 0.75 pF at tt with a fixed MIM of 0.69 pF a half reached 899 MHz at ff_cold with an in-band step of 1.44 MHz at ss_cold (range bench, schematic bank), and 915 MHz at tt was then code 58, not the middle code. On the extracted bank the span is 0.69 pF at tt and the fixed MIM 0.65 pF a half (Layout, the bank's wiring).

A trim search with Q off would have missed by 15 codes
   With Q low the pair carries no current and its capacitance falls, so the tank resonates 16 MHz higher than at tail code 10 (931.8 against 915.8 MHz at trim code 64, tt, AC sweep of the core with the first trim sizing). The receiver's own deck can only take an operating point with EN low, where the logic holds Q low, so a search there would have set the trim about 15 codes low. The searches are made with Q on at tail code 32, where the resonance is within 2.5 MHz of that at tail codes 10 to 40, and the receiver deck makes its search on a replica core and coil held there from its own supply.

An AC sweep of the receiver broke its logic
   The first receiver deck with the trim searched on the receiver circuit itself, with a replica core beside it, before the transient. Icarus runs a VVP simulation once in an ngspice process, so the AC sweeps used it up: the transient printed "This VVP simulation has already run and can not be reused" 18 times, and the other run of the pair hung in the co-simulation's thread with 3 s of CPU (``signoff sim signoff/pufra.toml receiver --corner tt``, both runs stopped). The deck now loads the replica as a circuit of its own with ``circbyline``, with the models and cells from the head of the deck that signoff wrote, makes its AC sweeps there, and returns to the receiver with ``setcirc``, so the logic runs first in the transient. ``quit`` also hung once the co-simulation was loaded, so a failed search prints an error and shortens the transient to 10 ns.

Crossed corners
---------------

Noise over the allowance with slow devices and low passives
   ``make crossed`` gave 15.02 dB at ss, -20 C, 1.62 V and 15.68 dB at ss, 85 C, 1.62 V, both with low resistors and capacitors, over noise_excess's 15 dB (noise bench, extracted core). Against ss_hot the source's share falls there, so in units of it the coil's loss rises from 7.7 to 9.9 and the injector's devices from 10.2 to 13.4 (per-device ``.noise`` contributions written out from copies of the two runs' noise decks, extracted core). The other 17 crossings stay within the allowance, and the receiver at ss, 85 C, 1.62 V and low passives received the pattern without error at code 37. The injector's replicas now hold its branch currents at matched Vds, and ``make crossed`` on that design gave 13.71 dB at -20 C and 15.05 dB at 85 C, with the detector's larger input (67 fF a side) on the tank. The 85 C crossing is still over the allowance and stands on ``signoff/pending`` as noise_excess_crossed.

Calibration logic
-----------------

A false one just before a start bit
   In the smoke bench (seed 17), a noise window decided 1 in the window just before a real start bit, whose own edge window was decided 0. The two-of-three start vote accepted the frame two windows early, and three of eight bits came out wrong. A frame now needs its opening window and the next both decided 1, then one more 1 in the start bit's last two windows, so a lone noise window is dropped at the window after it. The seed-17 case passes.

A tie broken by the middle windows
   With the new start rule a noise window directly before a start bit whose edge window is decided 1 still frames the pattern one window early. Each bit then holds the last window of the bit before it, and an edge window decided as the old level makes a 2 to 2 tie. The two middle windows were then one old and one new window, so a bit rising from 0 to 1 read 0, in 7 of 12 such cases in the logic bench. A tie is now decided by the third window, which lies inside the bit whether the frame opened on the edge window, after it or one window early, and the logic bench counts those cases with the rest.

A fixed shift in trigger time fits no two corners
   The plan was to land the search where about half of the quiet windows fire with the comparator's zero moved about 3 ns later, and to receive with no code back-off. The model's terms from the sign-off run (replayed offline for every shift from 0 to 5 ns and many search tables) show that a shift in trigger time is worth twice as many nepers at ss_cold and ss_hot (growth at the trigger near 6.5e8 per second) as at tt and ff_cold (3.0 to 3.2e8). At ss_hot the -70 dBm windows miss once the threshold lies more than about 1.8 nepers over the landing point, while at tt quiet windows fire more than 0.3 % of the time until it lies about 1.1 nepers over it, so any single shift that keeps ss_hot receiving leaves tt with false windows, and the other way round. A back-off in codes is worth more nepers at the low codes of tt and ff_cold (0.6 and 1.1 a code) than at the high codes of the slow corners (0.24 to 0.28), which is the opposite trend, so the two together fit every corner. The search now lands with majority decisions, CALM moves the zero by a small fixed shift and the code backs off by a 16th, sized by the model's Monte Carlo (``doc/datasheet.rst``, Calibration logic).

The back-off took ff_cold under its -70 dBm windows
   At ff_cold the receiver calibrated to code 17 on three of four noise realisations (the noise file read from 1.1, 2.3 and 5.3 us on, calibration alone, extracted core), each from a search result of 18 backed off by one code, and at code 17 the decision deck decided all four -70 dBm windows 0, with margins of -17 to -19 mV as STROBE rises against a switching point of +2.2 mV. One code moves ff_cold's quiet windows by 40 to 50 mV, and the -70 dBm windows end only about 140 mV above them, so CALM's 28.6 mV, the search's landing about 0.7 code under its half-crossing and one code of back-off together left the carrier short. The model had put code 17's -70 dBm windows at +36.9 mV and missed none, for three reasons. It read its margins 1 ns before the strobe, where the integrator still steers after the level detector releases, and its comparator deck let ENV fall at 175 ns, so its switching point (-5.66 mV) belonged to another steering state than the receiver's, whose search windows put it between +3 and +10 mV on the same reading. Its baseband runs swung the tank around VDD, while the injector's current through the coil holds the core's tank 1.3 mV lower, where ENVREF's replica does not follow, so ENV stood 1.2 mV high and TRIG fell 4 ns late (179.5 against 175.5 ns). And it followed its terms at the landing codes from codes further off. The model's decks now read every margin as STROBE rises, with ENV falling as Q does, the baseband runs swing the tank around the core's own DC level, and the core and baseband also run at the model's code and both neighbours. The model then put 10 % of ff_cold's calibrations on code 17 and their yield at 86 %. The back-off is now (R - 4) >> 4, nothing up to result 19, so ff_cold lands on 18 and 19 (``make sar-sizing`` compares it with (R - 2), (R - 3) and (R - 5) >> 4). ``make landing`` then decided every -70 dBm window 1 at every code where the calibration lands at every corner, and the receiver on the realisation read from 1.1 us on calibrated to 18 and received all 8 bits.

The calibration holds only where it was made
   The search sets the tail code against the source noise at the supply and temperature at which EN rose, and the trim is set for the tank at that moment. Both the critical current and the tank's resonance move with supply and temperature (the critical tail code is 8.1 at ff_cold and 13.8 at ss_hot on the range bench of the clean-clone CI run of commit fdcefb8), and one code moves ff_cold's quiet windows by 40 to 50 mV (``make landing``), so a code and TRIM held after either moves can leave the -70 dBm windows under the comparator's zero. Nothing in the circuit follows a drift. The datasheet's Pins table tells the user to take EN low and high again after the supply or the temperature moves. No bench in the tree holds a code and TRIM across a drift, so the loss is not measured here.

Stale simulation binary
   vvp ran the previous binary after a failed compile. The smoke bench builds into a fresh temporary folder every run.
