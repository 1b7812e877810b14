# Receiver model

`pufra_model.py` is the Python model of Pufra's windows, bits and calibration search. It takes its terms from block runs at one corner, and `bench.py` is the model bench that makes those runs, builds the model and compares it with a short transistor run. signoff runs it as the command bench `model` at every corner (`make model` runs it at tt).

## The model

Every window starts the tank from a start amplitude V0 at the turn-on reference tref, where the DAC's QS node passes 0.65 V. The tank grows along its growth profile, which settles to the growth rate b once the tail has turned on, leaves its linear range at 10 mV of differential amplitude, and the integrator's level detector fires a trigger delay later. The accumulator turns the trigger time T into the margin M = G (T_zero - T) at the strobe, and the comparator decides 1 when M exceeds its offset. The docstring of `pufra_model.py` gives the equations.

| Term | Where it comes from |
|---|---|
| growth rate b against code | small-signal growth -g/2C of the tank at resonance for all 64 codes (AC), and the transient growth profile at three codes (2, 2.8 and 3.8 times the critical tail current) and at the calibrated code |
| start per volt of source amplitude, 915 MHz and the tank's own frequency | -70 dBm and -100 dBm windows of the core deck, on the growth profile |
| turn-on kick | a window with RFIN silent, spliced onto a free-running ring |
| noise start, source alone and total | `.noise` of the core and coil at the last lossy code (input-referred), weighted by the start kernel of the free-running ring |
| trigger delay | the baseband blocks (bias, detector, integrator, comparator) driven by every core window's own envelope |
| accumulator gain G and T_zero | the same baseband runs, margin at the strobe's sample against firing time |
| detector level and delay (printed only) | the baseband blocks on a synthetic exponential envelope at three growth rates |
| comparator offset sigma | 16 comparator instances with the kit's mismatch, a 16 mV ramp over 32 strobes around VDD - 0.57 V |
| DAC unit sigma | 40 extracted DAC instances with the kit's mismatch, operating points at single-bit codes |

The kit draws device mismatch only when MC_MM_SWITCH is 1. signoff's header sets it to 0 at `--samples 0`, so the two mismatch decks set it to 1 after the header and fix their own seeds (`.option seed`). The extracted DAC merges each bit's units into one device, whose mismatch draw has the statistics of the sum of its units, so the unit sigma is taken from each bit's share of the full scale.

The calibration mirrors `rtl/pufra_cal.sv`: trial code 32, eight decisions of 1, 1, 1, 2, 2, 2, 2 and 3 windows, a decision crossed when any of its windows decided 1, steps of 16, 8, 4, 2, 2, 1 and 1, the result one below a crossed last trial, and the back-off (R + 4 + 16) >> 5 clamped to 12..58. The model's calibrated code is the median of the exact landing distribution, backed off. Bits are voted from four windows as the slicer does.

## The accumulated-output step

The step is the mean margin INTP - INTN at the strobe in -70 dBm windows minus that in windows without the carrier, with the source noise off. The quiet windows then start from the turn-on kick alone, and the two -70 dBm windows meet the kick in opposite carrier phases (500 ns is 457.5 carrier periods), so the step is deterministic. With the seeded source noise each quiet window samples the Rayleigh start with a spread of about 0.6 neper, several ns of trigger time, which a few windows cannot average down below a 20 % bar. The kick-only start lies far below the simulator's tolerances, so it was checked against a tighter reltol before it was used (see Recorded runs), and the halved-step run below moves the quiet window's margin by 4 mV.

The transistor deck (`decks/transistor.sp`) runs the core and baseband at the model's calibrated code, as `benches/decision.sp` does, with one warm-up window, one quiet window and two -70 dBm windows, and the bench prints step_error_pct against the model's step at the same code.

## Results

