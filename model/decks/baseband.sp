* Pufra model: detector, integrator and comparator against a synthetic tank envelope
.include @HEADER@
.include @NETLIST@
.include @PARAMS@
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.csparam stopc={stop}
.csparam stepc={step}
.csparam halfc={vdd / 2}
.csparam beforec={first_q + 180n}

vsupply vdd 0 {vdd}
iref vdd iref 10u
xbias iref idac vbi idet ith iint vdd 0 pufra_bias
xdet outp outn env envref idet rst vdd 0 pufra_det
xint env envref intp intn rst strobe calm ith iint vdd 0 pufra_int
vcalm calm 0 0
xcmp intp intn strobe dec vdd 0 pufra_cmp
cdec dec 0 5f

* the bias outputs that feed the core end in 0.9 V
vidac idac 0 0.9
vvbi vbi 0 0.9

* reset and strobe as the logic times them, through kit buffers
vreset reset 0 pulse({vdd} 0 {first_q} 200p 200p 375n 500n)
vstrobe strobe_in 0 pulse(0 {vdd} {first_q + 187.5n} 200p 200p 62.5n 500n)
xbr reset 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
xbs strobe_in 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2

* Tank: each case's envelope comes from its own file, and the case parameter picks one.
* Each side swings half of it through 280 ohm, half the tank's parallel resistance, around the
* core's own DC level. The injector's current through the coil holds the tank a millivolt or two
* under VDD, where ENVREF's replica has its gates, and the level detector's release after Q falls
* follows that offset by several ns.
@SOURCES@
benv envelope 0 v = @SELECT@
bcarp tankp 0 v = {tank_dc} + 0.5 * v(envelope) * sin(6.283185307 * {tank_freq} * time)
bcarn tankn 0 v = {tank_dc} - 0.5 * v(envelope) * sin(6.283185307 * {tank_freq} * time)
rtankp tankp outp 280
rtankn tankn outn 280

.control
set wr_singlescale
set wr_vecnames
echo "case fired intp intn" > baseband.txt
@CASES@
rusage time
.endc
.end
