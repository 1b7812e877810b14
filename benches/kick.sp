* Pufra kick: RFIN silent, the DAC turned on by Q through a kit buffer, start amplitude left by the turn-on
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/pufra_coil.sp
.include spice/pufra_core.sp
.param code=25
* time step, at most 0.05 ns while the tank starts
.param step=20p
.csparam stepc={step}
.csparam tailc={code}
.csparam vddc={vdd}

vsupply vdd 0 {vdd}
xcore rfin outp outn vbi idac d0 d1 d2 d3 d4 d5 q t0 t1 t2 t3 t4 t5 t6 vdd 0 pufra_core
xcoil outp outn vdd pufra_coil
xbias iref idac vbi idet ith iint vdd 0 pufra_bias
iref vdd iref 10u
vdet idet 0 0.9
vth ith 0 0.9
vint iint 0 0.9

* detector input, 67 fF a side at 915 MHz (baseband bench)
cdetp outp 0 67f
cdetn outn 0 67f

rsource rfin 0 50

vquench quench 0 pulse(0 {vdd} 20n 150p 150p 125n 500n)
xbq quench 0 0 vdd vdd q sky130_fd_sc_hd__buf_2
vd0 d0 0 {vdd * (code - 2 * floor(code / 2))}
vd1 d1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vd2 d2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vd3 d3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vd4 d4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vd5 d5 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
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
alter vquench dc = $&vddc
alter itest acmag = 1
alter vd0 dc = 0
alter vd1 dc = 0
alter vd2 dc = 0
alter vd3 dc = 0
alter vd4 dc = 0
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
alter vquench dc = 0
alter itest acmag = 0
let rest = tailc
let bit = 0
while bit < 6
  let level = (rest - 2 * floor(rest / 2)) * vddc
  alter vd$&bit dc = $&level
  let rest = floor(rest / 2)
  let bit = bit + 1
end

save outp outn xcore.xdac.qs
tran $&stepc 400n
let vdiff = v(outp) - v(outn)
* QS at 0.65 V is the middle of the units' turn-on at tt, the reference for the start amplitude
meas tran tref when v(xcore.xdac.qs)=0.65 rise=1
meas tran tlow when vdiff=1m rise=1
meas tran thigh when vdiff=30m rise=1
let growth_rate = ln(30) / (thigh - tlow)
let start_uv = 1e3 * exp(-growth_rate * (tlow - tref))
echo "kick_uv = $&start_uv"
.endc
.end
