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

vsupply vdd 0 {vdd}
iref vdd iref 10u
xbias iref idac vbi idet ith iint vdd 0 pufra_bias
xcore rfin outp outn vbi idac d0 d1 d2 d3 d4 d5 q vdd 0 pufra_core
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
set xtrtol=7
save intp intn xint.trig tx env envref
tran 1n $&stopc 0 0.5n
let difference = v(env) - v(envref)

* margin before each strobe, when the level detector fired, the envelope it saw,
* and how far ENV stood from ENVREF as the window's Q rose
let carrier_min_mv = 1e3
let quiet_max_mv = -1e3
let envelope_min_mv = 1e3
let cleared_max_mv = 0
let window = 0
while window < 8
  let opened = 20e-9 + window * 500e-9
  let sampled = opened + 186.5e-9
  let closed = opened + 300e-9
  let saturated = opened + 110e-9
  let quenched = opened + 124e-9
  meas tran intp_at find v(intp) at=$&sampled
  meas tran intn_at find v(intn) at=$&sampled
  let margin_mv = 1000 * (intp_at - intn_at)
  let middle = opened + 60e-9
  meas tran carrier find v(tx) at=$&middle
  if carrier > 0.5
    let carrier_min_mv = min(carrier_min_mv, margin_mv)
  else
    let quiet_max_mv = max(quiet_max_mv, margin_mv)
  end
  meas tran envelope avg difference from=$&saturated to=$&quenched
  let envelope_mv = 1000 * envelope
  let envelope_min_mv = min(envelope_min_mv, envelope_mv)
  meas tran cleared find difference at=$&opened
  let cleared_mv = 1000 * cleared
  if window > 0
    let cleared_max_mv = max(cleared_max_mv, abs(cleared_mv))
  end
  * a window whose detector never fires keeps fired at zero
  let fired = 0
  meas tran fired when v(xint.trig)=0.9 rise=1 from=$&opened to=$&closed
  let fired_ns = (fired - opened) * 1e9
  echo "window $&window carrier $&carrier margin_mv $&margin_mv fired_ns $&fired_ns envelope_mv $&envelope_mv cleared_mv $&cleared_mv"
  let window = window + 1
end
echo "carrier_min_mv = $&carrier_min_mv"
echo "quiet_max_mv = $&quiet_max_mv"
echo "envelope_min_mv = $&envelope_min_mv"
echo "cleared_max_mv = $&cleared_max_mv"
rusage tranpoints time
.endc
.end
