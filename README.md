# Pufra

Pufra is a 915 MHz super-regenerative wake-up receiver IP for SKY130 (sky130A). An LC oscillator is started in every 500 ns quench window and grows from whatever the antenna put into its tank. Instead of sampling the peak of that growth, we integrate the detected envelope onto a capacitor over each window, so a stronger input, which saturates the oscillator earlier, leaves more charge. A StrongARM comparator decides every window, and the logic frames and votes bits of four windows each at 500 kb/s. At every enable a successive-approximation search sets the oscillator's tail current from the source noise alone and backs it off by a sixteenth.

```
                 50 ohm, DC block             coil 12 nH, Q 8 (pufra_coil)
 RFIN --->[ pufra_inj ]--- INJ, INJD --+-----------------+
                                       |    pufra_sro    |--- OUTP, OUTN ---[ pufra_det ]--- ENV, ENVREF ---[ pufra_int ]--- INTP, INTN ---[ pufra_cmp ]--- DEC
                                       | pair, MIM tank  |
                                       +--------+--------+
                                              TAIL
                                       [ pufra_dac ]<-- CODE[5:0], Q
 IREF --->[ pufra_bias ]--- IDAC, VBI, IDET, ITH, IINT
 CLK, EN ---> pufra_cal (SystemVerilog in d_cosim) ---> Q, RST, STROBE, CODE[5:0]     DEC ---> DATA, DVALID, DONE, CALERR
```

## Results

Every figure below comes from the schematic (pufra_inj, pufra_sro and pufra_dac are drawn, and only the s11 bench of `signoff/core.toml` runs on their extraction), from one whole `signoff run signoff/pufra.toml` with the four locked corners and the locked mismatch samples, except the s11 and noise_excess rows (see below). A row marked open is on `signoff/pending` with its reason.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| receive_typical | 0 bit errors | 0 | tt | met |
| receive | 0 bit errors, every corner, extracted core | 0 at tt, ss_hot, ff_cold; 3 at ss_cold | all | missed at ss_cold, open |
| receive_mismatch | 0 bit errors, 3 samples | 0, 0, 0 | tt | met |
| calibration_time | at most 8 us | 7.04 us | all | met |
| code_range | at least 4 codes inside | 9.2 (worst of 80) | ss_cold, ss_hot, 40 samples each | met |
| s11 | at most -8 dB, extracted | -14.3 dB | ff_cold (worst) | met on the schematic; extraction open |
| supply_current | at most 1.1 mA | 0.82 mA | tt | met with the first cut's injector |
| noise_excess (own row) | at most 15 dB | 14.6 dB | ss_hot (worst) | met |
| model_step | within 20 % | not built | | open |
| sensitivity (stretch) | -85 dBm | not built | | open |
| calibration_yield (stretch) | 99.9 % | not built | | open |
| logic_bench, logic_reset | 0 | not built | | open |
| flow_setup, flow_hold, flow_routing | slack at least 0, 0 violations | not built | | open |

The injector now has a common-gate branch into OUTN in place of the first cut's INJD sink. The s11 and noise_excess figures come from `signoff sim signoff/pufra.toml s11` and `noise` at each of the four corners with that injector, and the receiver rows still come from the first cut's injector because the receiver bench has not been run with it. The receiver rows come from the receiver bench: a 9-bit OOK pattern at -70 dBm available from a 50 ohm source with seeded thermal noise, placed off the window grid after a VDD ramp and an enable. More figures, the block sizes and the plots are in `doc/datasheet.rst`. The project's own table of the design review's findings is `doc/design_review.rst`, and the failures met on the way are in `doc/failures.rst`.

## Sign-off

The project needs the `signoff` command, which is installed on the project's machines (`signoff help`). It judges the benches against the locked limits in `signoff/pufra.limits.toml`, which are copied from the specification's lock and never edited. The last line of its output is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`. The receiver is not signed off yet.

## Getting started

The tools are those of the project's machine kind: ngspice 45 with d_cosim, Icarus Verilog, xschem and the sky130A PDK under `$PDK_ROOT` (default `/opt/pdk`), plus Python 3 with numpy and pytest. On a fresh machine two commands do everything:

```
make receive     # builds the netlists, the logic and the noise file, runs the receiver at tt, prints what it received
make check       # runs the tests, then signoff run on every configuration in signoff/
```

`make check` is the project's test command, and `.ci/run` installs pytest and numpy, builds from a clean tree and runs it. A whole `.ci/run` on a clean clone with an empty HOME took 630 s (10.5 minutes) of wall time on 8 cores, 71 CPU minutes in all.

`make layout` draws the core's leaves into `build/layout/` with Magic, and `make layout-png` redraws `doc/layout.png` from them. Their DRC, LVS and planted fault are judged by `signoff run signoff/core.toml`.

Recorded runs that are not part of CI are make targets: `make noise-check` (the bench's source noise against `.noise`), `make timing` (the 2 us receiver deck), `make sar-spread` (the calibrated code over five noise realisations at tt) and `make records` (growth rate, detuning loss, kick, noise start and the source-to-device noise ratio at tt). Their results are written down in `doc/design_review.rst`.

## Layout of the tree

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics, one block a file |
| spice/ | pufra_core.sp, pufra_coil.sp and the top pufra_rx.sp |
| rtl/ | pufra_cal.sv and its d_cosim wrapper |
| layout/ | pufra_core.tcl, the Magic script that draws pufra_inj, pufra_sro and pufra_dac |
| benches/ | ngspice decks and the scripts that measure them |
| signoff/ | pufra.toml, core.toml for the drawn core, the copied locked limits, pending |
| tests/ | tests of our measurement code and the logic smoke bench, tests/cases, tests/faults |
| doc/ | datasheet, design review table, failures |
