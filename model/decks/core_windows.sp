* Pufra model: oscillator start in four quench windows after a warm-up, at one tail code
.include @HEADER@
.include @NETLIST@
.include @PARAMS@
.include @ROOT@/spice/pufra_coil.sp
.include @ROOT@/spice/pufra_core.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.csparam stopc={stop}
.csparam coarsec={coarse}

vsupply vdd 0 {vdd}
iref vdd iref 10u
xbias iref idac vbi idet ith iint vdd 0 pufra_bias
xcore rfin outp outn vbi idac d0 d1 d2 d3 d4 d5 q t0 t1 t2 t3 t4 t5 t6 vdd 0 pufra_core
xcoil outp outn vdd pufra_coil
xdet outp outn env envref idet 0 vdd 0 pufra_det
vth ith 0 0.9
vint iint 0 0.9

vquench quench 0 pulse(0 {vdd} {first_q} 200p 200p 125n 500n)
xbq quench 0 0 vdd vdd q sky130_fd_sc_hd__buf_2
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

* Window 0 only brings the quench to its periodic state, because the first window after the
* operating point starts with the tail node elsewhere. Window 1: -70 dBm at 915 MHz.
* Window 2: -100 dBm at the tank's own frequency, which leaves the linear range about when
* noise windows do. Window 3: RFIN silent, the turn-on kick alone. Window 4: a -50 dBm ring
* at the tank's frequency that stops 8 ns after Q rises, before the tail conducts, so the
* tank then grows freely and traces the growth profile.
vgate1 gate1 0 pwl(0 0 {first_q + 460n} 0 {first_q + 461n} 1 {first_q + 630n} 1 {first_q + 631n} 0)
vgate2 gate2 0 pwl(0 0 {first_q + 960n} 0 {first_q + 961n} 1 {first_q + 1130n} 1 {first_q + 1131n} 0)
vgate4 gate4 0 pwl(0 0 {first_q + 1960n} 0 {first_q + 1961n} 1 {first_q + 2008n} 1 {first_q + 2008.2n} 0)
bemf emf 0 v = {carrier_peak} * v(gate1) * sin(6.283185307 * 915e6 * time)
+ + {tank_peak} * v(gate2) * sin(6.283185307 * {tank_freq} * time)
+ + {ring_peak} * v(gate4) * sin(6.283185307 * {tank_freq} * time)
rsource emf rfin 50

* Step probe, as in the receiver bench: a sine and a cosine gated from 20 ns before each
* measured Q rise to 90 ns after it, and in window 1 also across Q's fall for the tank's decay.
vwindow window 0 pwl(0 0
+ {first_q + 480n} 0 {first_q + 480.1n} 1 {first_q + 590n} 1 {first_q + 590.1n} 0
+ {first_q + 618n} 0 {first_q + 618.1n} 1 {first_q + 665n} 1 {first_q + 665.1n} 0
+ {first_q + 980n} 0 {first_q + 980.1n} 1 {first_q + 1090n} 1 {first_q + 1090.1n} 0
+ {first_q + 1480n} 0 {first_q + 1480.1n} 1 {first_q + 1590n} 1 {first_q + 1590.1n} 0
+ {first_q + 1980n} 0 {first_q + 1980.1n} 1 {first_q + 2090n} 1 {first_q + 2090.1n} 0)
bprobesine probesine 0 v = v(window) * sin(6.283185307 * {probe_freq} * time)
cprobesine probesine 0 1p
bprobecosine probecosine 0 v = v(window) * cos(6.283185307 * {probe_freq} * time)
cprobecosine probecosine 0 1p

.control
set xtrtol=7
save outp outn xcore.xdac.qs window
tran 1n $&stopc 0 $&coarsec
let vdiff = v(outp) - v(outn)
let vcommon = (v(outp) + v(outn)) / 2
set wr_singlescale
set wr_vecnames
wrdata windows.txt vdiff v(xcore.xdac.qs) v(window) vcommon
rusage tranpoints time
.endc
.end
