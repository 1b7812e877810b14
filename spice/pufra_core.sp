* Pufra RF core: injector, oscillator and tail DAC
.subckt pufra_core RFIN OUTP OUTN VBI IDAC D0 D1 D2 D3 D4 D5 Q VDD VSS
xinj RFIN OUTP OUTN VBI VDD VSS pufra_inj
xsro OUTP OUTN TAIL VSS pufra_sro
xdac TAIL IDAC D0 D1 D2 D3 D4 D5 Q VDD VSS pufra_dac

* wire loads, estimates until the core is extracted
* tank nodes: pair, MIM halves, cascodes and the run to the detector, about 60 um each
cwoutp OUTP VSS 15f
cwoutn OUTN VSS 15f
* tail: DAC array to the pair's common source, about 150 um
cwtail TAIL VSS 30f
.ends pufra_core
