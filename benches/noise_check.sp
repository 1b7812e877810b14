* Source noise of the receiver bench against .noise of the 50 ohm source
.param kb=1.380649e-23 tk={27+273.15} rs=50 ts=0.2n f0=915e6
* linear interpolation of 0.2 ns samples shapes the density by sinc^4, so divide sinc^2 out of the spread
.param shape={sin(3.14159265*f0*ts)/(3.14159265*f0*ts)}
.param sigma={sqrt(2*kb*tk*rs/ts)/(shape*shape)}
aunit %v([unit]) samples
.model samples filesource(file="source_noise.txt" amploffset=[0] amplscale=[1] timeoffset=0
+ timescale=1 timerelative=false amplstep=false)
bsource interpolated 0 v = {sigma} * v(unit)
rsense interpolated 0 1meg
rsource thermal 0 {rs}
rguard thermal 0 1e12
itest 0 thermal dc 0 ac 1
.control
noise v(thermal) itest lin 3 910e6 920e6
let density = onoise_total * onoise_total / 10e6
echo "noise_density_v2hz = $&density"
tran 0.05n 39u
linearize v(interpolated)
set wr_vecnames
set wr_singlescale
wrdata noise_check.dat v(interpolated)
.endc
.end
