# Pufra

Pufra is a 915 MHz super-regenerative wake-up receiver IP for SKY130 (sky130A). An LC oscillator is started in every 500 ns quench window and grows from whatever the antenna put into its tank. Instead of sampling the peak of that growth, we integrate the detected envelope onto a capacitor over each window, so a stronger input, which saturates the oscillator earlier, leaves more charge. A StrongARM comparator decides every window, and the logic frames and votes bits of four windows each at 500 kb/s. A binary-weighted MIM bank trims the tank onto the channel. At every enable a search with overlapping steps and majority decisions sets the oscillator's tail current from the source noise alone, while CALM holds the comparator's zero 2.5 ns later in trigger time, and then backs the code off by about a 16th.

```
                 50 ohm, DC block             coil 12 nH, Q 8 (pufra_coil)
 RFIN --->[ pufra_inj ]--- INJ, INJD --+-----------------+
                                       |    pufra_sro    |--- OUTP, OUTN ---[ pufra_det ]--- ENV, ENVREF ---[ pufra_int ]--- INTP, INTN ---[ pufra_cmp ]--- DEC
                                       | pair, MIM tank  |                                                          ^ CALM
                                       |    pufra_trim   |<-- TRIM[6:0]
                                       +--------+--------+
                                              TAIL
                                       [ pufra_dac ]<-- CODE[5:0], Q
 IREF --->[ pufra_bias ]--- IDAC, VBI, IDET, ITH, IINT
 CLK, EN ---> pufra_cal (SystemVerilog in d_cosim) ---> Q, RST, STROBE, CALM, CODE[5:0]     DEC ---> DATA, DVALID, DONE, CALERR
```

## Results

The receiver, range, s11 and noise benches take pufra_inj, pufra_sro, pufra_trim and pufra_dac from their extracted layouts (capacitance only, `make extraction`), with the detector, integrator, comparator and bias as schematics. The receiver bench sets TRIM to the code whose small-signal resonance lies nearest 915 MHz, found by AC sweeps in the deck, then feeds a 9-bit OOK pattern at -70 dBm available from a 50 ohm source with seeded thermal noise, placed off the window grid after a VDD ramp and an enable, and it resolves the tank with a step of 0.05 ns or less from 20 ns before each Q rise until the trigger time has passed. Every figure below comes from `signoff run signoff/pufra.toml` in the clean-clone CI run of commit fdcefb8. A row marked open is on `signoff/pending` with its reason.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| receive_typical | 0 bit errors | 0 | tt | met |
| receive | 0 bit errors, every corner, extracted core | 0 at every corner | all | met with the core extracted and the baseband blocks as schematics, which signoff prints as 'met on the schematic' |
| receive_mismatch | 0 bit errors, 3 samples | 0, 0, 0 | tt | met |
| calibration_time | at most 8 us | 7.54 us | all | met |
| code_range | at least 4 codes inside | 7.7 (worst of 80) | ss_cold, ss_hot, 40 samples each | met |
| s11 | at most -8 dB, extracted | -16.3 dB at 902, 908.5, 915, 921.5 and 928 MHz; between those frequencies, next to the critical code with Q on, the reflection is higher | ff_cold (worst) | met |
| supply_current | at most 1.1 mA | 0.91 mA | tt | met |
| model_step | within 20 % | 1.16 % | ss_hot (worst) | met |
| sensitivity (stretch) | -85 dBm | -67.3 dBm (model estimate from .noise) | tt (best) | missed, printed |
| calibration_yield (stretch) | 99.9 % | 99.95 % (model, 10,000 draws) | ss_cold (99.96 % at ss_hot) | met |
| logic_bench | 0 failures | 0 | Icarus | met |
| logic_reset | 0 unknown outputs | 0 | Icarus | met |
| flow_setup, flow_hold, flow_routing | slack at least 0, 0 violations | 6.34 ns, 0.155 ns, 0 | slow and fast | met |
| resolved_step (own row) | at most 0.05 ns | 0.0467 ns | all (worst) | met |
| quiet_windows_fired (own row) | at most 1 of 14 | 0 | all corners and 3 mismatch samples | met |
| false_windows, missed_windows (own rows, model) | at most 0.3 %, at most 1 % | 0.0004 %, 0 % (worst) | ff_cold, all | met |
| trim_low, trim_high (own rows) | at most 902 MHz, at least 928 MHz | 896.6 MHz, 931.7 MHz (worst) | ff_cold, ss_cold | met |
| trim_step, trim_q (own rows) | at most 1.5 MHz, at least 40 | 1.36 MHz, 51.1 (worst) | ss, ss_hot | met |
| noise_excess (own row) | at most 15 dB | 14.0 dB | ss_hot (worst) | met |
| accumulator_gain (own row, model bench) | 7.5 to 12.5 mV/ns | 8.51 to 11.54 | all | met |
| integrator_gain (own row, baseband bench) | 7.5 to 12.5 mV/ns | 8.49 to 11.44 | all | met |

