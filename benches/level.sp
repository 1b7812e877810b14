* Pufra level: the level detector's threshold referred to the envelope, detector and integrator in DC
.csparam halfc={vdd / 2}

vsupply vdd 0 {vdd}
iref vdd iref 10u
xbias iref idac vbi idet ith iint vdd 0 pufra_bias
vidac idac 0 0.9
vvbi vbi 0 0.9

* Both tank nodes are lifted together above VDD, so ENV rises through the followers as it does on
* a slow envelope, and the level includes the followers' offset against the replica.
vlift lift 0 0
blift outp 0 v = {vdd} + v(lift)
rtank outp outn 1m
xdet outp outn env envref idet 0 vdd 0 pufra_det
xint env envref intp intn 0 0 0 ith iint vdd 0 pufra_int

.control
save env envref xint.trig xint.ct
dc vlift -20m 200m 0.1m
let difference = v(env) - v(envref)
meas dc rest find difference at=0
meas dc lifted when v(xint.trig)=$&halfc rise=1
meas dc fired find difference at=lifted
let rest_mv = 1000 * rest
let level_mv = 1000 * (fired - rest)
echo "rest_mv = $&rest_mv"
echo "level_mv = $&level_mv"

* the level detector's tail at rest
op
let tail_mv = 1000 * v(xint.ct)
echo "tail_mv = $&tail_mv"
.endc
.end
