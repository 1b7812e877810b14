* Pufra receiver: calibration on source noise, then a 9-bit OOK pattern at -70 dBm
.include spice/pufra_coil.sp
.include spice/pufra_core.sp
.include spice/pufra_rx.sp

.param stop_us=28.5
* the noise file is read from noise_delay on, for other realisations of the same source
.param noise_delay=0
* -70 dBm available from 50 ohm is 200 uV peak open-circuit
.param carrier_peak=200u
.param edge=2n
* pattern start, off the 500 ns window grid
.param t0=9.93u
.param bit=2u
.csparam t0c={t0}
.csparam bitc={bit}
.csparam stopc={stop_us*1e-6}

xrx vdd 0 rfin iref clk en data dvalid done code5 code4 code3 code2 code1 code0 calerr pufra_rx

* supply and reference, EN only after both are up
vsupply vdd 0 pwl(0 0 0.5u {vdd})
iref vdd iref pwl(0 0 0.5u 10u)
vclock clock 0 pulse(0 {vdd} 0.6u 0.2n 0.2n 15.425n 31.25n)
rclock clock clk 50
venable enable 0 pwl(0 0 1u 0 1.0002u {vdd})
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
btx carrier 0 v = {carrier_peak} * v(tx_env) * sin(6.283185307 * 915e6 * time)

* thermal noise of the 50 ohm source: seeded samples every 0.2 ns, linearly interpolated,
* 2kTR/ts per sample at 300.15 K divided by the interpolation's sinc^2 at 915 MHz
* (checked against .noise by benches/noise_check.py)
aunit %v([unit]) source_samples
.model source_samples filesource(file="$ROOT/build/noise/source_noise.txt" amploffset=[0] amplscale=[1]
+ timeoffset={-noise_delay} timescale=1 timerelative=false amplstep=false)
runit unit 0 1meg
bnoise noisy carrier v = 5.0884e-05 * v(unit) * sqrt((temper + 273.15) / 300.15)
rsource noisy rfin 50

.save v(en) v(done) v(calerr) v(data) v(dvalid) v(xrx.strobe) v(xrx.intp) v(xrx.intn) v(tx_env) v(vdd)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) i(vsupply)

.control
* XSPICE lowers trtol to 1 for the whole circuit, which tripled the steps; keep the analog default
set xtrtol=7
tran 2n $&stopc
let t1c = t0c + 9 * bitc
* a short run (the calibration alone) gives no supply figure
if t1c < stopc
  let supply = -i(vsupply)
  meas tran supply_avg avg supply from=$&t0c to=$&t1c
  let supply_ma = supply_avg * 1000
  echo "supply_ma = $&supply_ma"
end
linearize v(en) v(done) v(calerr) v(data) v(dvalid) v(xrx.strobe) v(xrx.intp) v(xrx.intn) v(tx_env) v(vdd) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
set wr_vecnames
set wr_singlescale
wrdata receiver.dat v(en) v(done) v(calerr) v(data) v(dvalid) v(xrx.strobe) v(xrx.intp) v(xrx.intn) v(tx_env) v(vdd) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
rusage totiter traniter tranpoints time
.endc
.end
