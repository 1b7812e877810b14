* Pufra model: the trim code nearest 915 MHz, then the tank's admittance at resonance, Q off and at every tail code
.include @HEADER@
.include @NETLIST@
.include @PARAMS@
.include @ROOT@/spice/pufra_coil.sp
.include @ROOT@/spice/pufra_core.sp
.csparam vddc={vdd}

vsupply vdd 0 {vdd}
iref vdd iref 10u
xbias iref idac vbi idet ith iint vdd 0 pufra_bias
xcore rfin outp outn vbi idac d0 d1 d2 d3 d4 d5 q t0 t1 t2 t3 t4 t5 t6 vdd 0 pufra_core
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
vtrim0 t0 0 0
vtrim1 t1 0 0
vtrim2 t2 0 0
vtrim3 t3 0 0
vtrim4 t4 0 0
vtrim5 t5 0 0
vtrim6 t6 0 0

* differential test current into the tank
itest outn outp dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
set appendwrite

* Q on at tail code 32 for the trim search
alter vq dc = $&vddc
alter vd5 dc = $&vddc
* trim search: bisection for the highest code whose resonance lies at or above 915 MHz,
* then the nearer of that code and the next
set trim = 0
set step = 64
while $step > 0
  let trial = $trim + $step
  let rest = trial
  let bit = 0
  while bit < 7
    let level = (rest - 2 * floor(rest / 2)) * vddc
    alter vtrim$&bit dc = $&level
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  ac lin 176 750e6 1100e6
  let susceptance = imag(1 / (v(outp) - v(outn)))
  let fres = 0
  meas ac fres when susceptance=0 rise=1
  set resonance = "$&fres"
  destroy all
  if $resonance >= 915e6
    set trim = "$&trial"
  end
  let half = floor($step / 2)
  set step = "$&half"
end
set offset = 1e12
set trim_hz = 0
let trial = $trim
let last = $trim + 1
while trial <= last
  if trial < 128
    let rest = trial
    let bit = 0
    while bit < 7
      let level = (rest - 2 * floor(rest / 2)) * vddc
      alter vtrim$&bit dc = $&level
      let rest = floor(rest / 2)
      let bit = bit + 1
    end
    ac lin 176 750e6 1100e6
    let susceptance = imag(1 / (v(outp) - v(outn)))
    let fres = 0
    meas ac fres when susceptance=0 rise=1
    let distance = abs(fres - 915e6)
    set distance = "$&distance"
    set resonance = "$&fres"
    destroy all
    if $distance < $offset
      set trim = "$&trial"
      set offset = $distance
      set trim_hz = $resonance
    end
  end
  let trial = trial + 1
end
if $offset > 5e6
  echo "trim: no code resonates within 5 MHz of 915 MHz"
  quit 1
end
let rest = $trim
let bit = 0
while bit < 7
  let level = (rest - 2 * floor(rest / 2)) * vddc
  alter vtrim$&bit dc = $&level
  let rest = floor(rest / 2)
  let bit = bit + 1
end
echo "trim_code = $trim"
let trim_mhz = $trim_hz / 1e6
echo "trim_mhz = $&trim_mhz"
* the deck's own settings again
alter vq dc = 0
alter vd5 dc = 0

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
