* Pufra s11: input reflection into a 50 ohm port, every tail code, Q on and off, 902 to 928 MHz
.include spice/pufra_coil.sp
.include spice/pufra_core.sp
.csparam vddc={vdd}

vsupply vdd 0 {vdd}
xcore rfin outp outn vbi idac d0 d1 d2 d3 d4 d5 q t0 t1 t2 t3 t4 t5 t6 vdd 0 pufra_core
xcoil outp outn vdd pufra_coil

* the core's two bias currents as pufra_bias delivers them from 10 uA, so the row holds on the core alone
ibdac vdd idac 20u
ibinj vdd vbi 10u

* detector input, 67 fF a side at 915 MHz (baseband bench)
cdetp outp 0 67f
cdetn outn 0 67f

* port: 1 V open-circuit behind 50 ohm, so S11 = 2 v(rfin) - 1
vport port 0 dc 0 ac 1
rport port rfin 50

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

* differential test current for the trim search, off otherwise
itest outn outp dc 0 ac 0

.control
* Q on at tail code 32 for the trim search
alter vport acmag = 0
alter itest acmag = 1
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
alter vport acmag = 1
alter itest acmag = 0
alter vq dc = 0
alter vd5 dc = 0

save rfin
set wr_singlescale
set wr_vecnames
set appendwrite
let state = 0
while state < 2
  let qlevel = state * vddc
  alter vq dc = $&qlevel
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
    ac lin 5 902e6 928e6
    let vre = real(v(rfin))
    let vim = imag(v(rfin))
    let qstate = 0 * vre + state
    let codes = 0 * vre + code
    wrdata s11_port.txt qstate codes vre vim
    destroy all
    let code = code + 1
  end
  let state = state + 1
end
.endc
.end
