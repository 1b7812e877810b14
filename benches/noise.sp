* Pufra noise: total tank noise over the 50 ohm source's share, Q on, at the highest tail code that is still lossy
.include spice/pufra_coil.sp
.include spice/pufra_core.sp
.csparam vddc={vdd}

* KLU stops .noise with an error, so keep the sparse solver even where KLU is the default
.options sparse

vsupply vdd 0 {vdd}
xcore rfin outp outn vbi idac d0 d1 d2 d3 d4 d5 q t0 t1 t2 t3 t4 t5 t6 vdd 0 pufra_core
xcoil outp outn vdd pufra_coil

* bias from the reference; the baseband's bias outputs end in 0.9 V
xbias iref idac vbi idet ith iint vdd 0 pufra_bias
iref vdd iref 10u
vdet idet 0 0.9
vth ith 0 0.9
vint iint 0 0.9

* detector input, 67 fF a side at 915 MHz (baseband bench)
cdetp outp 0 67f
cdetn outn 0 67f

vsignal signal 0 dc 0 ac 0
rsource signal rfin 50

vq q 0 {vdd}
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

* differential test current for the conductance search, off during .noise
itest outn outp dc 0 ac 1

.control
* Q on at tail code 32 for the trim search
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
alter vd5 dc = 0

let lossy = -1
let code = 0
let done = 0

* codes upward until the net conductance at resonance is no longer lossy
while done = 0
  let rest = code
  let bit = 0
  while bit < 6
    let level = (rest - 2 * floor(rest / 2)) * vddc
    alter vd$&bit dc = $&level
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  ac lin 71 750e6 1100e6
  let admittance = 1 / (v(outp) - v(outn))
  let g = real(admittance)
  let b = imag(admittance)
  let found = 0
  let point = 0
  while point < length(b) - 1
    if found = 0
      if b[point] < 0
        if b[point + 1] >= 0
          let share = -b[point] / (b[point + 1] - b[point])
          let conductance = g[point] + share * (g[point + 1] - g[point])
          let found = 1
        end
      end
    end
    let point = point + 1
  end
  if found = 0
    echo "noise: no resonance between 750 and 1100 MHz at code $&code"
    quit 1
  end
  if conductance > 0
    let lossy = code
  else
    let done = 1
  end
  destroy all
  let code = code + 1
  if code > 63
    let done = 1
  end
end

if lossy < 0
  echo "noise: the net conductance is not lossy even at code 0"
  quit 1
end
if lossy = 63
  echo "noise: the net conductance stays lossy up to code 63"
  quit 1
end

* noise at the last lossy code
let rest = lossy
let bit = 0
while bit < 6
  let level = (rest - 2 * floor(rest / 2)) * vddc
  alter vd$&bit dc = $&level
  let rest = floor(rest / 2)
  let bit = bit + 1
end
alter itest acmag = 0
alter vsignal acmag = 1
noise v(outp, outn) vsignal lin 261 902e6 928e6 1

* integrate the densities ourselves because the noise2 totals underflow to zero
* near critical, where the density's log-log slope across 0.1 MHz runs into the hundreds
setplot noise1
let total = onoise_spectrum ^ 2
let source = onoise_rsource ^ 2
let last = length(total) - 1
let total_area = mean(total) * length(total) - (total[0] + total[last]) / 2
let source_area = mean(source) * length(source) - (source[0] + source[last]) / 2
let excess = 10 * log10(total_area / source_area)
echo "noise_code = $&lossy"
echo "noise_excess_db = $&excess"
.endc
.end
