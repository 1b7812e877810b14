* Pufra model: core and baseband at one tail code, quiet and -70 dBm windows, tank resolved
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
xdet outp outn env envref idet rst vdd 0 pufra_det
xint env envref intp intn rst strobe calm ith iint vdd 0 pufra_int
vcalm calm 0 0
xcmp intp intn strobe dec vdd 0 pufra_cmp
cdec dec 0 5f

* quench, reset and strobe as the logic times them, through kit buffers
vquench quench 0 pulse(0 {vdd} {first_q} 200p 200p 125n 500n)
vreset reset 0 pulse({vdd} 0 {first_q} 200p 200p 375n 500n)
vstrobe strobe_in 0 pulse(0 {vdd} {first_q + 187.5n} 200p 200p 62.5n 500n)
xbq quench 0 0 vdd vdd q sky130_fd_sc_hd__buf_2
xbr reset 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
xbs strobe_in 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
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

* Window 0 only brings the quench to its periodic state. Window 1 is quiet and starts from the
* turn-on kick alone, with no source noise. Windows 2 and 3 carry -70 dBm at 915 MHz, and
* because 500 ns is 457.5 carrier periods they meet the kick in opposite phases.
vtx tx 0 pwl(0 0 {first_q + 960n} 0 {first_q + 962n} 1 {first_q + 1700n} 1 {first_q + 1702n} 0)
bemf emf 0 v = {carrier_peak} * v(tx) * sin(6.283185307 * 915e6 * time)
rsource emf rfin 50

* step probe from 20 ns before each measured Q rise to 90 ns after it
vwindow window 0 pulse(0 1 {first_q + 480n} 0.1n 0.1n 110n 500n)
bprobesine probesine 0 v = v(window) * sin(6.283185307 * {probe_freq} * time)
cprobesine probesine 0 1p
bprobecosine probecosine 0 v = v(window) * cos(6.283185307 * {probe_freq} * time)
cprobecosine probecosine 0 1p

.control
set xtrtol=7
save intp intn xint.trig window strobe
tran 1n $&stopc 0 $&coarsec
set wr_singlescale
set wr_vecnames
wrdata transistor.txt v(intp) v(intn) v(xint.trig) v(window) v(strobe)
rusage tranpoints time
.endc
.end
