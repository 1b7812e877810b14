* Pufra receiver: calibration on source noise, then a 9-bit OOK pattern at -70 dBm
.include spice/pufra_coil.sp
.include spice/pufra_core.sp
.include spice/pufra_rx.sp

.param stop_us=27.5
* the noise file is read from noise_delay on, for other realisations of the same source
.param noise_delay=0
* -70 dBm available from 50 ohm is 200 uV peak open-circuit
.param carrier_peak=200u
.param edge=2n
* total input-referred noise over the source's share, 0 for the source alone
.param excess_db=0
* step probe frequency: 3 GHz holds the step under 0.05 ns while a window starts
.param probe_freq=3e9
.param coarse_step=1n
* pattern start, off the 500 ns window grid
.param t0=8.93u
* carrier phase in degrees, for the recorded runs
.param carrier_phase=0
* pair offset for the recorded runs: half on each side of the extracted pair, X0 (gate on OUTN)
* up and X1 (gate on OUTP) down; the schematic's pair has other names, so it fails there
.param pair_offset=0
* EN and the first Q rise; EN inside the VDD ramp moves the whole quench schedule
.param en_at=1u
.param first_q=1.5375u
.param bit=2u
.csparam t0c={t0}
.csparam bitc={bit}
.csparam stopc={stop_us*1e-6}
.csparam offsetc={pair_offset / 2}
.csparam coarsec={coarse_step}
.csparam vddc={vdd}

xrx vdd 0 rfin iref clk en data dvalid done code5 code4 code3 code2 code1 code0 calerr t6 t5 t4 t3 t2 t1 t0 pufra_rx

* TRIM, set before the run from the trim search on a replica
vtrim0 t0 0 0
vtrim1 t1 0 0
vtrim2 t2 0 0
vtrim3 t3 0 0
vtrim4 t4 0 0
vtrim5 t5 0 0
vtrim6 t6 0 0

* supply and reference, EN only after both are up
vsupply vdd 0 pwl(0 0 0.5u {vdd})
iref vdd iref pwl(0 0 0.5u 10u)
vclock clock 0 pulse(0 {vdd} 0.6u 0.2n 0.2n 15.425n 31.25n)
rclock clock clk 50
venable enable 0 pwl(0 0 {en_at} 0 {en_at + 0.2n} {vdd})
renable enable en 1k

* start bit, then data 01011101 (isolated ones and zeros, a run of three)
vtx tx_env 0 pwl(0 0 {t0} 0 {t0+edge} 1
+ {t0+bit} 1 {t0+bit+edge} 0
+ {t0+2*bit} 0 {t0+2*bit+edge} 1
+ {t0+3*bit} 1 {t0+3*bit+edge} 0
+ {t0+4*bit} 0 {t0+4*bit+edge} 1
+ {t0+7*bit} 1 {t0+7*bit+edge} 0
+ {t0+8*bit} 0 {t0+8*bit+edge} 1
+ {t0+9*bit} 1 {t0+9*bit+edge} 0)
rtx tx_env 0 1meg
btx carrier 0 v = {carrier_peak} * v(tx_env) * sin(6.283185307 * 915e6 * time + {carrier_phase} * 0.017453293)

* thermal noise of the 50 ohm source: seeded samples every 0.2 ns, linearly interpolated,
* 2kTR/ts per sample at 300.15 K divided by the interpolation's sinc^2 at 915 MHz
* (checked against .noise by benches/noise_check.py)
aunit %v([unit]) source_samples
.model source_samples filesource(file="$ROOT/build/noise/source_noise.txt" amploffset=[0] amplscale=[1]
+ timeoffset={-noise_delay} timescale=1 timerelative=false amplstep=false)
runit unit 0 1meg
* The noise is applied from 21 ns before each Q rise to 79 ns after it. Outside those intervals the
* tank is either saturated past the trigger time or quenched, and what the noise leaves in a quenched
* tank has decayed by 7 nepers at the next opening, so the gate changes no decision, while the
* interpolated samples would otherwise hold the step near 0.14 ns everywhere.
bnoise noisy carrier v = 5.0884e-05 * pow(10, {excess_db} / 20) * v(unit) * v(window) * sqrt((temper + 273.15) / 300.15)
rsource noisy rfin 50

