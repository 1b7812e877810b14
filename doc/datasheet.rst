Pufra datasheet
===============

Pufra receives a 500 kb/s on-off-keyed pattern at 915 MHz for a sub-GHz radio SoC on SKY130. It is a super-regenerative receiver whose detected envelope is integrated over each 500 ns quench window, and it calibrates its own quench current from the source noise at every enable. The injector, the oscillator and the tail DAC are drawn (see Layout), and every receiver, range, S11 and noise figure below is taken with those three leaves extracted (capacitance only) and the detector, integrator, comparator and bias as schematics with junction areas. Each figure names the run that made it.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - RFIN
     - input
     - antenna, 50 ohm to VSS through the termination, DC blocked
   * - IREF
     - input
     - 10 uA reference current, sunk by the IP
   * - CLK
     - input
     - 32 MHz clock
   * - EN
     - input
     - enable; must rise only after VDD and IREF are valid. Low holds the logic in reset and parks the DAC off
   * - DATA, DVALID
     - output
     - received bit, valid while DVALID is high for one quench period (500 ns)
   * - DONE
     - output
     - calibration finished
   * - CALERR
     - output
     - calibration ended at 0 or 63, underflowed in the back-off, or left the plausible range 12 to 58; the code is then clamped
   * - CODE[5:0]
     - output
     - calibrated tail code

Operation
---------

The logic divides CLK by 16 into the 2 MHz quench. In each quench period Q is high for the first 4 clock periods (125 ns), the integrator integrates over counts 0 to 11, the comparator is strobed in counts 6 and 7, and DEC is taken at the start of count 8. The integrator is cleared in counts 12 to 15.

Each window measures how early the oscillator triggers. The oscillator grows from whatever the tank holds when Q rises, so a carrier at the input saturates it earlier than the source noise alone. The integrator's level detector compares ENV with ENVREF through a 2:3 pair and fires once the envelope is about 14 mV up, and while it fires the whole 5 uA goes to INTN, otherwise to INTP. INTP also loses 1 uA throughout. At the strobe, INTP minus INTN is therefore positive when the detector fired about 50 ns or less after Q rose, at about 10 mV a nanosecond of trigger time, and it does not depend on how large the saturated envelope is. A window that fires is decided 1.

After EN rises and is synchronised, one quench period clears the integrator, and the calibration then searches the tail code in 8 decisions over 14 windows. The trial code starts at 32. Each decision is taken at one trial code over 1, 1, 1, 2, 2, 2, 2 and 3 windows, and it counts as crossed when any of its windows is decided 1. After each of the first seven decisions the trial code moves down by 16, 8, 4, 2, 2, 1 and 1 when it crossed and up by the same step when it did not, within 0 to 63. The steps add up to more than the 31 that a binary search needs, so a noisy early decision can be undone by the later ones. After the last decision the result is the trial code, or one less when it crossed, which is the highest code at which the source noise alone does not trigger the oscillator before the trigger time. The result is backed off by (code + 4 + 16) >> 5, about a 32nd of its own tail current, and DONE rises about 7.54 us after EN.

.. list-table::
   :header-rows: 1

   * - Decision
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
   * - Windows
     - 1
     - 1
     - 1
     - 2
     - 2
     - 2
     - 2
     - 3
   * - Step after it
     - 16
     - 8
     - 4
     - 2
     - 2
     - 1
     - 1
     - result

For example, when every window above code 28 crosses and none at or below it, the trial codes run 32, 16, 24, 28, 30, 28, 29 and 28, and the search ends at 28, which backs off to 27. CALERR is raised when the result is 0 or 63, when the back-off underflows, or when the backed-off code falls outside 12 to 58, where it is clamped.

The slicer then waits for a start bit. A frame opens on two consecutive windows decided 1 followed by at least one 1 in the next two windows, so a lone noise window is dropped at the window after it and never frames a pattern two windows early. The frame holds the start bit and 8 data bits of four windows each. Each bit is voted: 3 or 4 ones give 1, 0 or 1 give 0, and a 2 to 2 tie takes the third window, which lies inside the bit whether the frame opened on the start's edge window, on the window after it, or one window early on a noise window. After the eighth bit the slicer waits for the next start.

Blocks
------

The figures in this table come from block runs on the schematic made while each block was sized, at tt unless a corner is named. Their development decks are not in the tree, so they are design notes rather than recorded runs. The injector's currents come from an operating point of pufra_inj with pufra_bias and INJ and INJD held at VDD.

