* Pufra range: differential conductance at the tank's resonance for every tail code, Q held on
.include spice/pufra_coil.sp
.include spice/pufra_core.sp
.csparam vddc={vdd}

vsupply vdd 0 {vdd}
xcore rfin outp outn vbi idac d0 d1 d2 d3 d4 d5 q vdd 0 pufra_core
xcoil outp outn vdd pufra_coil
rsource rfin 0 50

* bias from the reference; the baseband's bias outputs end in 0.9 V
xbias iref idac vbi idet ith iint vdd 0 pufra_bias
iref vdd iref 10u
vdet idet 0 0.9
vth ith 0 0.9
vint iint 0 0.9

* detector input, 67 fF a side at 915 MHz (baseband bench)
cdetp outp 0 67f
cdetn outn 0 67f

vq q 0 {vdd}
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0

* differential test current into the tank
itest outn outp dc 0 ac 1

.control
save outp outn
set wr_singlescale
set wr_vecnames
set appendwrite
let code = 0
while code < 64
  let rest = code
  let bit = 0
  while bit < 6
    let level = (rest - 2 * floor(rest / 2)) * vddc
    alter vd$&bit dc = $&level
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  ac lin 36 750e6 1100e6
  let admittance = 1 / (v(outp) - v(outn))
  let g = real(admittance)
  let b = imag(admittance)
  let codes = 0 * g + code
  wrdata range_admittance.txt codes g b
  destroy all
  let code = code + 1
end
.endc
.end
