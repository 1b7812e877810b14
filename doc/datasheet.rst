Pufra datasheet
===============

Pufra receives a 500 kb/s on-off-keyed pattern at 915 MHz for a sub-GHz radio SoC on SKY130. It is a super-regenerative receiver whose detected envelope is integrated over each 500 ns quench window, and it calibrates its own quench current from the source noise at every enable. The injector, the oscillator, the tank trim and the tail DAC are drawn (see Layout), and every receiver, range, S11 and noise figure below is taken with those four leaves extracted (capacitance only) and the detector, integrator, comparator and bias as schematics with junction areas. Each figure names the run that made it.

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
     - enable; must rise only after VDD and IREF are valid. Low holds the logic in reset and parks the DAC off. The calibration holds only at the supply and temperature at which EN rose. After either moves, take EN low and high again
   * - DATA, DVALID
     - output
     - received bit, valid while DVALID is high for one quench period (500 ns)
   * - DONE
     - output
     - calibration finished
   * - CALERR
     - output
     - calibration ended at 0 or 63, underflowed in the back-off, or left the plausible range 14 to 58; the code is then clamped
   * - CODE[5:0]
     - output
     - calibrated tail code
   * - TRIM[6:0]
     - input
     - tank trim, binary, higher codes tune lower. It may change only while EN is low, because a new trim moves the growth at the calibrated code

Operation
---------

The logic divides CLK by 16 into the 2 MHz quench. In each quench period Q is high for the first 4 clock periods (125 ns), the integrator integrates over counts 0 to 11, the comparator is strobed in counts 6 and 7, and DEC is taken at the start of count 7, while STROBE is still high. The integrator is cleared in counts 12 to 15, and so is the detector's hold node.

Each window measures how early the oscillator triggers. The oscillator grows from whatever the tank holds when Q rises, so a carrier at the input saturates it earlier than the source noise alone. The integrator's level detector compares ENV with ENVREF through a 5:6 pair and fires once the envelope is about 7 mV up (5.2 to 7.3 mV over the corners, ``benches/level.sp``), at least four times under the saturated envelope at every accepted code, and while it fires the whole 5 uA goes to INTN, otherwise to INTP. While STROBE is high the 5 uA goes to VDD instead, so the margin holds while the comparator decides. INTP also loses 1.8 uA throughout, and while CALM is high INTN loses about 0.13 uA more, which moves the comparator's zero about 2.5 ns later in trigger time. At the strobe, INTP minus INTN is therefore positive when the detector fired about 55 ns or less after Q rose, at about 10 mV a nanosecond of trigger time, and it does not depend on how large the saturated envelope is. A window that fires is decided 1. While RST is high the detector pulls ENV and ENVREF down alike, so a saturated window leaves ENV back at its rest offset from ENVREF at the next Q rise.

After EN rises and is synchronised, one quench period clears the integrator, and the calibration then searches the tail code in 8 decisions over 14 windows with CALM high. The trial code starts at 32. The first four decisions take one window each, and the code moves down by 16, 8, 4 and 2 when the window is decided 1 and up by the same step when it is not, within 0 to 63. The next three take three windows each and count as crossed when two or three of them are decided 1, so they land where about half of the quiet windows fire rather than where the largest of a few does. The fifth moves the code by 2 and the sixth by 1 either way, and the seventh and the last, a single window, step down by 1 when crossed and otherwise leave the code. The code after the last step is the result. It lies on average 0.7 codes below the code at which half of the search's windows are decided 1 (logic testbench). CALM falls with the last decision, so every window after it is decided against the unshifted zero, and the result is backed off by (code - 4) >> 4: by nothing up to code 19, one code up to 35, two up to 51 and three above. DONE rises about 7.54 us after EN.

The back-off is then partly in trigger time and partly in codes. CALM's 2.5 ns is worth about 1.4 nepers of start amplitude at the slow corners, where the growth at the trigger is near 5.5e8 per second at the calibrated code, and about 0.7 neper at tt and ff_cold. One code is worth more at the low codes of tt and ff_cold than at the high codes of the slow corners, so the two together give every corner a similar distance from the landing to its false and missed windows. At ff_cold one code moves the quiet windows by 40 to 50 mV and the -70 dBm windows end only about 140 mV above them, so CALM's shift and the landing under the half-crossing leave no room for a code of back-off there, and the back-off starts at code 20. The model bench sized both (see Model).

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
     - 1
     - 3
     - 3
     - 3
     - 1
   * - Crossed with
     - 1
     - 1
     - 1
     - 1
     - 2
     - 2
     - 2
     - 1
   * - Step down if crossed
     - 16
     - 8
     - 4
     - 2
     - 2
     - 1
     - 1
     - 1
   * - Step up if not
     - 16
     - 8
     - 4
     - 2
     - 2
     - 1
     - 0
     - 0

