# Receiver model

`pufra_model.py` is the Python model of Pufra's windows, bits and calibration search. It takes its terms from block runs at one corner, and `bench.py` is the model bench that makes those runs, builds the model and compares it with a short transistor run. signoff runs it as the command bench `model` at every corner (`make model` runs it at tt).

## The model

Every window starts the tank from a start amplitude V0 at the turn-on reference tref, where the DAC's QS node passes 0.65 V. The tank grows along its growth profile, which settles to the growth rate b once the tail has turned on, leaves its linear range at 10 mV of differential amplitude, and the integrator's level detector fires a trigger delay later. The accumulator turns the trigger time T into the margin M = G (T_zero - T), read as the buffered STROBE passes half VDD, and the comparator decides 1 when M exceeds its switching point. The docstring of `pufra_model.py` gives the equations.

The margin is read as STROBE rises because the integrator still steers until then. The level detector releases TRIG 28 to 60 ns after ENV falls back, which puts the release about 12 ns before STROBE at ff_cold, within a nanosecond of it at tt and after it at ss_cold and ss_hot, and until STROBE rises the 5 uA goes to whichever side TRIG picks. From STROBE's rise on the integrator holds, the 5 uA goes to VDD and only the 1.8 uA offset sink still moves the margin. The switching point is therefore the latch's own, with its kickback onto the 0.98 pF integrating capacitors and the charge of whichever steering gate the hold turns off. It lies at -0.08, -0.27, -0.07 and +2.20 mV at tt, ss_cold, ss_hot and ff_cold, with sigma 2.4 to 2.8 mV over 16 instances (model bench). With ENV held high until 175 ns, so that the hold turns off the other gate, the same deck run on its own put the point 3.2 mV lower at ff_cold and 0.5 mV lower at tt.

| Term | Where it comes from |
|---|---|
| growth rate b against code | small-signal growth -g/2C of the tank at resonance for all 64 codes (AC), and the transient growth profile at three codes (2, 2.8 and 3.8 times the critical tail current) and at the calibrated code and both its neighbours |
| start per volt of source amplitude, 915 MHz and the tank's own frequency | -70 dBm and -100 dBm windows of the core deck, on the growth profile |
| turn-on kick | a window with RFIN silent, spliced onto a free-running ring |
| noise start, source alone and total | `.noise` of the core and coil at the last lossy code (input-referred), weighted by the start kernel of the free-running ring |
| noise at the calibrated code (printed only) | the same `.noise` at the model's calibrated code, weighted by that code's start kernel |
| trigger delay | the baseband blocks (bias, detector, integrator, comparator) driven by every core window's own envelope, around the core's own DC level at that code |
| accumulator gain G and T_zero | the same baseband runs, margin as STROBE rises against firing time |
| detector level and delay (printed only) | the baseband blocks on a synthetic exponential envelope at three growth rates |
| comparator switching point, mean and sigma | 16 comparators with the kit's mismatch, each on its own bias and integrator, whose ENV steps above ENVREF at a trigger time that each instance bisects over 14 windows (0.26 mV) |
| DAC unit sigma | 40 extracted DAC instances with the kit's mismatch, operating points at single-bit codes |

The baseband runs swing their tank around the DC level that the core deck reads on OUTP and OUTN before a Q rise, which the injector's current through the coil holds 1.3 mV under VDD at ff_cold. ENVREF's replica has its gates on VDD, and ENV's tail after Q falls reaches the level detector's release at only about 0.25 mV/ns, so with the tank around VDD TRIG fell 4 ns late at ff_cold and code 17, and the -70 dBm windows read 56 mV high.

The extracted DAC merges each bit's units into one device, whose mismatch draw has the statistics of the sum of its units, so the unit sigma is taken from each bit's share of the full scale.

