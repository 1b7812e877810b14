* Pufra model: comparator offsets of a fixed-seed set of instances, each its own mismatch draw
.include @HEADER@
.include @NETLIST@
.include @PARAMS@
* the kit draws device mismatch only with this switch on, and the seed fixes the draws
.param MC_MM_SWITCH=1
.option seed=@SEED@
.csparam stopc={stop}

vsupply vdd 0 {vdd}

* INTP - INTN ramps from -span to +span over the strobes, around the integrator's common mode
vrampp rampp 0 pwl(0 {common - span / 2} {period} {common - span / 2} {period * (strobes + 1)} {common + span / 2})
vrampn rampn 0 pwl(0 {common + span / 2} {period} {common + span / 2} {period * (strobes + 1)} {common - span / 2})
vstrobe strobe_in 0 pulse(0 {vdd} {period} 150p 150p {period / 2 - 150p} {period})
rstrobe strobe_in strobe 200

@INSTANCES@

.control
save @SAVES@
tran 20p $&stopc 0 100p
set wr_singlescale
set wr_vecnames
linearize @SAVES@
wrdata comparator.txt @SAVES@
rusage time
.endc
.end