For example, when every window above code 28 crosses and none at or below it, the trial codes run 32, 16, 24, 28, 30, 28, 29 and 28, and the search ends at 28, which backs off to 27. CALERR is raised when the result is 0 or 63, when the back-off underflows (results 0 and 1), or when the backed-off code falls outside 14 to 58, where it is clamped. The lower bound is the lowest code at which ff_cold's saturated envelope is still four times the level detector's threshold.

The slicer then waits for a start bit. A frame opens on two consecutive windows decided 1 followed by at least one 1 in the next two windows, so a lone noise window is dropped at the window after it and never frames a pattern two windows early. The frame holds the start bit and 8 data bits of four windows each. Each bit is voted: 3 or 4 ones give 1, 0 or 1 give 0, and a 2 to 2 tie takes the third window, which lies inside the bit whether the frame opened on the start's edge window, on the window after it, or one window early on a noise window. After the eighth bit the slicer waits for the next start.

Blocks
------

The figures in this table come from block runs on the schematic made while each block was sized, at tt unless a corner is named. Their development decks are not in the tree, so they are design notes rather than recorded runs. The injector's branch currents come from a transient of the extracted core with its loads and Q low, the level detector's threshold and its mismatch from ``benches/level.sp`` (``make baseband-mismatch``), and the comparator's switching point and CALM's shift from the model bench of the clean-clone CI run named in the README (schematic baseband).