* Step probe. A sine and a cosine, each into its own capacitor and gated like the noise, make the
* truncation-error control hold the step near 0.04 ns there and nowhere else, and keep second-order
* integration. Between them one always curves hard, so the step stays even over the period. They
* draw nothing from the receiver. The first Q rises 16 clock periods after the enable synchroniser
* releases (first_q, 1.5375 us with EN at 1 us), plus the buffers' delay, and the trigger time is
* about 50 ns after it.
vwindow window 0 pulse(0 1 {first_q - 21n} 0.1n 0.1n 100n 500n)
bprobesine probesine 0 v = v(window) * sin(6.283185307 * {probe_freq} * time)
cprobesine probesine 0 1p
bprobecosine probecosine 0 v = v(window) * cos(6.283185307 * {probe_freq} * time)
cprobecosine probecosine 0 1p

.save v(en) v(done) v(calerr) v(data) v(dvalid) v(xrx.strobe) v(xrx.intp) v(xrx.intn) v(tx_env) v(vdd) v(xrx.dec)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) i(vsupply) v(xrx.q)

.control
* The trim search runs on a replica core and coil in a circuit of its own, held at Q on and tail
* code 32 from its own supply with the bias currents that pufra_bias delivers. An AC sweep of the
* receiver itself would start the logic's co-simulation before the transient, and such a run
* hung in it. The replica takes the run's models and cells from the head of the deck signoff wrote.
shell sed -n -e wtrim_header.sp -e /include.cells.spice/q run.sp
circbyline * trim search replica
circbyline .include trim_header.sp
circbyline .include $ROOT/spice/pufra_coil.sp
circbyline .include $ROOT/spice/pufra_core.sp
circbyline vreplica rvdd 0 {vdd}
circbyline xrcore rrfin routp routn rvbi ridac 0 0 0 0 0 rvdd rvdd t0 t1 t2 t3 t4 t5 t6 rvdd 0 pufra_core
circbyline xrcoil routp routn rvdd pufra_coil
circbyline rrsource rrfin 0 50
circbyline irdac rvdd ridac 20u
circbyline irinj rvdd rvbi 10u
circbyline crdetp routp 0 67f
circbyline crdetn routn 0 67f
circbyline vtrim0 t0 0 0
circbyline vtrim1 t1 0 0
circbyline vtrim2 t2 0 0
circbyline vtrim3 t3 0 0
circbyline vtrim4 t4 0 0
circbyline vtrim5 t5 0 0
circbyline vtrim6 t6 0 0
circbyline itest routn routp dc 0 ac 1
circbyline .end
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
  let susceptance = imag(1 / (v(routp) - v(routn)))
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
    let susceptance = imag(1 / (v(routp) - v(routn)))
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
* quit hangs once the co-simulation is loaded, so a failed search voids the run with an error and a short transient
if $offset > 5e6
  echo "Error: trim search found no code within 5 MHz of 915 MHz"
  let stopc = 10n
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

* back to the receiver, at the chosen code
setcirc 2
let rest = $trim
let bit = 0
while bit < 7
  let level = (rest - 2 * floor(rest / 2)) * vddc
  alter vtrim$&bit dc = $&level
  let rest = floor(rest / 2)
  let bit = bit + 1
end

* XSPICE lowers trtol to 1 for the whole circuit, which tripled the steps; keep the analog default
set xtrtol=7
if offsetc <> 0
  let lower = -offsetc
  alter @m.xrx.xcore.xsro.x0.msky130_fd_pr__nfet_01v8[delvto] = $&offsetc
  alter @m.xrx.xcore.xsro.x1.msky130_fd_pr__nfet_01v8[delvto] = $&lower
end
tran 1n $&stopc 0 $&coarsec
* every time point, for the post's check of the step while each window starts
set wr_vecnames
set wr_singlescale
wrdata steps.dat v(xrx.q)
let t1c = t0c + 9 * bitc
* a short run (the calibration alone) gives no supply figure
if t1c < stopc
  let supply = -i(vsupply)
  meas tran supply_avg avg supply from=$&t0c to=$&t1c
  let supply_ma = supply_avg * 1000
  echo "supply_ma = $&supply_ma"
end
linearize v(en) v(done) v(calerr) v(data) v(dvalid) v(xrx.strobe) v(xrx.intp) v(xrx.intn) v(tx_env) v(vdd) v(xrx.dec) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
wrdata receiver.dat v(en) v(done) v(calerr) v(data) v(dvalid) v(xrx.strobe) v(xrx.intp) v(xrx.intn) v(tx_env) v(vdd) v(xrx.dec) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
rusage totiter traniter tranpoints time
.endc
.end
