* Pufra model: comparator offsets with kickback, every comparator on its own integrator
.include @HEADER@
.include @NETLIST@
.include @PARAMS@
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
* the kit draws device mismatch only with this switch on, and the seed fixes the draws
.param MC_MM_SWITCH=1
.option seed=@SEED@
.csparam stopc={stop}
.csparam stepc={step}
.csparam beforec={first_q + 180n}
.csparam settledc={first_q + 247n}
.csparam halfc={vdd / 2}
.csparam earlyc={early}
.csparam latec={late}
.csparam windowsc={windows}

vsupply vdd 0 {vdd}
vcalm calm 0 {vdd * calm}

* ENVREF from a detector on a silent tank
iref vdd iref 10u
xbias iref idac vbi idet ith iint vdd 0 pufra_bias
xdet outp outn env envref idet 0 vdd 0 pufra_det
vidac idac 0 0.9
vvbi vbi 0 0.9
vth ith 0 0.9
vint iint 0 0.9
rtankp vdd outp 280
rtankn vdd outn 280

* reset and strobe as the logic times them
vreset reset 0 pulse({vdd} 0 {first_q} 200p 200p 375n 500n)
vstrobe strobe_in 0 pulse(0 {vdd} {first_q + 187.5n} 200p 200p 62.5n 500n)

* Every instance has its own bias, integrator and buffers, so that its kickback lands on its own
* integrating capacitors while the integrator is still steering current into them. Each ENV steps
* 100 mV above ENVREF at its own trigger time and falls back onto it as Q would fall. ENV
* is taken from ENVREF rather than from the detector's own ENV, so that the detector's mismatch does
* not leave the quiet ENV near the integrator's level.
@INSTANCES@

* A window per transient. The first two bracket every instance (early trigger 1, late trigger 0),
* then every instance bisects its own trigger time towards its switching point.
.control
set xtrtol=7
save @SAVES@
echo "window @COLUMNS@" > comparator.txt
@START@
let window = 0
while window < windowsc
  @ALTER@
  reset
  tran $&stepc $&stopc 0 $&stepc
  @MEASURES@
  echo "$&window @VALUES@" >> comparator.txt
  @BISECT@
  destroy all
  let window = window + 1
end
rusage time
.endc
.end
