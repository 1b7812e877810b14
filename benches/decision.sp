* Pufra decision: baseband chain at a fixed code, quiet and -70 dBm windows, tank resolved
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/pufra_coil.sp
.include spice/pufra_core.sp
.param code=25
.param carrier_peak=200u
.param excess_db=0
.param probe_freq=4e9
.param calm=0
.csparam stopc={8 * 500n + 20n}
.csparam tailc={code}
.csparam vddc={vdd}
.csparam halfc={vdd / 2}

vsupply vdd 0 {vdd}
iref vdd iref 10u
xbias iref idac vbi idet ith iint vdd 0 pufra_bias
xcore rfin outp outn vbi idac d0 d1 d2 d3 d4 d5 q t0 t1 t2 t3 t4 t5 t6 vdd 0 pufra_core
xcoil outp outn vdd pufra_coil
xdet outp outn env envref idet rst vdd 0 pufra_det
xint env envref intp intn rst strobe calm ith iint vdd 0 pufra_int
xcmp intp intn strobe dec vdd 0 pufra_cmp

* quench, reset and strobe as the logic times them, through kit buffers
vquench quench 0 pulse(0 {vdd} 20n 200p 200p 125n 500n)
vreset reset 0 pulse({vdd} 0 20n 200p 200p 375n 500n)
vstrobe strobe_in 0 pulse(0 {vdd} 207.5n 200p 200p 62.5n 500n)
xbq quench 0 0 vdd vdd q sky130_fd_sc_hd__buf_2
xbr reset 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
xbs strobe_in 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2

* CALM high shifts the comparator's zero later, as during the search
vcalm calm 0 {vdd * calm}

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

* Carrier in windows 1, 2, 4 and 5. 500 ns is 457.5 carrier periods, so neighbouring windows
* see opposite carrier phases against the turn-on kick.
vtx tx 0 pwl(0 0 500n 0 502n 1 1500n 1 1502n 0 2000n 0 2002n 1 3000n 1 3002n 0)
btx carrier 0 v = {carrier_peak} * v(tx) * sin(6.283185307 * 915e6 * time)

* the receiver bench's seeded 50 ohm source noise
aunit %v([unit]) source_samples
.model source_samples filesource(file="$ROOT/build/noise/source_noise.txt" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
runit unit 0 1meg
bnoise noisy carrier v = 5.0884e-05 * pow(10, {excess_db} / 20) * v(unit) * sqrt((temper + 273.15) / 300.15)
rsource noisy rfin 50

* step probe from 20 ns before each Q rise to 115 ns after it: one 4 GHz sine, steps near 0.033 ns
vwindow window 0 pulse(0 1 0 0.1n 0.1n 135n 500n)
bprobe probe 0 v = v(window) * sin(6.283185307 * {probe_freq} * time)
cprobe probe 0 1p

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

set xtrtol=7
save intp intn xint.trig tx env envref dec strobe
tran 1n $&stopc 0 0.5n
let difference = v(env) - v(envref)
* Every window's margin as STROBE rises, when the integrator's hold freezes it, the decision that
* the logic samples one clock later, when the level detector fired (negative where it never did), the
* envelope it saw, and ENV - ENVREF as the window's Q rose. benches/decision_post.py counts them.
echo "window carrier margin_mv decided fired_ns envelope_mv cleared_mv" > decision.txt
let window = 0
while window < 8
  let opened = 20e-9 + window * 500e-9
  let before = opened + 180e-9
  let decided_at = opened + 187.5e-9 + 31.25e-9
  let closed = opened + 300e-9
  let saturated = opened + 110e-9
  let quenched = opened + 124e-9
  let middle = opened + 60e-9
  meas tran strobe_rise when v(strobe)=$&halfc rise=1 from=$&before
  meas tran intp_at find v(intp) at=$&strobe_rise
  meas tran intn_at find v(intn) at=$&strobe_rise
  let margin_mv = 1000 * (intp_at - intn_at)
  meas tran decision find v(dec) at=$&decided_at
  let decided = decision gt halfc
  meas tran carrier find v(tx) at=$&middle
  let carrier = carrier gt 0.5
  meas tran envelope avg difference from=$&saturated to=$&quenched
  let envelope_mv = 1000 * envelope
  meas tran cleared find difference at=$&opened
  let cleared_mv = 1000 * cleared
  let fired = 0
  meas tran fired when v(xint.trig)=$&halfc rise=1 from=$&opened to=$&closed
  let fired_ns = (fired - opened) * 1e9
  echo "$&window $&carrier $&margin_mv $&decided $&fired_ns $&envelope_mv $&cleared_mv" >> decision.txt
  let window = window + 1
end
rusage tranpoints time
.endc
.end