.. list-table::
   :header-rows: 1

   * - Block
     - Circuit
   * - pufra_inj
     - two res_high_po 5.73/0.95 um in parallel (63 ohm), a common-source nfet 252/0.15 um (0.310 mA at tt) behind a 3.2 pF MIM DC block with 41 kohm gate bias, and a common-gate nfet 252/0.15 um (0.312 mA at tt) behind its own 6 pF MIM DC block, with 1.1 kohm of res_high_po from its source to VSS. Each branch drives its half of the tank through a 105/0.15 um cascode (common source into OUTP, common gate into OUTN), so their signal currents add differentially. Each branch's replica has a cascode of its own and sits at the branch's drain voltage, so the mirrors copy the 14 uA of VBI at matched Vds. Over the four corners, 1.62 to 1.98 V at tt and the 19 crossed corners the common-source branch stays within -5.4 to +9.8 % of its tt current and the common-gate branch within -10.6 to +12.6 % (transient of the extracted core, Q low)
   * - pufra_sro
     - cross-coupled nfet pair of 4 x 100/0.15 um a side, each its own instance (sigma(dVth) 0.85 mV, gm/Id 18.4 at ss_hot), tank MIM of two mirrored 0.65 pF halves (18.71 x 16.96 um)
   * - pufra_trim
     - 7-bit differential MIM bank on OUTP and OUTN. Bit k has 2^k unit MIMs a side, each its own instance, with an nfet switch of 2.3 x 2^k / 0.15 um between them at the virtual ground, and 0.42/1 um nfet and pfet paths that hold both switch nodes at VSS while the bit is on and at VDD while it is off. Both halves have their tank node on the top plates. The units are 2.38, 2.21, 2.12, 2.15, 2.10, 2.16 and 2.19 um square on bits 0 to 6, set on the extracted bank so that each bit's units and its wiring to the tank node together make its binary weight
   * - pufra_dac
     - 67 units of 2/0.5 um, each its own instance (4 base, 2^k for bit k), bit switches in the unit sources, one quench switch of 96/0.15 um in 16 fingers on TAIL (126 mV of Vds against 94 mV of Vdsat at ss_cold and code 42), driven from Q through two RC stages whose second MIM (12 x 12 um) keeps the tank's start at tt where the wider switch had it (``benches/growth.sp``, code 37)
   * - pufra_coil
     - two halves of 6 nH and 4.3 ohm from the center tap (12 nH, Q = 8), a lumped model outside the IP
   * - pufra_det
     - two nfet followers of 30/0.5 um on OUTP and OUTN, in weak inversion at 2 uA each, onto a 54 fF MIM with a 4 uA sink, and an idle replica of two 60/0.5 um followers on 8 uA for ENVREF, with half the followers' offset. While RST is high ENV sinks 8 uA more and ENVREF 16 uA more. The input is 67 fF a side at 915 MHz (baseband bench)
   * - pufra_int
     - level detector of an nfet pair 20/3 um on ENV against 24/3 um on ENVREF with a 12 uA tail and a 12/4 um PMOS mirror load (threshold sigma 1.12 mV in 30 samples at ff_cold and at ss_cold, ``make baseband-mismatch``), an inverter to TRIG, and a steering pair that sends a 5 uA tail to INTN while the detector fires and to INTP otherwise. Each pair gate is driven by a NOR gate with STROBE, so while STROBE is high both are off, the tail flows into VDD through a third nfet of the pair's size, and a TRIG edge during the decision moves neither side. Two 0.98 pF MIMs are cleared to VDD and INTP has a 1.8 uA sink. While CALM is high INTN has one more sink, seven 2/2 um nfets in series on ITH behind a 0.42/0.5 um switch, about a seventh of ITH, which moves the comparator's zero 28.7 mV later at ff_cold and 21.5 mV at ss_cold (2.49 and 2.53 ns at the accumulator's gain), with sigma 1.4 and 1.2 mV in 16 instances (model bench). The shift is about 17.5 ns over the number of nfets in series, and the top one's width trims it. The tail had 180 mV of Vds against 81 mV of Vdsat at ss_cold, and the pair 131 mV against 106 mV at ss_hot, before the hold was added
   * - pufra_cmp
     - StrongARM latch with an nfet 8/1 um input pair and output inverters. Driven by its own integrator, which holds its steering while the latch decides, it switches at -0.08, -0.27, -0.07 and +2.20 mV of margin as STROBE rises at tt, ss_cold, ss_hot and ff_cold, with sigma 2.4 to 2.8 mV in 16 instances (model bench)
   * - pufra_bias
     - nfet diode on IREF, PMOS mirrors of L = 2 um sourcing IDAC 20 uA, VBI 14 uA, IDET 4 uA, IINT 2 uA and ITH 1 uA

The extracted trim adds 0.69 pF differential at tt over its 128 codes (0.57 pF at ff_cold, 0.83 pF at ss_cold), so that the tank reaches 902 and 928 MHz at every corner with steps of 1.5 MHz or less in that band. The span is set by the two ends that bound it: code 0 must reach 928 MHz at ss, and code 127 must fall under 902 MHz at ff_cold. The in-band step at ss, where the units are largest and the band lies at the top codes, limits how wide it can be. The fixed MIM then puts code 0 at 931.7 MHz at ss_cold and 915 MHz at code 51 at tt. Every bench that sets TRIM takes the code whose small-signal resonance lies nearest 915 MHz, found by a bisection of AC sweeps with Q on at tail code 32 (within 2.5 MHz of the resonance at tail codes 10 to 40). The receiver deck runs this search on a replica core and coil in a circuit of its own before the transient.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lowest, MHz
     - Highest, MHz
     - Largest step in band, MHz
     - Smallest step, MHz
     - Bank Q at full setting
     - Code nearest 915 MHz
   * - tt
     - 849.0
     - 971.2
     - 1.17
     - 0.71
     - 85
     - 51 (914.8 MHz)
   * - ss_cold
     - 804.4
     - 931.7
     - 1.36
     - 0.71
     - 68
     - 13 (915.2 MHz)
   * - ss_hot
     - 805.4
     - 933.0
     - 1.36
     - 0.70
     - 51
     - 14 (915.3 MHz)
   * - ff_cold
     - 896.6
     - 1014
     - 0.99
     - 0.36
     - 160
     - 103 (914.8 MHz)

These figures come from the range bench with pufra_inj, pufra_sro, pufra_trim and pufra_dac extracted and the bias as a schematic (``signoff sim signoff/pufra.toml range --corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j 2``). The bank's Q is taken on a second pufra_trim alone at 915 MHz with every bit on. Averaged over the other bits' states, the codes where bits 0 to 5 turn on step 0.91 to 1.05 LSB at tt, and code 63 to 64 steps 1.24 LSB. The wiring does not move with the cap corner, so the large bits, whose wiring is the smallest share, weigh more at ss and less at ff_cold. Bits 5 and 6 step 1.19 and 1.78 LSB at ss_cold, where those codes lie below the band, and 0.53 and 0.51 LSB at ff_cold.

Performance
-----------

All figures in this section come from ``signoff run signoff/pufra.toml`` in the clean-clone CI run named in the README, with the four drawn leaves extracted. The receiver bench resolves the tank (longest step 0.047 ns from 20 ns before each Q rise to 75 ns after it) and feeds -70 dBm with the 50 ohm source's seeded noise alone.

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
     - 23
     - 31
     - 44
     - 19
   * - trim code, nearest 915 MHz (receiver)
     -
     - 51
     - 13
     - 14
     - 103
   * - calibration time, us (receiver)
     - 8
     - 7.54
     - 7.54
     - 7.54
     - 7.54
   * - quiet windows decided 1, of 14 after DONE (receiver)
     - 1 (own row)
     - 0
     - 0
     - 0
     - 0
   * - carrier windows decided 0, of 24 (receiver)
     -
     - 0
     - 0
     - 0
     - 0
   * - accumulated-output step at -70 dBm, mV (receiver)
     -
     - 101.2
     - 47.9
     - 47.0
     - 110.5
   * - supply current over the pattern, mA (receiver)
     - 1.1 at tt
     - 0.91
     - 0.88
     - 0.98
     - 0.92
   * - critical tail code (range bench, nominal)
     -
     - 10.9
     - 9.1
     - 13.8
     - 8.1
   * - codes inside the range, worst of 40 samples (range bench)
     - 4
     -
     - 7.7
     - 12.2
     -
   * - tank resonance at the critical code, MHz (range bench, nominal)
     -
     - 917.1
     - 917.8
     - 917.2
     - 917.5
   * - trim reach, lowest and highest code, MHz (range bench)
     - 902, 928
     - 849.0, 971.2
     - 804.4, 931.7
     - 805.4, 933.0
     - 896.6, 1014
   * - largest trim step in band, MHz (range bench)
     - 1.5
     - 1.17
     - 1.36
     - 1.36
     - 0.99
   * - bank Q at full setting (range bench)
     - 40
     - 84.5
     - 67.7
     - 51.1
     - 160.1
   * - worst S11 at 902, 908.5, 915, 921.5 and 928 MHz, every code, Q on and off, dB (s11 bench); between those frequencies, next to the critical code with Q on, the reflection is higher
     - -8
     - -17.8
     - -17.4
     - -17.6
     - -16.3
   * - last lossy tail code (noise bench)
     -
     - 10
     - 9
     - 13
     - 8
   * - total tank noise over the 50 ohm source's share, 902 to 928 MHz, dB (noise bench)
     - 15 (own row)
     - 13.6
     - 12.8
     - 14.0
     - 13.4
   * - integrator gain, mV per ns above the level (baseband bench)
     - 7.5 to 12.5 (own row)
     - 9.92
     - 8.49
     - 8.68
     - 11.44

The receiver's accumulated-output step is the mean margin in the pattern's ones windows less that in its zeros windows, with the source noise on, so it is smaller than the model bench's step below, whose quiet windows start from the kick alone. The three mismatch samples at tt received with no error, each at code 25, and decided none of their 14 quiet windows 1. Each receiver run took 257,696 to 271,708 time points and 711 to 742 s of analysis, seven of them side by side with the rest of CI on 8 cores. With the source noise raised by the 15 dB allowance the receiver fails on this design (Limits of this release).

With RFIN silent the model bench puts the turn-on kick at its calibrated code at 0.046 uV at tt, 0.11 uV at ss_cold, 0.0012 uV at ss_hot and 1.14 uV at ff_cold, against rms noise starts from the source alone of 73, 176, 102 and 42 uV, all referred to the middle of the DAC's turn-on (clean-clone CI run). The recorded kick runs (``make kick``, ``make kick-mismatch``) were made before this release's detector, injector and quench-switch changes: 0.013 uV at tt and code 28 on the nominal devices and 0.11 to 1.97 uV in 10 mismatch samples, the largest 13 dB under the median noise start of 8.6 uV in ten windows of ``benches/noise_start.sp``, which measures the start differently. With the narrower quench switch the kick at tt and code 28 is 0.0058 uV (``benches/kick.sp``). At tt a carrier 40 MHz off loses 3.2 dB (``benches/growth.sp``, before this release).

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

The bench's source noise matches ``.noise`` of 50 ohm within 0.08 dB (``make noise-check``).

``make sensitivity`` was last run before this release's detector and injector changes. Then the lowest level with no bit error in one 9-bit pattern was -82 dBm at tt and -76 dBm or lower at ss_hot with the source noise alone, and -67 dBm at tt with the total noise. At ss_hot with the total noise the receiver calibrated to code 44, lost bits down to -64 dBm and received without error at -61 dBm.

.. figure:: levels.png

   Bit errors of 8 against the carrier level, one pattern a level, extracted core (receiver bench), before this release's detector and injector changes. The -70 dBm points at tt and the source-noise point at ss_hot are that release's sign-off run, the rest are ``make sensitivity``. Made by ``doc/plots.py`` (``make plots``), as are the plots below, which come from the clean-clone CI run named in the README.

.. figure:: receiver_tt.png

   Receiver at tt with the extracted core (clean-clone CI run): the transmitted carrier, and INTP minus INTN 1 ns before each strobe after calibration. Windows with the carrier end near +35 mV and quiet windows 25 to 120 mV below zero.

.. figure:: codes.png

   Calibrated code at every corner: the receiver bench on the extracted core (clean-clone CI run), and the model's distribution over 10,000 noise draws from the model bench of the same run.

.. figure:: s11.png

   Worst S11 over every tail code with Q on and off at 902, 908.5, 915, 921.5 and 928 MHz, the s11 bench's five frequencies, joined by lines (extracted core, s11 bench of the clean-clone CI run). Between those frequencies, next to the critical code with Q on, the reflection is higher. The dashed line is the specification's -8 dB.

.. figure:: range.png

   Net differential conductance at the tank's resonance against tail code, Q on, from the range bench's first mismatch sample at ss_cold and ss_hot (extracted core, clean-clone CI run). The critical code is where it falls through zero.

Crossed corners
~~~~~~~~~~~~~~~

The figures in this section are from the previous release, without the trim, CALM and the integrator's hold, and ``make crossed`` was not run again on this design.

The four corners above pair slow devices with 1.62 V and the high resistor and capacitor corner, and fast devices with 1.98 V, -20 C and the low one. ``make crossed`` runs the range, s11, noise and model benches once at each other combination of ss or ff devices, 1.62 or 1.98 V, -20 or 85 C and low or high passives, at tt devices with each passive corner, and at sf and fs devices at -20 C and 1.98 V and at 85 C and 1.62 V. Every run uses the nominal devices and the extracted core. The receiver bench then ran at four of the crossings, the ones that an earlier run picked for the model's most false windows (tt devices, high passives), its highest and lowest codes, and the most noise. All four received the pattern with no bit error, decided no quiet window 1 and calibrated in 7.54 us, at codes within one of the model's.

.. include:: crossed.rst

The tank follows the capacitor corner, about 870 to 874 MHz with high passives and 950 to 956 MHz with low ones, as at the locked corners. S11 at the s11 bench's five frequencies stays at -16.2 dB or below, the critical code is at least 7.1 codes inside the range, the model's step is within 1.7 % of the transistors', and the accumulator's gain lies between 8.6 and 11.7 mV/ns. The noise bench gives 15.05 dB with slow devices, 85 C, 1.62 V and low passives, over the 15 dB allowance of noise_excess, and 14.93 dB or less elsewhere. The injector's Vds-matched replicas brought that crossing down from 15.68 dB and the one at -20 C from 15.02 to 13.71 dB. The model bench stopped at sf devices, 85 C and 1.62 V, where one comparator of its deck did not switch exactly once as its margin rose (``doc/failures.rst``). The logic was not run at the crossings, because the flow's slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners bound its setup and hold.

Calibration logic
~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
     - Bench
   * - self-checking testbench failures
     - 0
     - 0 of about 1.29 million checks
     - logic
   * - outputs unknown after reset
     - 0
     - 0
     - logic
   * - worst setup slack, slow and fast, 5 % derate, ns
     - 0
     - 6.34
     - flow
   * - worst hold slack, slow and fast, 5 % derate, ns
     - 0
     - 0.155
     - flow
   * - violations after detailed routing
     - 0
     - 0
     - flow

The logic testbench checks CALM at every strobe (high through the search, low after DONE, one fall per enable) and every CALERR cause alone, with the product's back-off and two variants that reach the causes the product's range hides. Its noisy decision model draws each window from a crossing curve whose start amplitude rises 0.25, 0.6 or 1.1 nepers a code, about the slopes of ss_hot, tt and ff_cold, at seven crossing codes (400 seeded searches a case). The search lands 0.63 to 0.82 code under the code where half the windows cross, with a spread (standard deviation) of 0.22 to 0.32 code at 1.1 nepers a code, 0.55 to 0.67 at 0.6 and 1.13 to 1.32 at 0.25, and DONE follows EN by 7.561 us at the most. The table's figures are from the clean-clone CI run named in the README. A ``make flow`` run on the new search with the former back-off gave 6.40 ns of setup and 0.093 ns of hold slack (``signoff sim signoff/pufra.toml flow``), so the slack moves by about a nanosecond between placements.

``make landing`` runs the decision deck (``benches/decision.sp``, extracted core, the source's seeded noise) at every code where the calibration lands at each corner, the backed-off codes that the model bench's landing distribution reaches with a share of 0.1 % or more, and counts the -70 dBm windows decided 0 against the landing rows of ``benches/records.toml``. Each run has four -70 dBm windows and four quiet ones, and margins are read as STROBE rises. No -70 dBm window was decided 0:

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes
     - -70 dBm windows decided 0
     - Lowest -70 dBm margin, mV
     - Comparator's switching point, mV (model bench)
   * - tt
     - 22 to 25
     - 0 of 16
     - +8.6 at code 22
     - -0.08
   * - ss_cold
     - 30 to 35
     - 0 of 24
     - +9.0 at code 30
     - -0.27
   * - ss_hot
     - 40 to 47
     - 0 of 32
     - +6.6 at code 40
     - -0.07
   * - ff_cold
     - 18 and 19
     - 0 of 8
     - +19.8 at code 18
     - +2.20

At the top code of tt, ss_cold and ss_hot one quiet window of four was decided 1, where the model bench puts the false windows at those codes at 3.1, 0.055 and 0.11 %. The 20 runs took 30.8 CPU minutes (56,000 to 58,000 time points each). With the deck's probe at 8 GHz, which halves the fine step, the lowest -70 dBm margins at ff_cold's code 18, tt's code 22 and ss_hot's code 40 moved by 1.0, 2.0 and 0.6 mV, the quiet ones by up to 4.8 mV, and no decision changed (``signoff sim benches/records.toml decision --corner C --samples 0 --at code=N --at probe_freq=8e9``, 103,307 to 104,922 time points and 172 to 185 s each). The target's receiver run at ff_cold, with the noise file read from 1.1 us on, calibrated to 18 and received the 8 bits without error, with no quiet window decided 1 and no carrier window decided 0 (257,116 time points, 652 s).

Model
-----

``model/pufra_model.py`` predicts each window from the start amplitude that the carrier, the noise and the turn-on kick leave in the tank, the growth rate at the code, the trigger time at which the integrator's level detector fires, and the accumulator's margin per ns of trigger time. From these it gives the accumulated-output step, the false and missed windows, the bit error rate of the four-window vote, the search's landing with the back-off, and the calibration yield over comparator offset and DAC unit mismatch. ``model/README.md`` gives the equations and where each term comes from.

The model bench (``model/bench.py``, the ``model`` bench of ``signoff/pufra.toml``) makes every term from block runs at the corner, with the drawn leaves extracted, and then runs the core and baseband at the model's calibrated code with one quiet and two -70 dBm windows. The step is the mean margin in -70 dBm windows less that in windows without the carrier, with the source noise off. The figures below are from the model bench of the clean-clone CI run named in the README, which also made the plots. The sensitivity and yield are model estimates, the sensitivity from ``.noise``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - model's calibrated code
     -
     - 23
     - 32
     - 43
     - 19
   * - receiver bench's calibrated code
     -
     - 23
     - 31
     - 44
     - 19
   * - step, transistors (extracted core), mV
     -
     - 355.0
     - 152.5
     - 226.5
     - 220.0
   * - step, model, mV
     -
     - 351.5
     - 152.1
     - 223.9
     - 221.4
   * - step error, %
     - 20
     - 1.00
     - 0.25
     - 1.16
     - 0.65
   * - growth rate at the code, 1/s
     -
     - 2.9e8
     - 5.8e8
     - 5.7e8
     - 3.7e8
   * - accumulator gain, mV/ns
     - 7.5 to 12.5 (own row)
     - 10.04
     - 8.51
     - 8.80
     - 11.54
   * - trigger time at the comparator's zero, ns after Q
     -
     - 55.7
     - 53.2
     - 55.3
     - 47.0
   * - comparator switching point as STROBE rises, mean and sigma, mV
     -
     - -0.08, 2.76
     - -0.27, 2.38
     - -0.07, 2.48
     - +2.20, 2.41
   * - CALM's shift, mean and sigma, mV
     -
     - 24.8, 1.1
     - 21.4, 1.1
     - 21.9, 0.8
     - 28.6, 1.7
   * - CALM's shift in trigger time, ns
     -
     - 2.47
     - 2.52
     - 2.49
     - 2.48
   * - DAC unit sigma, %
     -
     - 3.2
     - 3.4
     - 2.8
     - 3.7
   * - search result, mean and spread, code
     -
     - 24.2, 0.57
     - 33.2, 0.87
     - 44.6, 1.11
     - 19.0, 0.39
   * - landing share whose code meets both window rows, no mismatch, %
     -
     - 99.02
     - 99.98
     - 99.96
     - 99.99
   * - false windows at the calibrated code, source noise, %
     - 0.3 (own row)
     - 2e-14
     - 3e-19
     - 2e-21
     - 4e-4
   * - missed windows at -70 dBm at the calibrated code, %
     - 1 (own row)
     - 0
     - 0
     - 0
     - 0
   * - total noise over the source's share at the calibrated code, dB
     -
     - 14.6
     - 14.4
     - 15.8
     - 14.4
   * - sensitivity at a bit error rate of 1e-3, total noise, dBm (estimate)
     - -85 (stretch)
     - -67.3
     - -66.9
     - -65.2
     - -65.8
   * - calibration yield, source noise, % (10,000 draws)
     - 99.9 at ss (stretch)
     - 99.21
     - 99.95
     - 99.96
     - 99.95
   * - calibration yield, total noise, %
     -
     - 1.66
     - 1.23
     - 0.00
     - 1.49

The model puts its threshold at the comparator's switching point, measured on 16 comparators each driven by its own integrator, and during the search at that point less CALM's shift, measured on the same 16 comparators with CALM high. Every margin, in the model's decks as in the decision deck, is read as STROBE rises, when the integrator's hold freezes it, so the switching points form one group at every corner. The model calibrates to the receiver bench's code at tt and ff_cold, one code above it at ss_cold and one below it at ss_hot, each inside its landing distribution. The yield is lost where a draw's landing misses the band of codes that meets both window rows. At tt the top of the landing, code 25, has 3.1 % false windows, and at the slow corners, where one code is worth about 0.25 neper and the search's results spread over about one code, 99.95 % of the draws land in the band.

At ff_cold the receiver bench's searches, calibration alone with the noise file read from 1.1, 2.3, 3.7 and 5.3 us on, ended at 18, 18, 20 and 18, where the model puts 84 % of the results on 19. With CALM high, 6 of the receiver's 11 search windows at code 19 were decided 1, where the model gives 11 %, while at codes 18 and 20 the two agree (0 of 10 against 0 %, 11 of 17 against 72 %). The decision deck at code 19 with CALM high, and a copy of it that switched from code 20 to 19 after four windows, put their quiet windows where the model does. Results 18 to 20 all back off onto codes 18 and 19, which receive, so the back-off holds either way. The difference stands on ``signoff/pending``.

With the total noise the yield is 0 to 1.7 %, so the narrowband mode is still needed to receive with the device noise. ``make sar-sizing`` compares other search tables and back-offs in the model, among them (R - 2), (R - 3) and (R - 5) >> 4 beside the product's (R - 4) >> 4 (``model/README.md``).

.. figure:: model_step.png

   The model's step against the transistors' at the model's calibrated code, model bench of the clean-clone CI run.

Layout
------

The injector (pufra_inj), the oscillator (pufra_sro), its tank trim (pufra_trim) and its tail DAC (pufra_dac) are drawn by one Magic Tcl script, ``layout/pufra_core.tcl``, which ``make layout`` runs into ``build/layout/``. The devices are the kit's own generators (nfet_01v8 and pfet_01v8 with their guard rings, cap_mim_m3_1, res_high_po), and every wire is drawn by the script.

The benches of ``signoff/pufra.toml`` and ``benches/records.toml`` simulate the four leaves from our own extraction, which ``make extraction`` writes into ``build/extraction/`` with ``layout/extract.tcl``. Magic extracts each leaf flat, with capacitance only, and ``ext2spice merge conservative`` folds the parallel fingers of a device into one line with its W and L and an m, so the injector, the oscillator and the DAC hold 77 devices where signoff's own extraction has 561. Magic does not merge MIMs, so each of the trim's 364 units stays a device of its own with its own mismatch draw, beside its 35 transistors. Every wiring capacitor is kept (``cthresh 0``), and the port order is taken from the xschem netlist.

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
     - 50.6 x 37.3
     - 0 errors
     - match, 10 devices and 4 ports
   * - pufra_trim
     - 171.7 x 126.2
     - 0 errors
     - match, 289 devices and 11 ports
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

Most of RFIN's total is from the bottom plates to the top plates' wiring (139 fF to G and 262 fF to SC), in parallel with CB and CBG. The s11 bench feeds the core's two bias currents from the bench, so ``signoff run signoff/core.toml`` holds its s11_core row on the four extracted leaves alone. The Performance table gives its figures (the same deck in ``signoff/pufra.toml``).

In pufra_sro the eight pair devices (20 fingers of 5 um each) sit in two rows, A B B A over B A A B, where A has its drain on OUTP and its gate on OUTN and B the reverse. Each row ends in a two-finger dummy whose gate, drain and source are shorted to VSS. Every column carries OUTP, OUTN and TAIL on metal3 lines, which meet two side-by-side metal2 bars for OUTP and OUTN above the pair and a TAIL bar below it. The tank MIMs sit above as mirrored halves of 18.71 x 16.96 um with their bottom-plate contacts on the outer sides. The extracted wiring puts 27.3 fF (OUTP) and 25.7 fF (OUTN) to VSS, 95 fF from each to TAIL and 99 fF between them (``make extraction``).

The tank MIMs are sized on the extracted layout together with the trim, because the leaves' own wiring adds about 0.2 pF of differential tank capacitance that the schematic does not have, and the bank's wiring adds its own. The trim table under Blocks gives the reach at every corner. The wire loads in ``spice/pufra_core.sp`` stand only for the runs between the leaves (10 fF on OUTP and on OUTN, 15 fF on TAIL), estimated from the leaves' sizes because the core is not drawn as one cell, so every bench takes the four leaves from ``make extraction``.

In pufra_dac the units and the reference form a 20 by 6 array whose outer ring is dummies. Each of the 72 inner places is paired with its point reflection, and a pair always carries one bit, so every bit has its centroid at the array's centre. MU0 and MR share the centre pair, and the two outermost pairs are dummies. The map below gives the bit of each place (B for the base, R for the reference, d for a dummy):

.. code-block:: text

   d d 4 3 4 5 5 5 5 5 4 1 4 4 B 5 5 5 d d
   d 2 5 5 5 B 4 3 4 0 5 5 5 5 2 4 3 3 5 d
   d 5 3 3 4 2 5 5 5 5 R 4 3 4 B 5 5 5 2 d
   d d 5 5 5 B 4 4 1 4 5 5 5 5 5 4 3 4 d d

The rows above and below the map are dummies too. Every unit has its own instance. Its drain and source drop on metal1 into the channel below its row, where metal2 tracks for Y and the eight source nets run out to metal3 trunks on the right, and its gate rises to the IDAC track in the channel above. The bit switches are stacked to the right of the trunks and reach them over metal4, because the channel tracks fill metal2 up to the trunks. MQ lies under the array, the turn-on resistors and their MIMs under MQ, and the reference MIM to the left.

In pufra_trim each half's MIM units form a 14 by 13 array whose outer ring is dummies, OUTP's half on the left and OUTN's on the right as its mirror image, with the switches in a column between them. As in pufra_dac, each of the 132 inner places is paired with its point reflection and a pair carries one bit, so bits 1 to 6 have their centroid at the array's centre. Bit 0 shares the centre pair with a dummy, and the two outermost pairs are dummies. A dummy has both plates on its half's tank node. Each unit has its bit's size from the schematic (2.10 to 2.38 um), and the column pitch of 4.03 um follows the largest, bit 0's and the dummies' 2.38 um, so that bottom plates keep the kit's 1.2 um apart.

Rows come in pairs about a channel of metal2 tracks, and every unit reaches its bit's track with a metal3 tail from its bottom plate beside its column. Both halves have their tank node on the top plates, which a metal4 sheet over each row joins to the tank node's trunk, so OUTP and OUTN see the same wiring (130.4 fF each to VSS). A track runs from a metal3 trunk between the array and the middle column only as far as its bit's last unit in that channel, so a small bit carries little wiring. A track of the half's own tank node lies between every two bit tracks, 0.3 um from each, and a VSS trunk lies between every two bit trunks. Coupling between two bits' switch nodes counts only while one of the two is on, so it bends the steps with the other bits' states, while coupling to the tank node counts with the bit's own units at every code and is taken into the unit sizes. The shields cut the largest coupling between two bits from 36 fF (bits 5 and 6, unshielded tracks) to 9.4 fF.

Each bit's switch sits in the middle column on a channel where the bit's own track runs straight from the trunks into it, with the even strips on P and the odd ones on N. The small bits' switches lie in the middle rows next to their units, so their trunks stay short. The P side's pull-down and pull-up lie left of the switch on the P line and the N side's lie right of it on the N line. Their sources are tied to their guard rings, the rings go up to VSS and VDD lines of metal4, and their gates share a metal3 rail with the switch's gate bars. The T lines run on metal4 over the switches to the pins on the bottom edge, and each switch's ring goes to VSS over metal1 straps beside it. The extraction gives this wiring capacitance on the switch nodes, each node's total to every other net (``make extraction``):

.. list-table::
   :header-rows: 1

   * - Bit
     - Units a side
     - P total, fF
     - P to VSS, fF
     - N total, fF
     - N to VSS, fF
     - P to other bits, fF
   * - 0
     - 1
     - 13.3
     - 5.7
     - 13.2
     - 5.7
     - 1.8
   * - 1
     - 2
     - 29.3
     - 12.3
     - 29.3
     - 12.3
     - 3.9
   * - 2
     - 4
     - 55.0
     - 20.8
     - 53.8
     - 19.8
     - 8.2
   * - 3
     - 8
     - 67.0
     - 21.6
     - 66.0
     - 20.6
     - 10.3
   * - 4
     - 16
     - 120.7
     - 33.0
     - 119.7
     - 32.0
     - 16.8
   * - 5
     - 32
     - 159.1
     - 38.6
     - 158.3
     - 37.6
     - 20.4
   * - 6
     - 64
     - 224.6
     - 42.1
     - 224.0
     - 41.0
     - 22.4

Most of the rest is to the node's own tank side, in parallel with its units (124 fF for bit 6, 4.2 fF for bit 0), and across the switch to the other side (29 fF for bit 6). That wiring is 17 % of bit 6's units and 32 to 53 % of those of bits 0 to 4, which is why the small bits' units are not the largest.

.. figure:: layout.png

   pufra_inj, pufra_sro, pufra_trim and pufra_dac as drawn, left to right, from ``make layout-png`` (``doc/layout_plot.py``).

Limits of this release
----------------------

The core's own device noise is 12.8 to 14.0 dB above the 50 ohm source's share at the tank at the four corners (noise bench with the trim at its 915 MHz code, extracted core, before the bank was redrawn on its extraction), and at the model's calibrated code, where the pair runs at its operating tail, 15.8 dB at ss_hot (model bench of the clean-clone CI run). ngspice's transient devices are silent, so the locked receive rows show reception at -70 dBm against the source noise alone. The model puts the calibration yield with the total noise at 0 to 1.7 %, and the level for a bit error rate of 1e-3 with it at -65 to -67 dBm, so receiving with the device noise needs the narrowband mode that the trim now makes possible, against the specification's -85 dBm stretch goal.

Reception at -70 dBm with the total noise fails on this design. At tt, with the source noise raised by the 15 dB allowance, the search landed at code 21 against 23 with the source noise alone, and every -70 dBm window after DONE was decided 0 (``signoff sim benches/records.toml receiver --corner tt --samples 0 --at excess_db=15`` on commit 8700d52, extracted core; the other corners were not run on this design). The table below is ``make total-noise`` of the previous release (extracted core, one noise realisation a corner), before CALM, the new search and the trim. The stretch row receive_total_noise left CI for that target because of CI's CPU budget.

.. include:: total_noise.rst

``make crossed`` was not run again with the trim and the integrator's hold, so the crossed-corner table below the Performance section is the previous release's.

The detector, integrator, comparator and bias are schematics, and the logic is routed on its own and not placed beside the core. The duty-cycled quench that the specification lists as later work is not built, nor is the narrowband mode. Each open item stands on ``signoff/pending`` with its reason.
