* Pufra noise floor: tank noise from the source against the core's own devices, Q on below critical
.include spice/pufra_coil.sp
.include spice/pufra_core.sp
.param code=8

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

vsignal signal 0 dc 0 ac 1
rsource signal rfin 50

vq q 0 {vdd}
vd0 d0 0 {vdd * (code - 2 * floor(code / 2))}
vd1 d1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vd2 d2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vd3 d3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vd4 d4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vd5 d5 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}

.control
noise v(outp, outn) vsignal lin 3 910e6 920e6 1
print all
.endc
.end