The receivers calibrated to codes 23, 31, 44 and 19 at tt, ss_cold, ss_hot and ff_cold (trim codes 51, 13, 14 and 103), and the three mismatch samples at tt each to 25. None of them decided a quiet window 1 or a carrier window 0 after DONE. `make landing` decided every -70 dBm window 1 on the decision deck at every code where the calibration lands at each corner (ff_cold 18 and 19, tt 22 to 25, ss_cold 30 to 35, ss_hot 40 to 47), and its receiver run at ff_cold, whose search ends at 18, calibrated to 18 and received the pattern without error (`make landing` on commit 044b646, datasheet, Calibration logic). `make decision-statistics` ran ss_cold and ss_hot with three noise realisations each, on the design before the trim bank was redrawn on its extraction: codes 31, 32, 32 and 44, 42, 42, no bit error, and no wrong window decision (`doc/design_review.rst`).

The locked rows take the source noise alone. The total noise raises it by the 15 dB allowance of noise_excess, which stands for the device noise that transient devices do not make. Reception at -70 dBm with the total noise fails on this design: at tt the search landed lower than with the source noise alone, and every -70 dBm window after DONE was decided 0 (`signoff/pending`, total_noise_reception). `make total-noise` runs every corner and writes `doc/total_noise.rst`. Its stretch row left CI for CI's CPU budget, and the table below is the previous release's, before CALM, the new search and the trim:

| Corner | Previous release, total noise: code, bit errors of 8 |
|---|---|
| tt | 21, 8 |
| ss_cold | 36, 2 |
| ss_hot | 46, 8 |
| ff_cold | 15, 8 |

The model bench of the CI run puts the calibration yield with the total noise at 0 to 1.7 %, so the narrowband mode is still the route to receiving with the device noise.

`make crossed` was not run again with the trim and CALM. Its previous run gave every figure within its row at 19 crossings of process, supply, temperature and passives but the noise bench's 15.05 dB with slow devices, 85 C, 1.62 V and low passives, over noise_excess's 15 dB, and the model bench stopped at sf devices, 85 C and 1.62 V on the former comparator deck. Both are on `signoff/pending`. `make sensitivity` was last run two releases back (levels.png).

`signoff/core.toml` judges the drawn leaves on their own: DRC and LVS of pufra_inj, pufra_sro, pufra_trim and pufra_dac, and the s11_core row on the extracted core. More figures, the block sizes and the plots are in `doc/datasheet.rst`. The project's own table of the design review's findings is `doc/design_review.rst`, and the failures met on the way are in `doc/failures.rst`.

## Sign-off

