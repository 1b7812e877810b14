* Pufra baseband: bias, envelope detector, integrator and comparator over one quench window

* Q would rise at 125 ns and the window ends at 250 ns
.param vsup={vdd}

* supplies, one meter a block; the reference source is counted with the bias
vdd vdd 0 {vsup}
vmbias vdd vdd_bias 0
vmdet vdd vdd_det 0
vmint vdd vdd_int 0
vmcmp vdd vdd_cmp 0
iref vdd_bias iref 10u

xbias iref idac_b vbi_b idet_b ith_b iint_b vdd_bias 0 pufra_bias
vmdac idac_b idac 0
vmvbi vbi_b vbi 0
vmidet idet_b idet 0
vmith ith_b ith 0
vmiint iint_b iint 0

* stand-ins for the DAC reference (diode over its two series switches) and the injector replica
xdacref idac idac dacs1 0 sky130_fd_pr__nfet_01v8 L=1 W=3.64 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xdacsw1 dacs1 vdd dacs2 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2.73 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xdacsw2 dacs2 vdd 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2.73 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xinjref vbi vbi 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* tank nodes: a 915 MHz carrier on VDD whose differential peak follows v(ectl),
* each side through 280 ohm, half the tank's parallel resistance at resonance;
* the envelope is set in .control
venv ectl 0 pwl(0 0 1n 0)
rectl ectl 0 1meg
bcarp tankp 0 v = {vsup} + 0.5 * v(ectl) * sin(6.283185307 * 915e6 * time)
bcarn tankn 0 v = {vsup} - 0.5 * v(ectl) * sin(6.283185307 * 915e6 * time)
rtankp tankp outp_r 280
vacp outp_r outp dc 0 ac 1
rtankn tankn outn 280

xdet outp outn env envref idet rst vdd_det 0 pufra_det
xint env envref intp intn rst strobe calm ith iint vdd_int 0 pufra_int
vcalm calm 0 0
xcmp intp intn strobe dec vdd_cmp 0 pufra_cmp
* input of the logic's first gate
cdec dec 0 5f

* RST falls as Q rises and rises at count 12; STROBE is high in counts 6 and 7
vrst rst_s 0 pwl(0 {vsup} 125n {vsup} 125.15n 0 500n 0 500.15n {vsup})
rrst rst_s rst 500
vstrobe strobe_s 0 pwl(0 0 312.5n 0 312.65n {vsup} 375n {vsup} 375.15n 0)
rstrobe strobe_s strobe 500

* offset: a second comparator, own mismatch draw, strobed every 10 ns
* while its input difference ramps from -15 mV to +15 mV over 60 strobes
.param vcm={vsup-0.5}
voffp offp_s 0 pwl(0 {vcm-7.5m} 10n {vcm-7.5m} 610n {vcm+7.5m})
voffn offn_s 0 pwl(0 {vcm+7.5m} 10n {vcm+7.5m} 610n {vcm-7.5m})
roffp offp_s offp 1k
roffn offn_s offn 1k
coffp offp 0 1p
coffn offn 0 1p
voffstb offstb_s 0 pulse(0 {vsup} 10n 150p 150p 4.85n 10n)
roffstb offstb_s offstb 500
xoff offp offn offstb offdec vdd 0 pufra_cmp
coffdec offdec 0 5f

.save v(vdd) v(outp) i(vacp) v(ectl) v(env) v(envref) v(intp) v(intn) v(xint.ss) v(strobe) v(dec)
+ v(offp) v(offn) v(offdec) i(vmbias) i(vmdet) i(vmint) i(vmcmp)
+ i(vmdac) i(vmvbi) i(vmidet) i(vmith) i(vmiint)

.control
set noaskquit
let missing = 1e99

* bias currents at the corner's supply; the extremes come last
op
echo "supply idac vbi idet ith iint" > bias.txt
echo "$&v(vdd) $&i(vmdac) $&i(vmvbi) $&i(vmidet) $&i(vmith) $&i(vmiint)" >> bias.txt

