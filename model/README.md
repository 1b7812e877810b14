# Receiver model

`pufra_model.py` is the Python model of Pufra's windows, bits and calibration search. It takes its terms from block runs at one corner, and `bench.py` is the model bench that makes those runs, builds the model and compares it with a short transistor run. signoff runs it as the command bench `model` at every corner (`make model` runs it at tt).

## The model

Every window starts the tank from a start amplitude V0 at the turn-on reference tref, where the DAC's QS node passes 0.65 V. The tank grows along its growth profile, which settles to the growth rate b once the tail has turned on, leaves its linear range at 10 mV of differential amplitude, and the integrator's level detector fires a trigger delay later. The accumulator turns the trigger time T into the margin M = G (T_zero - T), read 1 ns before the strobe, and the comparator decides 1 when M exceeds its switching point. The docstring of `pufra_model.py` gives the equations.

The switching point is not the comparator's offset on an ideal input. Between the sample and STROBE's rise the envelope has long fallen below the level, so the integrator steers its 5 uA and the 1.8 uA offset sink into INTP, and INTP - INTN falls by about 7 mV/ns. While STROBE is high the integrator sends the 5 uA to VDD, and only the offset sink still moves the margin. The decision also kicks back onto the 0.98 pF integrating capacitors. With the hold the switching point lies at +12.2 mV of margin at the sample at ff_cold and -3.8 mV at ss_cold and ss_hot (sigma 2.3 to 2.5 mV, model bench with the hold). At tt three of the 16 level detectors release TRIG before the sample and the rest after it, so the points split near +11 and -4.7 mV (sigma 6.9 mV), because the margin between the sample and STROBE's rise is still steered.

| Term | Where it comes from |
|---|---|
| growth rate b against code | small-signal growth -g/2C of the tank at resonance for all 64 codes (AC), and the transient growth profile at three codes (2, 2.8 and 3.8 times the critical tail current) and at the calibrated code |
| start per volt of source amplitude, 915 MHz and the tank's own frequency | -70 dBm and -100 dBm windows of the core deck, on the growth profile |
| turn-on kick | a window with RFIN silent, spliced onto a free-running ring |
| noise start, source alone and total | `.noise` of the core and coil at the last lossy code (input-referred), weighted by the start kernel of the free-running ring |
| noise at the calibrated code (printed only) | the same `.noise` at the model's calibrated code, weighted by that code's start kernel |
| trigger delay | the baseband blocks (bias, detector, integrator, comparator) driven by every core window's own envelope |
| accumulator gain G and T_zero | the same baseband runs, margin at the strobe's sample against firing time |
| detector level and delay (printed only) | the baseband blocks on a synthetic exponential envelope at three growth rates |
| comparator switching point, mean and sigma | 16 comparators with the kit's mismatch, each on its own bias and integrator, whose ENV steps above ENVREF at a trigger time that each instance bisects over 14 windows (0.26 mV) |
| DAC unit sigma | 40 extracted DAC instances with the kit's mismatch, operating points at single-bit codes |

The extracted DAC merges each bit's units into one device, whose mismatch draw has the statistics of the sum of its units, so the unit sigma is taken from each bit's share of the full scale.

The comparator deck (`decks/comparator.sp`) drives each comparator from its own pufra_int, so the comparator's inputs are the integrator's own cap_mim_m3_1 capacitors (22 x 22 um), charged by the integrator as in the receiver, with no source on INTP or INTN. ENV is ENVREF plus a 100 mV step from the trigger time until 125 ns after the Q rise, as Q falls, and ENVREF comes from a pufra_det on a silent tank. The first two windows of each instance bracket the switching point (trigger 5 ns after the Q rise decides 1, 110 ns decides 0), and the other twelve bisect it. The margin of every window is read at the sample 1 ns before the strobe, as in the baseband decks, and the switching point lies halfway between the nearest margins decided 0 and 1. The deck runs twice, with CALM low and high. CALM's shift of the zero is the margin that CALM adds in the two opening windows, whose trigger times both runs share, plus the change of the switching point, and the bench prints its mean and sigma over the 16 instances (`calm_shift_mv`, `calm_shift_sigma_mv`) and the mean over the accumulator's gain at the model's code (`calm_shift_ns`).

The kit draws device mismatch only when MC_MM_SWITCH is 1. signoff's header sets it to 0 at `--samples 0`, so the two mismatch decks set it to 1 after the header and fix their own seeds (`.option seed`).

The calibration mirrors `rtl/pufra_cal.sv`: trial code 32, eight decisions of 1, 1, 1, 1, 3, 3, 3 and 1 windows, a three-window decision crossed when two or three of its windows decided 1, steps of 16, 8, 4, 2, 2 and 1 both ways and then 1 down only for the last two, the result the code after the last step, and the back-off (R - 2) >> 4 clamped to 14..58. During the search the threshold is taken at the switching point less CALM's measured shift (its mean, and in the yield each draw's own shift from its spread). The model's calibrated code is the median of the exact landing distribution with CALM's mean shift, backed off. Bits are voted from four windows as the slicer does: three or four ones give 1, and a tie of two is decided by the third window. For example the windows 1, 0, 1, 0 give 1 and 1, 1, 0, 0 give 0.

