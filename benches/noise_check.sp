* Source noise of the receiver bench: trrandom against .noise of the 50 ohm source
.param kb=1.380649e-23 tk={27+273.15} rs=50 ts=0.2n f0=915e6
* hold shape of the 0.2 ns staircase at the carrier, divided out of the sample spread
.param shape={sin(3.14159265*f0*ts)/(3.14159265*f0*ts)}
.param sigma={sqrt(4*kb*tk*rs/(2*ts))/shape}
vrandom staircase 0 dc 0 trrandom(2 {ts} 0 {sigma} 0)
rsense staircase 0 1meg
rsource thermal 0 {rs}
rguard thermal 0 1e12
itest 0 thermal dc 0 ac 1
.option seed=7
.control
noise v(thermal) itest lin 3 910e6 920e6
let density = onoise_total * onoise_total / 10e6
echo "noise_density_v2hz = $&density"
tran 0.05n 20u
linearize v(staircase)
set wr_vecnames
set wr_singlescale
wrdata noise_check.dat v(staircase)
.endc
.end