The project needs the `signoff` command, which is installed on the project's machines (`signoff help`). It judges the benches against the locked limits in `signoff/pufra.limits.toml`, which are copied from the specification's lock and never edited. The last line of its output is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`. On the clean-clone CI run of commit fdcefb8 both configurations gave `SIGNOFF PASS`: every locked row is met (27 of 27 spec items), the planted faults are caught (3 of 3), the stretch row calibration_yield is met and the stretch row sensitivity is printed as missed, which gates nothing. signoff notes that the detector, integrator, comparator and bias are simulated from their schematics, because they are not drawn. The project's own open items stay on `signoff/pending` with their reasons.

## Getting started

The tools are those of the project's machine kind: ngspice 45 with d_cosim, Icarus Verilog, xschem, Magic, Netgen, KLayout, OpenROAD-flow-scripts under `$FLOW_HOME` and the sky130A PDK under `$PDK_ROOT` (default `/opt/pdk`), plus Python 3 with numpy and pytest. `make plots` also needs matplotlib. On a fresh machine two commands do everything:

```
make receive     # builds the netlists, the layout and its extraction, the logic and the noise file, runs the receiver at tt
make check       # runs the tests, then signoff run on every configuration in signoff/
```

`make check` is the project's test command, and `.ci/run` installs pytest and numpy, builds from a clean tree and runs it. A whole `.ci/run` on a clean clone with an empty HOME took 1,680 s (28 minutes) of wall time and 149.8 CPU minutes (8,862 s user, 124 s system) on 8 cores with nothing else running (commit fdcefb8), within CI's budget of 200 CPU minutes. signoff's spec stage took 1,397 s and its faults 139 s. A receiver run took 257,696 to 271,708 time points and 711 to 742 s of analysis, within the budget of 20 CPU minutes a run, and the model bench 572 to 658 s a corner. The previous release's run of the same benches, 305.7 CPU minutes with 2,154 to 2,315 s a receiver run, shared the machine with three recorded receiver runs. On a 2-core machine CI would take about 75 minutes of simulation plus the serial stages (an estimate, not a measured run).

`make model` runs the model bench at tt (the Model section of `doc/datasheet.rst` and `model/README.md`), `make logic` the logic testbench and reset test, and `make flow` the OpenROAD flow of the logic. `make plots` redraws the datasheet's plots from a whole `signoff run signoff/pufra.toml` and `make sensitivity`.

`make layout` draws the core's leaves into `build/layout/` with Magic, `make extraction` extracts them for the benches with parallel fingers merged, and `make layout-png` redraws `doc/layout.png`. Their DRC, LVS and planted fault are judged by `signoff run signoff/core.toml`.

Recorded runs that are not part of CI are make targets, and their results are written down in `doc/design_review.rst`, `doc/datasheet.rst` and `model/README.md`: `make model-convergence` (the model bench with every resolved step halved), `make sar-sizing` (search tables and back-offs compared in the model), `make kick-mismatch` (the kick in 10 mismatch samples), `make convergence` (the receiver at tt with the fine step halved, margins compared strobe by strobe), `make decision` (the baseband chain at fixed codes, quiet and -70 dBm windows), `make landing` (the same deck at every code where the calibration lands at each corner, the landing rows of `benches/records.toml`, and the receiver at ff_cold on a noise realisation whose search ends at 18), `make baseband-mismatch` (the level detector's threshold in 30 mismatch samples at ff_cold and ss_cold, and the decision deck at ff_cold's lowest accepted code in 5), `make robustness` (pattern offsets, carrier phase, EN inside the VDD ramp, the pair offset forced to 3 sigma), `make total-noise` (the receiver with the device-noise allowance at every corner, the stretch row receive_total_noise, and its table `doc/total_noise.rst`, written by `doc/total_noise.py`), `make decision-statistics` (the receiver at ss_cold and ss_hot with three noise realisations each), `make kick` (kick and noise start at each corner's calibrated code), `make sensitivity` (lower input levels), `make crossed` (the block benches at the crossed corners of `benches/crossed.toml`, the receiver at four of them, and the datasheet's table `doc/crossed.rst`, written by `doc/crossed.py`), `make timing`, `make sar-spread`, `make noise-check` and `make records`.

## Calibration logic

`rtl/pufra_cal.sv` holds the quench sequencer, the calibration search and the bit slicer (the datasheet's Operation section). `make logic` runs `benches/logic.py`, which compiles and runs two Icarus benches. The self-checking bench `benches/logic/pufra_cal_bench.sv` drives the logic from a model of the analog decision, a per-window crossing probability against code with seeded noise, and checks CALM, the search's landing, the back-off and every CALERR case, DONE within 8 us, framing and votes at every pattern offset with false and edge windows, re-arming, and EN dropped mid-calibration and mid-frame. It prints `failures`. The reset test `benches/logic/pufra_cal_reset.sv` starts the logic from an unknown state and counts every unknown output after reset (`unknown_outputs`). Both are the `logic` bench of `signoff/pufra.toml`.

The logic is taken through the stock OpenROAD flow for sky130hd by `flow/run.sh`. `make flow` runs it into build/flow, and the `flow` bench of signoff/pufra.toml runs it in the bench's own folder. Yosys reads the RTL with its slang frontend. The flow places and routes the block at 30 % utilisation and repairs and times it at the kit's slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty, with a 5 % derate on cells and nets from flow/pufra_cal.sdc. Afterwards `flow/flow_report.py` prints the worst slack of the two corners from the final stage and the violation count of detailed routing. A run takes about 3 minutes on 2 threads.

| Port | Constraint | Reason |
|---|---|---|
| clk | 31.25 ns | the 32 MHz clock |
| dec | input delay 15.6 ns max, 0 min | the comparator decides as STROBE rises, one clock before the sampling edge, and DEC holds until STROBE falls one clock after it |
| en | 10 ns bound, no hold check | it clears the enable synchroniser asynchronously and its release is synchronised inside |
| outputs | output delay 7.8 ns max, 0 min, 10 fF load | they drive kit buffers into the analog blocks, which sample nothing on clk |

The flow's GDS is not checked with KLayout's DRC or LVS here, because the logic is judged by its rows in `signoff/pufra.toml` and is not placed beside the analog core in this release.

## Layout of the tree

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics, one block a file |
| spice/ | pufra_core.sp, pufra_coil.sp and the top pufra_rx.sp |
| rtl/ | pufra_cal.sv and its d_cosim wrapper |
| flow/ | the stock OpenROAD flow of pufra_cal: run script, configuration, SDC and report reader |
| model/ | the receiver model, its command bench and decks, and its own README |
| layout/ | pufra_core.tcl, the Magic script that draws pufra_inj, pufra_sro, pufra_trim and pufra_dac, and their extraction script |
| benches/ | ngspice decks and the scripts that measure them |
| signoff/ | pufra.toml, core.toml for the drawn core, the copied locked limits, pending |
| tests/ | tests of our measurement code and the logic smoke bench, tests/cases, tests/faults |
| doc/ | datasheet, design review table, failures |