## The accumulated-output step

The step is the mean margin INTP - INTN at the strobe in -70 dBm windows minus that in windows without the carrier, with the source noise off. The quiet windows then start from the turn-on kick alone, and the two -70 dBm windows meet the kick in opposite carrier phases (500 ns is 457.5 carrier periods), so the step is deterministic. With the seeded source noise each quiet window samples the Rayleigh start with a spread of about 0.6 neper, several ns of trigger time, which a few windows cannot average down below a 20 % bar. The kick-only start lies far below the simulator's tolerances, so it was checked against a tighter reltol before it was used (see Recorded runs), and the halved-step run below moves the quiet window's margin by 4.2 mV at tt (code 28).

The transistor deck (`decks/transistor.sp`) runs the core and baseband at the model's calibrated code, as `benches/decision.sp` does, with one warm-up window, one quiet window and two -70 dBm windows, and the bench prints step_error_pct against the model's step at the same code.

## Results

Figures from the model bench of the clean-clone CI run of commit b01a469 (CALM, the majority search, the back-off of (R - 2) >> 4, the integrator's hold and the trim at each corner's 915 MHz code). The core's drawn leaves (pufra_inj, pufra_sro, pufra_trim, pufra_dac) are extracted, the detector, integrator, comparator and bias are schematics.

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| trim code | 51 | 13 | 14 | 102 |
| calibrated code (model) | 23 | 31 | 42 | 17 |
| calibrated code (receiver bench, same run) | 23 | 31 | 44 | 19 |
| model step, mV | 350.7 | 158.7 | 231.2 | 276.7 |
| transistor step, mV | 355.8 | 160.0 | 234.0 | 287.9 |
| step_error_pct | 1.44 | 0.76 | 1.20 | 3.87 |
| growth rate at the code, 1/s | 2.91e8 | 5.57e8 | 5.54e8 | 2.98e8 |
| signal start, V/V at 915 MHz | 6.73 | 18.5 | 8.61 | 4.03 |
| kick, uV | 0.046 | 0.12 | 0.0012 | 1.08 |
| noise start rms, source alone, uV | 72.9 | 187.5 | 97.1 | 44.6 |
| noise start rms, total, uV | 349 | 818 | 487 | 210 |
| total noise over the source's share, last lossy code, dB | 13.60 | 12.79 | 14.00 | 13.44 |
| total noise over the source's share, calibrated code, dB | 14.56 | 14.35 | 15.76 | 14.27 |
| detector level, mV of tank amplitude | 245 | 213 | 304 | 186 |
| accumulator gain, mV/ns | 10.04 | 8.52 | 8.80 | 11.54 |
| zero time after Q rises, ns | 55.34 | 52.83 | 54.85 | 49.03 |
| comparator switching point, mean / sigma, mV | -4.75 / 2.40 | -4.10 / 2.25 | -3.85 / 2.43 | -5.66 / 2.35 |
| CALM's shift, mean / sigma, mV | 24.89 / 1.01 | 21.48 / 1.03 | 21.98 / 0.94 | 28.75 / 1.36 |
| DAC unit sigma, % | 3.2 | 3.4 | 2.8 | 3.7 |
| landing mean / spread, code | 23.71 / 0.60 | 32.35 / 0.91 | 44.18 / 1.01 | 17.22 / 0.42 |
| false windows at the code, source noise, % | 3e-8 | 4e-26 | 1e-25 | 2e-9 |
| missed windows at -70 dBm at the code, % | 0 | 0 | 0 | 0 |
| sensitivity at BER 1e-3, total noise, dBm | -64.8 | -66.5 | -66.1 | -69.0 |
| calibration yield, source noise, % | 99.52 | 99.91 | 99.89 | 99.98 |
| calibration yield, total noise, % | 0.28 | 2.24 | 0.00 | 2.42 |
| CPU of the bench (ngspice and Python), s | 1035 | 912 | 880 | 1036 |

The bench ran beside seven receiver runs and three recorded ones on 8 cores, so its CPU figures are those of a loaded machine. The sizing of CALM's shift and the back-off was made offline on the terms of an earlier model bench run (commit fcd8e3e), by replaying the bench's block runs through the model for shifts of 0.5 to 3 ns and back-offs of the form (R + c) >> 4 and >> 5; 2.5 ns with (R - 2) >> 4 gave the highest worst-corner yield. The replay script was a one-off and is not in the tree.

## The model against the receiver bench

The comparison below was made on the former detector and level detector, before this release resized them. Before the comparator deck drove the comparators from their own integrators, the model put its threshold at about 0 mV of margin and calibrated to 27, 40, 47 and 17 against the receiver's 28, 42, 51 and 17 or 18. The receiver's search shows where its comparator switches, because a decision of one window steps the code down exactly when that window decided 1. The windows below decided 0 although their margin was positive (receiver runs of `benches/records.toml` at `--samples 0`, margins 1 ns before STROBE from `margins.txt`).