.. list-table::
   :header-rows: 1

   * - Block
     - Circuit
   * - pufra_inj
     - two res_high_po 5.73/0.95 um in parallel (63 ohm), a common-source nfet 252/0.15 um (0.302 mA at tt) behind a 3.2 pF MIM DC block with 41 kohm gate bias from a replica diode on VBI, and a common-gate nfet 252/0.15 um (0.307 mA at tt) behind its own 6 pF MIM DC block, with 1.1 kohm of res_high_po from its source to VSS and its gate set by a 10 uA replica over one unit of that resistor. Each branch drives its half of the tank through a 105/0.15 um cascode (common source into OUTP, common gate into OUTN), so their signal currents add differentially. INJD stays within 8 % of INJ at the four corners
   * - pufra_sro
     - cross-coupled nfet pair of 4 x 100/0.15 um a side, each its own instance (sigma(dVth) 0.85 mV, gm/Id 18.4 at ss_hot), tank MIM of two mirrored 0.91 pF halves
   * - pufra_dac
     - 67 units of 2/0.5 um, each its own instance (4 base, 2^k for bit k), bit switches in the unit sources, one quench switch on TAIL driven from Q through two RC stages (5.8 ns edge at tt)
   * - pufra_coil
     - two halves of 6 nH and 4.3 ohm from the center tap (12 nH, Q = 8), a lumped model outside the IP
   * - pufra_det
     - two nfet followers (4/1 um) on OUTP and OUTN onto a 54 fF MIM, 4 uA sink, and an idle replica for ENVREF
   * - pufra_int
     - level detector of an nfet pair 4/1 um on ENV against 6/1 um on ENVREF with a 4 uA tail and a PMOS mirror load, two inverters, and a steering pair that sends a 5 uA tail to INTN while the detector fires and to INTP otherwise; two 0.98 pF MIMs cleared to VDD and a 1 uA sink on INTP
   * - pufra_cmp
     - StrongARM latch with an nfet 8/1 um input pair and output inverters (offset sigma 1.8 mV in 40 instances at tt)
   * - pufra_bias
     - nfet diode on IREF, PMOS mirrors of L = 2 um sourcing IDAC 20 uA, VBI 10 uA, IDET 4 uA, IINT 2 uA and ITH 1 uA

Performance
-----------

All figures in this section come from ``signoff sim signoff/pufra.toml BENCH --corner C`` with the three drawn leaves extracted, the same runs that ``signoff run`` makes. The receiver bench resolves the tank (longest step 0.047 ns from 20 ns before each Q rise to 75 ns after it) and feeds -70 dBm with the 50 ohm source's seeded noise alone.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - bit errors of 8 (receiver)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - calibrated code (receiver)
     -
     - 28
     - 42
     - 50
     - 17
   * - calibration time, us (receiver)
     - 8
     - 7.04
     - 7.04
     - 7.04
     - 7.04
   * - accumulated-output step at -70 dBm, mV (receiver)
     -
     - 72.6
     - 30.6
     - 33.2
     - 82.3
   * - supply current over the pattern, mA (receiver)
     - 1.1 at tt
     - 0.90
     - 0.76
     - 0.91
     - 1.03
   * - growth rate at the calibrated code, 1/s (growth bench)
     -
     - 3.9e8
     - 4.9e8
     - 3.7e8
     - 4.6e8
   * - critical tail code (range bench, nominal)
     -
     - 10.5
     - 10.2
     - 15.1
     - 6.7
   * - codes inside the range, worst of 40 samples (range bench)
     - 4
     -
     - 8.4
     - 13.2
     -
   * - tank resonance, MHz (range bench, nominal)
     -
     - 914.2
     - 872.1
     - 872.6
     - 960.7
   * - worst S11 from 902 to 928 MHz, every code, Q on and off, dB (s11 bench)
     - -8
     - -16.6
     - -18.0
     - -18.1
     - -13.9
   * - last lossy tail code (noise bench)
     -
     - 10
     - 10
     - 15
     - 6
   * - total tank noise over the 50 ohm source's share, 902 to 928 MHz, dB (noise bench)
     - 15 (own row)
     - 13.3
     - 14.2
     - 14.9
     - 11.5

The three mismatch samples at tt received with no error, at codes 32, 31 and 28, and drew 0.84 to 0.87 mA. With the source noise raised by the 15 dB allowance (``excess_db=15``), the receiver at tt calibrated to code 25 and lost 2 of 8 bits (the stretch row receive_total_noise).

