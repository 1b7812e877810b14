* Pufra range: the tank's resonance at every trim code, the trim bank's Q, and the differential conductance at
* resonance for every tail code at the trim code nearest 915 MHz, Q held on
.include spice/pufra_coil.sp
.include spice/pufra_core.sp
.csparam vddc={vdd}
.csparam mismatch={MC_MM_SWITCH}

vsupply vdd 0 {vdd}
xcore rfin outp outn vbi idac d0 d1 d2 d3 d4 d5 q t0 t1 t2 t3 t4 t5 t6 vdd 0 pufra_core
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
vtrim0 t0 0 0
vtrim1 t1 0 0
vtrim2 t2 0 0
vtrim3 t3 0 0
vtrim4 t4 0 0
vtrim5 t5 0 0
vtrim6 t6 0 0

* a second trim bank alone at full setting, its plates held at VDD, for its Q
xbank bankp bankn vdd vdd vdd vdd vdd vdd vdd vdd 0 pufra_trim
rbankp bankp vdd 1g
rbankn bankn vdd 1g
ibank bankn bankp dc 0 ac 1

* differential test current into the tank
itest outn outp dc 0 ac 1

.control
save outp outn bankp bankn
set wr_singlescale
set wr_vecnames
set appendwrite

* bank Q at 915 MHz
ac lin 1 915e6 915e6
let bank = 1 / (v(bankp) - v(bankn))
let bank_g = real(bank)
let bank_b = imag(bank)
wrdata range_bank.txt bank_g bank_b
destroy all

* Q on at tail code 32. The nominal run sweeps every trim code and keeps the nearest to 915 MHz;
* a mismatch sample only needs that code for its tail sweep, so it takes the bisection and says so.
alter vd5 dc = $&vddc
if mismatch = 0
  set trim = 0
  set offset = 1e12
  let trial = 0
  while trial < 128
    let rest = trial
    let bit = 0
    while bit < 7
      let level = (rest - 2 * floor(rest / 2)) * vddc
      alter vtrim$&bit dc = $&level
      let rest = floor(rest / 2)
      let bit = bit + 1
    end
    ac lin 176 750e6 1100e6
    let admittance = 1 / (v(outp) - v(outn))
    let g = real(admittance)
    let b = imag(admittance)
    let codes = 0 * g + trial
    wrdata range_trim.txt codes g b
    let fres = 0
    meas ac fres when b=0 rise=1
    let distance = abs(fres - 915e6)
    set distance = "$&distance"
    destroy all
    if $distance < $offset
      set trim = "$&trial"
      set offset = $distance
    end
    let trial = trial + 1
  end
  let rest = $trim
  let bit = 0
  while bit < 7
    let level = (rest - 2 * floor(rest / 2)) * vddc
    alter vtrim$&bit dc = $&level
    let rest = floor(rest / 2)
    let bit = bit + 1
  end

else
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
  echo "bisection" > range_trim_bisection.txt
end
* every tail code at that trim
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
