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

xrx vdd 0 rfin iref clk en data dvalid done code5 code4 code3 code2 code1 code0 calerr pufra_rx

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