* detector input capacitance at 915 MHz
ac lin 1 915meg 915meg
let admittance = i(vacp) / v(outp)
let cin = imag(admittance) / (6.283185307 * 915e6)
echo "cin" > detector.txt
echo "$&cin" >> detector.txt

* DEC and the integrator against the envelope's duration: 0.3 V from 250 ns less
* the duration to 250 ns, edges of 2 ns up and 3 ns down, duration 0 being quiet
echo "tenv dif dec intp intn tail" > sweep.txt
* the envelope is altered in place, since a reset would read the models again
foreach duration 0 20 40 50 55 60 65 70 75 80 85 90 100 125
  let start = (250 - $duration) * 1e-9
  let top = start + 2e-9
  let peak = 0.3
  if $duration = 0
    let peak = 0
    let start = 240e-9
    let top = 242e-9
  end
  alter @venv[pwl] = [ 0 0 $&start 0 $&top $&peak 250e-9 $&peak 253e-9 0 ]
  tran 0.1n 377n
  let dif = v(intp) - v(intn)
  let difs = missing
  let decs = missing
  let intps = missing
  let intns = missing
  let tails = missing
  meas tran difs find dif at=312.5n
  meas tran decs find v(dec) at=374n
  meas tran intps find v(intp) at=312.5n
  meas tran intns find v(intn) at=312.5n
  meas tran tails find v(xint.ss) at=245n
  echo "$duration $&difs $&decs $&intps $&intns $&tails" >> sweep.txt
end

* one whole quench period with fast envelope edges: timing, supply and offset
alter @venv[pwl] = [ 0 0 125e-9 0 125.5e-9 0.3 250e-9 0.3 250.5e-9 0 ]
tran 0.1n 625n
let ed = v(env) - v(envref)
let level = missing
meas tran level avg ed from=235n to=249n
let low = 0.1 * level
let high = 0.9 * level
let rise10 = missing
let rise90 = missing
meas tran rise10 when ed=$&low rise=1 from=124n to=249n
meas tran rise90 when ed=$&high rise=1 from=124n to=249n
* ENV holds after the tank stops and is cleared while RST is high, from 500 ns to the next Q rise
let held = missing
let cleared = missing
meas tran held find ed at=499n
meas tran cleared find ed at=624n
let half = v(vdd)[0] / 2
let decrise = missing
meas tran decrise when v(dec)=$&half rise=1 from=312.5n to=374n
let ibias = missing
let idet = missing
let iint = missing
let icmp = missing
meas tran ibias avg i(vmbias) from=125n to=625n
meas tran idet avg i(vmdet) from=125n to=625n
meas tran iint avg i(vmint) from=125n to=625n
meas tran icmp avg i(vmcmp) from=125n to=625n

* kickback: the step in INTP - INTN across the decision, less the integration's own slope
let dif = v(intp) - v(intn)
let before1 = missing
let before2 = missing
let after = missing
meas tran before1 find dif at=300n
meas tran before2 find dif at=312n
meas tran after find dif at=320n
echo "level rise10 rise90 held cleared strobe decrise ibias idet iint icmp before1 before2 after" > period.txt
echo "$&level $&rise10 $&rise90 $&held $&cleared 312.575e-9 $&decrise $&ibias $&idet $&iint $&icmp $&before1 $&before2 $&after" >> period.txt

let offdif = v(offp) - v(offn)
echo "dif dec" > offset.txt
let k = 0
while k < 60
  let edge = 10e-9 + k * 10e-9
  let sample = edge + 4.8e-9
  let difk = missing
  let deck = missing
  meas tran difk find offdif at=$&edge
  meas tran deck find v(offdec) at=$&sample
  echo "$&difk $&deck" >> offset.txt
  let k = k + 1
end

* bias at both supply extremes
echo "supply idac vbi idet ith iint" > bias_supply.txt
foreach supply 1.62 1.98
  alterparam vsup=$supply
  reset
  op
  echo "$&v(vdd) $&i(vmdac) $&i(vmvbi) $&i(vmidet) $&i(vmith) $&i(vmiint)" >> bias_supply.txt
end
.endc
.end