The comparator deck (`decks/comparator.sp`) drives each comparator from its own pufra_int, so the comparator's inputs are the integrator's own cap_mim_m3_1 capacitors (22 x 22 um), charged by the integrator as in the receiver, with no source on INTP or INTN. ENV is ENVREF plus a 100 mV step from the trigger time until 125 ns after the Q rise, as Q falls, and ENVREF comes from a pufra_det on a silent tank. The first two windows of each instance bracket the switching point (trigger 5 ns after the Q rise decides 1, 110 ns decides 0), and the other twelve bisect it. The margin of every window is read as STROBE rises, as in the baseband decks, and the switching point lies halfway between the nearest margins decided 0 and 1. The deck runs twice, with CALM low and high. CALM's shift of the zero is the margin that CALM adds in the two opening windows, whose trigger times both runs share, plus the change of the switching point, and the bench prints its mean and sigma over the 16 instances (`calm_shift_mv`, `calm_shift_sigma_mv`) and the mean over the accumulator's gain at the model's code (`calm_shift_ns`).

The kit draws device mismatch only when MC_MM_SWITCH is 1. signoff's header sets it to 0 at `--samples 0`, so the two mismatch decks set it to 1 after the header and fix their own seeds (`.option seed`).

The calibration mirrors `rtl/pufra_cal.sv`: trial code 32, eight decisions of 1, 1, 1, 1, 3, 3, 3 and 1 windows, a three-window decision crossed when two or three of its windows decided 1, steps of 16, 8, 4, 2, 2 and 1 both ways and then 1 down only for the last two, the result the code after the last step, and the back-off (R - 4) >> 4 clamped to 14..58. During the search the threshold is taken at the switching point less CALM's measured shift (its mean, and in the yield each draw's own shift from its spread). The model's calibrated code is the median of the exact landing distribution with CALM's mean shift, backed off. Bits are voted from four windows as the slicer does: three or four ones give 1, and a tie of two is decided by the third window. For example the windows 1, 0, 1, 0 give 1 and 1, 1, 0, 0 give 0.

## The accumulated-output step

The step is the mean margin INTP - INTN at the strobe in -70 dBm windows minus that in windows without the carrier, with the source noise off. The quiet windows then start from the turn-on kick alone, and the two -70 dBm windows meet the kick in opposite carrier phases (500 ns is 457.5 carrier periods), so the step is deterministic. With the seeded source noise each quiet window samples the Rayleigh start with a spread of about 0.6 neper, several ns of trigger time, which a few windows cannot average down below a 20 % bar. The kick-only start lies far below the simulator's tolerances, so it was checked against a tighter reltol before it was used (see Recorded runs), and the halved-step run below moves the quiet window's margin by 4.2 mV at tt (code 28).

The transistor deck (`decks/transistor.sp`) runs the core and baseband at the model's calibrated code, as `benches/decision.sp` does, with one warm-up window, one quiet window and two -70 dBm windows, and the bench prints step_error_pct against the model's step at the same code.

## Results