The growth rate, start amplitude and detuning loss come from ``benches/growth.sp`` with -70 dBm (``make kick`` runs it with the kick and noise-start decks at each corner's calibrated code). At tt the start with -70 dBm is 233 uV, and a carrier 40 MHz off loses 3.2 dB. With RFIN silent the turn-on kick at tt is 0.013 uV against a median noise start of 8.6 uV in ten windows, 56 dB under it.

The noise bench finds the highest code whose net conductance at resonance is still lossy, then runs ``.noise`` there with Q on. At tt the total splits as follows, in units of the source's share (per-device contributions of the same bench on the schematic, before the leaves were extracted, when the total was 13.1 dB):

.. list-table::
   :header-rows: 1

   * - Source
     - Share
   * - 50 ohm source
     - 1
   * - common-source device
     - 4.5
   * - common-gate device
     - 2.4
   * - coil loss, both halves
     - 4.9
   * - pair, 8 devices
     - 6.3
   * - cascodes
     - 0.5
   * - termination and the common-gate DC path
     - 0.9
   * - total
     - 20.5

With the first cut's sink in place of the common-gate branch the same bench gave 20.7 dB at tt, 21.5 at ss_cold, 22.9 at ss_hot and 18.1 at ff_cold.

At the calibrated code at tt (37) the growth rate is 5.2e8 per second and a signal 40 MHz off loses 2.6 dB (``benches/growth.sp``). The bench's source noise matches ``.noise`` of 50 ohm within 0.08 dB (``make noise-check``).

.. figure:: receiver_tt.png

   Receiver at tt with the extracted core (``signoff sim signoff/pufra.toml receiver --corner tt``): the transmitted carrier, and INTP minus INTN 1 ns before each strobe. Windows that trigger early end near +50 mV, quiet windows 10 to 80 mV below zero, and the window that holds a carrier edge near zero. Made by ``doc/plots.py`` (``make plots``).

.. figure:: range.png

   Net differential conductance at the tank's resonance against tail code, Q on, from the range bench's first mismatch sample at ss_cold and ss_hot with the extracted core. The critical code is where it falls through zero. Made by ``doc/plots.py``.

Layout
------

The injector (pufra_inj), the oscillator (pufra_sro) and its tail DAC (pufra_dac) are drawn by one Magic Tcl script, ``layout/pufra_core.tcl``, which ``make layout`` runs into ``build/layout/``. The devices are the kit's own generators (nfet_01v8 and pfet_01v8 with their guard rings, cap_mim_m3_1, res_high_po), and every wire is drawn by the script.

The benches of ``signoff/pufra.toml`` and ``benches/records.toml`` simulate the three leaves from our own extraction, which ``make extraction`` writes into ``build/extraction/`` with ``layout/extract.tcl``. Magic extracts each leaf flat, with capacitance only, and ``ext2spice merge conservative`` folds the parallel fingers of a device into one line with its W and L and an m, so the leaves hold 77 devices where signoff's own extraction has 561. Every wiring capacitor is kept (``cthresh 0``), and the port order is taken from the xschem netlist.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size, um
     - DRC
     - LVS
   * - pufra_inj
     - 203.9 x 92.0
     - 0 errors
     - match, 18 devices and 6 ports
   * - pufra_sro
     - 50.6 x 41.2
     - 0 errors
     - match, 10 devices and 4 ports
   * - pufra_dac
     - 104.5 x 88.3
     - 0 errors
     - match, 82 devices and 11 ports

DRC is the kit's KLayout deck together with Magic's full rules, and LVS is Magic's extraction matched by netgen against the xschem netlists, both from ``signoff run signoff/core.toml``. Antenna and density rules are not run. The planted fault ``tests/faults/dac_unit_wrong_bit.patch`` moves one unit of bit 5 onto bit 4's track, and the run's faults check sees lvs of pufra_dac fail on it.

In pufra_inj the common-source device MCS and its cascode MCP sit left of the centre line, and the common-gate device MCG with its cascode MCN sit right of it as their mirror image. Each cascode's guard ring lies on the input device's ring, and the four rings are tied to VSS between the branches. XP and XN run up on metal3 from the input drains to the cascode sources, and INJ and INJD leave the cascode drains on two metal3 straps each, at the same place on either side, up to the top edge. The DC blocks CB (G) and CBG (SC) lie under the branches with RFIN on their bottom plates, which a metal3 band joins across the centre, where the termination resistors RT1 and RT2 sit. The VBI side (RB, MR, CD) is on the left, and RDC with the common-gate bias (MPD, MPM, MRN, MRG, RR, CG) on the right. The extraction (``signoff extract signoff/core.toml pufra_inj``) gives the following wiring capacitance, each net's total to every other net:

.. list-table::
   :header-rows: 1

   * - Net
     - Total, fF
     - To VSS, fF
   * - INJ
     - 27.6
     - 3.0
   * - INJD
     - 27.6
     - 3.0
   * - RFIN
     - 488
     - 86

Most of RFIN's total is from the bottom plates to the top plates' wiring (139 fF to G and 262 fF to SC), in parallel with CB and CBG. The s11 bench feeds the core's two bias currents from the bench, so ``signoff run signoff/core.toml`` holds its s11_core row on the three extracted leaves alone. The Performance table gives its figures (the same deck in ``signoff/pufra.toml``).

In pufra_sro the eight pair devices (20 fingers of 5 um each) sit in two rows, A B B A over B A A B, where A has its drain on OUTP and its gate on OUTN and B the reverse. Each row ends in a two-finger dummy whose gate, drain and source are shorted to VSS. Every column carries OUTP, OUTN and TAIL on metal3 lines, which meet two side-by-side metal2 bars for OUTP and OUTN above the pair and a TAIL bar below it. The tank MIMs sit above as mirrored halves of 21.5 x 20.9 um (0.91 pF each at tt) with their bottom-plate contacts on the outer sides. The extracted wiring puts 29.9 fF (OUTP) and 28.3 fF (OUTN) to VSS, 95 fF from each to TAIL and 122 fF between them (``signoff extract signoff/core.toml pufra_sro``).

The MIMs are sized on the extracted layout, because the leaves' own wiring adds about 0.2 pF of differential tank capacitance that the schematic does not have. We simulate the range bench with pufra_inj, pufra_sro and pufra_dac extracted and pufra_bias from its schematic, using a copy of ``signoff/pufra.toml`` without its faults whose ``[[cell]]`` tables give the three leaves their layouts (``layout = "build/layout/pufra_sro.gds"`` and so on). Each figure below is from ``signoff sim CONFIG range --corner CORNER --samples 0`` on that copy:

.. list-table::
   :header-rows: 1

   * - Corner
     - Resonance, MHz
     - Critical tail code
   * - tt
     - 914.1
     - 10.4
   * - ss_hot
     - 872.5
     - 15.4
   * - ff_cold
     - 960.6
     - 6.5

At ss_cold the extracted core resonates at 872.1 MHz with a critical code of 10.2 (``signoff sim signoff/pufra.toml range --corner ss_cold --samples 0``). Against the coil's 12 nH and 8.6 ohm, the tt resonance puts the differential tank capacitance at 2.49 pF with parasitics included. The wire loads in ``spice/pufra_core.sp`` stand only for the runs between the leaves (10 fF on OUTP and on OUTN, 15 fF on TAIL), estimated from the leaves' sizes because the core is not drawn as one cell. The schematics alone, with the same wire loads, resonate at 952.8 MHz at tt (``--schematic``), because they lack the leaves' wiring, so every bench takes the three leaves from ``make extraction``.

In pufra_dac the units and the reference form a 20 by 6 array whose outer ring is dummies. Each of the 72 inner places is paired with its point reflection, and a pair always carries one bit, so every bit has its centroid at the array's centre. MU0 and MR share the centre pair, and the two outermost pairs are dummies. The map below gives the bit of each place (B for the base, R for the reference, d for a dummy):

.. code-block:: text

   d d 4 3 4 5 5 5 5 5 4 1 4 4 B 5 5 5 d d
   d 2 5 5 5 B 4 3 4 0 5 5 5 5 2 4 3 3 5 d
   d 5 3 3 4 2 5 5 5 5 R 4 3 4 B 5 5 5 2 d
   d d 5 5 5 B 4 4 1 4 5 5 5 5 5 4 3 4 d d

The rows above and below the map are dummies too. Every unit has its own instance. Its drain and source drop on metal1 into the channel below its row, where metal2 tracks for Y and the eight source nets run out to metal3 trunks on the right, and its gate rises to the IDAC track in the channel above. The bit switches are stacked to the right of the trunks and reach them over metal4, because the channel tracks fill metal2 up to the trunks. MQ lies under the array, the turn-on resistors and their MIMs under MQ, and the reference MIM to the left.

.. figure:: layout.png

   pufra_inj (left), pufra_sro (middle) and pufra_dac (right) as drawn, from ``make layout-png`` (``doc/layout_plot.py``).

Limits of this release
----------------------

The core's own device noise is 13.3 dB above the 50 ohm source's share at the tank at tt and 14.9 dB at ss_hot (noise bench, extracted core). ngspice's transient devices are silent, so the locked receive rows show reception at -70 dBm against the source noise alone. With the source noise raised by the 15 dB allowance the receiver loses 2 of 8 bits at tt and receives nothing at ff_cold, and the tank trim with a narrowband mode is the route to that case. The decision margins at the detuned cap corners are a few millivolts to tens of millivolts (see the design review's recorded runs), and the search's top steps still take one window each. The model, the logic's own testbench, its reset test and its flow are not built. Each of these stands on ``signoff/pending``.