Figures from `signoff sim signoff/pufra.toml model --corner C --samples 0`. The core's drawn leaves (pufra_inj, pufra_sro, pufra_dac) are extracted, the detector, integrator, comparator and bias are schematics. Sensitivity and calibration yield are model estimates.

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| calibrated code (model) | 27 | 40 | 47 | 17 |
| model step, mV | 277.6 | 110.9 | 185.9 | 196.3 |
| transistor step, mV | 278.8 | 110.4 | 183.6 | 199.0 |
| step_error_pct | 0.44 | 0.41 | 1.22 | 1.35 |
| growth rate at the code, 1/s | 4.00e8 | 6.79e8 | 5.42e8 | 3.99e8 |
| signal start, V/V at 915 MHz | 4.84 | 4.63 | 2.71 | 3.78 |
| kick, uV | 0.018 | 0.175 | 0.0057 | 1.94 |
| noise start rms, source alone, uV | 55.8 | 88.3 | 70.3 | 60.0 |
| noise start rms, total, uV | 258 | 459 | 394 | 224 |
| detector level, mV of tank amplitude | 246 | 219 | 286 | 211 |
| accumulator gain, mV/ns | 10.10 | 8.58 | 8.85 | 11.62 |
| zero time after Q rises, ns | 46.95 | 50.56 | 53.23 | 39.72 |
| comparator offset sigma, mV | 1.05 | 1.03 | 1.04 | 1.05 |
| DAC unit sigma, % | 3.1 | 3.4 | 2.7 | 3.6 |
| false windows at the code, source noise, % | 0.03 | 5.4 | 0.04 | 3e-11 |
| sensitivity at BER 1e-3, total noise, dBm | -67.5 | -65.1 | -61.5 | -65.5 |
| calibration yield, source noise, % | 75.9 | 35.5 | 70.9 | 81.4 |
| calibration yield, total noise, % | 6.4 | 0.0 | 0.0 | 0.0 |
| CPU of the bench (ngspice and Python), s | 217 | 212 | 193 | 199 |

The step agrees within 1.4 % at every corner. The stretch rows miss: the sensitivity with the total noise lies 18 to 24 dB short of -85 dBm, and no corner reaches a 99.9 % calibration yield even with the source noise alone. The yield is lost to false windows, because the back-off of a 32nd of the tail is worth less than one code below code 44, while one code moves the false-window probability by one to two orders of magnitude. With the total noise the calibrated code gives 1 % false and 1 % missed windows at -70 dBm in almost no draw.

The calibration yield row takes the source noise alone, as the locked receive rows do, and the total-noise yield is printed beside it.

At the calibrated code the detector's level lies close to the tank's saturated amplitude (246 mV against about 290 mV at tt, code 27), so the tank spends 15 to 20 ns of compression between leaving its linear range and firing the detector, and that time still depends on when the window starts. The model measures this trigger delay per code rather than treating the detector as a level and a fixed delay, which put the step 5 % off at tt.

## Recorded runs

These runs are not part of CI.

Step halved
   `make model-convergence` runs the bench at tt as signoff does and again with `--at fine=0.5`, which halves every resolved step: the step probes of the core and transistor decks go from 3 to 6 GHz (longest step in the windows 0.047 to 0.023 ns) and the baseband decks from 50 to 25 ps. The calibrated code (27) and the landing (28) did not move, the model's step moved from 277.6 to 276.2 mV and the transistor's from 278.8 to 276.5 mV (step_error_pct 0.44 and 0.11), the accumulator gain from 10.096 to 10.094 mV/ns and its zero from 46.95 to 47.09 ns. The fitted growth rates at the four codes moved by up to 3.4 % and the start amplitudes with them, because they are extrapolated back to tref along the same growth, while the trigger times they give held. The false windows at the calibrated code went from 0.03 to 0.29 %, the calibration yield from 75.9 to 78.3 % and the sensitivity from -67.5 to -67.7 dBm. The halved run took 347 s of CPU.

Kick against the simulator's tolerances
   A one-off deck built like `benches/kick.sp`, with the envelope written out, gave the same kick with `.options reltol=1e-5` as with the default 1e-3 within 0.5 % at tt (code 28) and at ss_hot (code 50). The deck is not kept.