Figures from the model bench of the clean-clone CI run of commit fdcefb8 (CALM, the majority search, the back-off of (R - 4) >> 4, the integrator's hold, margins read as STROBE rises and the trim at each corner's 915 MHz code). The core's drawn leaves (pufra_inj, pufra_sro, pufra_trim, pufra_dac) are extracted, the detector, integrator, comparator and bias are schematics.

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| trim code | 51 | 13 | 14 | 102 |
| calibrated code (model) | 23 | 32 | 43 | 19 |
| calibrated code (receiver bench, same run) | 23 | 31 | 44 | 19 |
| model step, mV | 351.5 | 152.1 | 223.9 | 221.4 |
| transistor step, mV | 355.0 | 152.5 | 226.5 | 220.0 |
| step_error_pct | 1.00 | 0.25 | 1.16 | 0.65 |
| growth rate at the code, 1/s | 2.91e8 | 5.78e8 | 5.71e8 | 3.66e8 |
| signal start, V/V at 915 MHz | 6.73 | 17.1 | 8.94 | 3.70 |
| kick, uV | 0.046 | 0.11 | 0.0012 | 1.14 |
| noise start rms, source alone, uV | 72.9 | 175.6 | 101.5 | 42.0 |
| noise start rms, total, uV | 349 | 766 | 509 | 198 |
| total noise over the source's share, last lossy code, dB | 13.60 | 12.80 | 14.00 | 13.44 |
| total noise over the source's share, calibrated code, dB | 14.56 | 14.41 | 15.81 | 14.43 |
| detector level, mV of tank amplitude | 252 | 218 | 305 | 181 |
| accumulator gain, mV/ns | 10.04 | 8.51 | 8.80 | 11.54 |
| zero time after Q rises, ns | 55.73 | 53.24 | 55.25 | 46.99 |
| comparator switching point as STROBE rises, mean / sigma, mV | -0.08 / 2.76 | -0.27 / 2.38 | -0.07 / 2.48 | +2.20 / 2.41 |
| CALM's shift, mean / sigma, mV | 24.77 / 1.08 | 21.42 / 1.06 | 21.90 / 0.85 | 28.60 / 1.71 |
| DAC unit sigma, % | 3.2 | 3.4 | 2.8 | 3.7 |
| search result, mean / spread, code | 24.18 / 0.57 | 33.17 / 0.87 | 44.59 / 1.11 | 18.95 / 0.39 |
| false windows at the code, source noise, % | 2e-14 | 3e-19 | 2e-21 | 4e-4 |
| missed windows at -70 dBm at the code, % | 0 | 0 | 0 | 0 |
| sensitivity at BER 1e-3, total noise, dBm | -67.3 | -66.9 | -65.2 | -65.8 |
| calibration yield, source noise, % | 99.21 | 99.95 | 99.96 | 99.95 |
| calibration yield, total noise, % | 1.66 | 1.23 | 0.00 | 1.49 |
| CPU of the bench (ngspice and Python), s | 572 | 572 | 587 | 658 |

The bench ran beside the rest of CI on 8 cores. CALM's shift of 2.5 ns was sized offline on the terms of an earlier model bench run (commit fcd8e3e), by replaying the bench's block runs through the model for shifts of 0.5 to 3 ns; that replay script was a one-off and is not in the tree. The back-off was chosen on this release's terms with `make sar-sizing` (the bench at each corner with `--at sizing=1`, which compares every entry of `SEARCHES`, run on commit fdcefb8). At each corner's own crossing code, 10,000 draws:

| Back-off of the product's search | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| (R - 2) >> 4 | 99.21 | 99.95 | 99.96 | 86.05 |
| (R - 3) >> 4 | 99.21 | 99.95 | 99.96 | 99.98 |
| (R - 4) >> 4, the product | 99.21 | 99.95 | 99.96 | 99.95 |
| (R - 5) >> 4 | 99.21 | 99.95 | 99.96 | 93.47 |

(R - 3) >> 4 puts 95 % of ff_cold's calibrations on code 18, whose -70 dBm windows end 18 mV above the switching point on the transistors, and (R - 4) >> 4 puts 90 % on code 19, where they end 48 mV above it and the quiet windows about 50 mV under it, so the product takes (R - 4) >> 4. At tt the yield is lost at the top of the landing, code 25, where 3.1 % of the quiet windows fire; an 8th would raise tt to 99.98 % but take ss_cold and ss_hot to 96.1 and 92.9 %.

## The model against the transistors

The decision deck (`benches/decision.sp`) runs the core and baseband together at a fixed code, as the receiver does, and reads its margins as STROBE rises, as the model does. Its -70 dBm windows carry the source noise, so its lowest margin of four lies a little under the model's median. At the codes where the calibration lands (`make landing`, the model's figures from the CI run above):

