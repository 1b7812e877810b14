* Pufra model: the tank's admittance at resonance, Q off and at every tail code
.include @HEADER@
.include @NETLIST@
.include @PARAMS@
.include @ROOT@/spice/pufra_coil.sp
.include @ROOT@/spice/pufra_core.sp
.csparam vddc={vdd}

vsupply vdd 0 {vdd}
iref vdd iref 10u
xbias iref idac vbi idet ith iint vdd 0 pufra_bias
xcore rfin outp outn vbi idac d0 d1 d2 d3 d4 d5 q vdd 0 pufra_core
xcoil outp outn vdd pufra_coil
xdet outp outn env envref idet 0 vdd 0 pufra_det
vth ith 0 0.9
vint iint 0 0.9
rsource rfin 0 50

vq q 0 0
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0

* differential test current into the tank
itest outn outp dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
set appendwrite

* Q off, then Q on at every code; code -1 marks Q off
let code = -1
while code < 64
  if code >= 0
    alter vq dc = $&vddc
    let rest = code
    let bit = 0
    while bit < 6
      let level = (rest - 2 * floor(rest / 2)) * vddc
      alter vd$&bit dc = $&level
      let rest = floor(rest / 2)
      let bit = bit + 1
    end
  end
  ac lin 71 750e6 1100e6
  let admittance = 1 / (v(outp) - v(outn))
  let g = real(admittance)
  let b = imag(admittance)
  let codes = 0 * g + code
  wrdata admittance.txt codes g b
  destroy all
  let code = code + 1
end
rusage time
.endc
.end