| Corner | Window (decision, code) | Margin, mV | Decided |
|---|---|---|---|
| tt | 7th, code 29 | +5.5 and +4.4 | both 0 |
| ss_cold | 6th, code 44 | +7.4 | 0 |
| ss_hot | 3rd, code 56 | +7.8 | 0 |
| ff_cold | 7th, code 19 | +4.4 | 0 |

Decisions that crossed had a window at +8.6 mV or more. The model reads its margins 1 ns before the strobe's source edge, about 0.2 ns earlier in the integration than the receiver's margins, which are read 1 ns before the buffered STROBE, so the model's margin of the same window is about 1.2 mV higher. In the model's terms these runs place the receiver's switching point between about +9 and +10 mV, and the comparator deck gives +9.4 to +10.9 mV.

We then set the other terms against the receiver's windows after calibration, at the receiver's own code (14 quiet and 24 -70 dBm windows a corner). The bench prints the model's margin quantiles at the codes around its calibrated code for this.

| Corner, code | Quiet windows, receiver, mV (10, 50, 90 %) | Quiet windows, model, mV (10, 50, 90 %) | -70 dBm windows, receiver, mV (median) | -70 dBm windows, model, mV (median) |
|---|---|---|---|---|
| tt, 28 | -31.0, -16.0, -7.2 | -37.1, -15.0, -0.9 | 52.1 | 56.0 |
| ss_cold, 42 | -8.3, -1.9, 6.1 | -7.5, 3.5, 10.6 | 28.8 | 32.7 |
| ss_hot, 51 | -7.7, -0.2, 9.2 | -14.2, 0.0, 9.1 | 32.3 | 33.5 |
| ff_cold, 18 | -38.0, -24.1, -19.8 | -50.6, -23.4, -5.9 | 47.2 | 55.2 |

The quiet windows carry the noise start, the kick, the growth rate at the code and the accumulator's zero, and their medians agree within 1 mV at tt, ss_hot and ff_cold and 5.4 mV at ss_cold (about half a code there). The -70 dBm windows of the receiver lie 1.2 to 8 mV below the model's, the most at ff_cold, where one code moves them by about 25 mV and code 18 lies between the measured codes 17 and 26. The search's schedule and back-off are those of `rtl/pufra_cal.sv`, and the receiver's code sequences follow them (tt: 32, 16, 24, 28, 30, 28, 29, 30, then 28). What is left is the draw of the noise in a single search. The model's landing distribution puts 42 % of its weight at or above the receiver's result at ss_cold (43 or 44) and 34 % at ss_hot (53).

The comparison is repeated on a new circuit with the same commands: the model bench at the corner, `signoff sim benches/records.toml receiver --corner C --samples 0`, and the receiver's `margins.txt` and code sequence against the bench's margin quantiles.

## Noise at the calibrated code

The noise bench and the model's noise start take `.noise` at the last lossy code, where the pair's tail is about a third of the operating tail. The bench also runs `.noise` of the same netlist with Q on at the model's calibrated code and prints noise_excess_calibrated_db. Above critical the small-signal tank has a negative net conductance, so the transfer that `.noise` computes on the jw axis is that of an unstable circuit and its absolute size means little. Every source in the core and coil reaches the output through that same tank, though, so the ratio of the total density to the 50 ohm source's share at each frequency does not depend on the tank's net conductance. We form both input-referred densities (total and source over the source's gain), weight each by the start kernel of that code's own free ring, and take 20 log of the ratio of the two rms starts. The source's share stays at 4kTR to within 0.001 dB at the calibrated code too (noise_source_check_calibrated_db), which shows that the input referral holds. The figure counts the devices at their operating point with the tail fully on, while in a window the tail is still turning on during the first nanoseconds of the kernel, so it is an upper bound on what the start sees.

## Recorded runs

These runs are not part of CI.

Step halved
   `make model-convergence` runs the bench at tt as signoff does and again with `--at fine=0.5`, which halves every resolved step: the step probes of the core and transistor decks go from 3 to 6 GHz (longest step in the windows 0.047 to 0.023 ns), the baseband decks from 50 to 25 ps and the comparator deck from 0.5 to 0.25 ns. The calibrated code (28) and the landing (29) did not move, the model's step stayed at 260.0 mV and the transistor's moved from 262.3 to 259.4 mV (step_error_pct 0.90 and 0.24), the accumulator gain from 10.095 to 10.094 mV/ns with its zero at 47.34 ns, and the comparator's switching point from 10.25 to 10.40 mV (sigma 1.48 and 1.56 mV). The fitted growth rate at the code moved by 2 %, and the start amplitudes with it, because they are extrapolated back to tref along the same growth, while the trigger times they give held. The false windows at the calibrated code went from 0.25 to 0.74 %, the calibration yield from 83.3 to 73.2 % and the sensitivity from -69.1 to -69.5 dBm, so the yield is good to about 10 points. The halved run took 544 s of CPU.

Kick against the simulator's tolerances
   A one-off deck built like `benches/kick.sp`, with the envelope written out, gave the same kick with `.options reltol=1e-5` as with the default 1e-3 within 0.5 % at tt (code 28) and at ss_hot (code 50). The deck is not kept.