| Corner, code | -70 dBm, deck, lowest of 4, mV | -70 dBm, model, median, mV | quiet, deck, highest of 4, mV | quiet, model, 90 %, mV |
|---|---|---|---|---|
| tt, 22 | 8.6 | 20.0 | -66.9 | -72.3 |
| tt, 24 | 52.8 | 50.5 | -10.4 | -24.8 |
| ss_cold, 30 | 9.0 | 6.2 | -25.0 | -36.6 |
| ss_cold, 34 | 26.2 | 22.5 | -2.7 | -13.1 |
| ss_hot, 40 | 6.6 | 5.7 | -30.8 | -43.6 |
| ss_hot, 46 | 28.5 | 23.5 | -2.5 | -11.4 |
| ff_cold, 18 | 19.8 | 26.6 | -84.9 | -62.4 |
| ff_cold, 19 | 49.8 | 57.4 | -43.2 | -26.8 |

The -70 dBm windows agree within 3 to 8 mV, about half a nanosecond of trigger time, except at tt's lowest landing code 22, where the model lies 11 mV high. The deck's quiet windows are one noise draw each and share their noise samples from code to code, so they are a check on the model's spread rather than its quantiles.

The receiver's searches at ff_cold and the model's landing there differ at code 19, which the datasheet's Model section gives.

The comparison is repeated on a new circuit with the same commands: the model bench at the corner, `make landing` or `signoff sim benches/records.toml decision --corner C --samples 0 --at code=N`, and the receiver's code sequence (`signoff sim benches/records.toml receiver --corner C --samples 0`).

## Noise at the calibrated code

The noise bench and the model's noise start take `.noise` at the last lossy code, where the pair's tail is about a third of the operating tail. The bench also runs `.noise` of the same netlist with Q on at the model's calibrated code and prints noise_excess_calibrated_db. Above critical the small-signal tank has a negative net conductance, so the transfer that `.noise` computes on the jw axis is that of an unstable circuit and its absolute size means little. Every source in the core and coil reaches the output through that same tank, though, so the ratio of the total density to the 50 ohm source's share at each frequency does not depend on the tank's net conductance. We form both input-referred densities (total and source over the source's gain), weight each by the start kernel of that code's own free ring, and take 20 log of the ratio of the two rms starts. The source's share stays at 4kTR to within 0.001 dB at the calibrated code too (noise_source_check_calibrated_db), which shows that the input referral holds. The figure counts the devices at their operating point with the tail fully on, while in a window the tail is still turning on during the first nanoseconds of the kernel, so it is an upper bound on what the start sees.

## Recorded runs

These runs are not part of CI.

Step halved
   `make model-convergence` runs the bench at tt as signoff does and again with `--at fine=0.5`, which halves every resolved step: the step probes of the core and transistor decks go from 3 to 6 GHz (longest step in the windows 0.047 to 0.023 ns), the baseband decks from 50 to 25 ps and the comparator deck from 0.5 to 0.25 ns. Its last run was made before this release resized the detector, with margins read 1 ns before the strobe, and was not made again. The calibrated code (28) and the landing (29) did not move, the model's step stayed at 260.0 mV and the transistor's moved from 262.3 to 259.4 mV (step_error_pct 0.90 and 0.24), the accumulator gain from 10.095 to 10.094 mV/ns with its zero at 47.34 ns, and the comparator's switching point from 10.25 to 10.40 mV (sigma 1.48 and 1.56 mV). The fitted growth rate at the code moved by 2 %, and the start amplitudes with it, because they are extrapolated back to tref along the same growth, while the trigger times they give held. The false windows at the calibrated code went from 0.25 to 0.74 %, the calibration yield from 83.3 to 73.2 % and the sensitivity from -69.1 to -69.5 dBm, so the yield is good to about 10 points. The halved run took 544 s of CPU.

Kick against the simulator's tolerances
   A one-off deck built like `benches/kick.sp`, with the envelope written out, gave the same kick with `.options reltol=1e-5` as with the default 1e-3 within 0.5 % at tt (code 28) and at ss_hot (code 50). The deck is not kept.
