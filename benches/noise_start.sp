* Pufra noise start: the 50 ohm source's noise alone, start amplitude of ten windows
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/pufra_coil.sp
.include spice/pufra_core.sp
.param code=37
* time step, at most 0.05 ns while the tank starts
.param step=20p
.csparam stepc={step}

vsupply vdd 0 {vdd}
xcore rfin outp outn vbi idac d0 d1 d2 d3 d4 d5 q vdd 0 pufra_core
xcoil outp outn vdd pufra_coil
xbias iref idac vbi idet ith iint vdd 0 pufra_bias
iref vdd iref 10u
vdet idet 0 0.9
vth ith 0 0.9
vint iint 0 0.9

* detector input, 67 fF a side at 915 MHz (baseband bench)
cdetp outp 0 67f
cdetn outn 0 67f

* seeded source noise, as in the receiver bench
aunit %v([unit]) source_samples
.model source_samples filesource(file="$ROOT/build/noise/source_noise.txt" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
runit unit 0 1meg
bnoise noisy 0 v = 5.0884e-05 * v(unit) * sqrt((temper + 273.15) / 300.15)
rsource noisy rfin 50

vquench quench 0 pulse(0 {vdd} 20n 150p 150p 125n 500n)
xbq quench 0 0 vdd vdd q sky130_fd_sc_hd__buf_2
vd0 d0 0 {vdd * (code - 2 * floor(code / 2))}
vd1 d1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vd2 d2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vd3 d3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vd4 d4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vd5 d5 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}

.control
save outp outn xcore.xdac.qs
set xtrtol=7
tran $&stepc 5.02u
let vdiff = v(outp) - v(outn)
let window = 0
while window < 10
  let opened = 20n + window * 500n
  let closed = opened + 125n
  let tref = -1
  let tlow = -1
  let thigh = -1
  meas tran tref when v(xcore.xdac.qs)=0.65 rise=1 from=$&opened to=$&closed
  meas tran tlow when vdiff=1m rise=1 from=$&opened to=$&closed
  meas tran thigh when vdiff=30m rise=1 from=$&opened to=$&closed
  if tref > 0
    if thigh > tlow
      let growth_rate = ln(30) / (thigh - tlow)
      let start_uv = 1e3 * exp(-growth_rate * (tlow - tref))
      echo "noise_start_uv_$&window = $&start_uv"
    end
  end
  let window = window + 1
end
.endc
.end
