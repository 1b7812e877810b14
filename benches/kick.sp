* Pufra kick: RFIN silent, the DAC turned on by Q through a kit buffer, start amplitude left by the turn-on
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/pufra_coil.sp
.include spice/pufra_core.sp
.param code=25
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

rsource rfin 0 50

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
