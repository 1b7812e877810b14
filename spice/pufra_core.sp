* Pufra RF core: injector, oscillator, tank trim and tail DAC
.subckt pufra_core RFIN OUTP OUTN VBI IDAC D0 D1 D2 D3 D4 D5 Q T0 T1 T2 T3 T4 T5 T6 VDD VSS
xinj RFIN OUTP OUTN VBI VDD VSS pufra_inj
xsro OUTP OUTN TAIL VSS pufra_sro
xtrim OUTP OUTN T0 T1 T2 T3 T4 T5 T6 VDD VSS pufra_trim
xdac TAIL IDAC D0 D1 D2 D3 D4 D5 Q VDD VSS pufra_dac

* wire loads between the leaves, which carry their own extracted wiring
* INJ and INJD into the oscillator's pins and on to the detector, about 110 um of metal3 a side
cwoutp OUTP VSS 10f
cwoutn OUTN VSS 10f
* quench drain under the DAC array to the pair's TAIL bar, about 180 um of metal2
cwtail TAIL VSS 15f
.ends pufra_core
