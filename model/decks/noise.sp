* Pufra model: input-referred noise of the core and coil, Q on at the last lossy code
.include @HEADER@
.include @NETLIST@
.include @PARAMS@
.include @ROOT@/spice/pufra_coil.sp
.include @ROOT@/spice/pufra_core.sp
.csparam startc={start}
.csparam stopc={stop}

* KLU stops .noise with an error
.options sparse

vsupply vdd 0 {vdd}
iref vdd iref 10u
xbias iref idac vbi idet ith iint vdd 0 pufra_bias
xcore rfin outp outn vbi idac d0 d1 d2 d3 d4 d5 q t0 t1 t2 t3 t4 t5 t6 vdd 0 pufra_core
xcoil outp outn vdd pufra_coil
xdet outp outn env envref idet 0 vdd 0 pufra_det
vth ith 0 0.9
vint iint 0 0.9

vsignal signal 0 dc 0 ac 1
rsource signal rfin 50

vq q 0 {vdd}
vd0 d0 0 {vdd * (code - 2 * floor(code / 2))}
vd1 d1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vd2 d2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vd3 d3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vd4 d4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vd5 d5 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
vtrim0 t0 0 {vdd * (floor(trim / 1) - 2 * floor(trim / 2))}
vtrim1 t1 0 {vdd * (floor(trim / 2) - 2 * floor(trim / 4))}
vtrim2 t2 0 {vdd * (floor(trim / 4) - 2 * floor(trim / 8))}
vtrim3 t3 0 {vdd * (floor(trim / 8) - 2 * floor(trim / 16))}
vtrim4 t4 0 {vdd * (floor(trim / 16) - 2 * floor(trim / 32))}
vtrim5 t5 0 {vdd * (floor(trim / 32) - 2 * floor(trim / 64))}
vtrim6 t6 0 {vdd * (floor(trim / 64) - 2 * floor(trim / 128))}

.control
noise v(outp, outn) vsignal lin 81 $&startc $&stopc 1
setplot noise1
let total = onoise_spectrum ^ 2
let gain = (onoise_spectrum / inoise_spectrum) ^ 2
let source = onoise_rsource ^ 2
set wr_singlescale
set wr_vecnames
wrdata noise.txt total source gain
.endc
.end
