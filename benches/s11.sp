* Pufra s11: input reflection into a 50 ohm port, every tail code, Q on and off, 902 to 928 MHz
.include spice/pufra_coil.sp
.include spice/pufra_core.sp
.csparam vddc={vdd}

vsupply vdd 0 {vdd}
xcore rfin outp outn vbi idac d0 d1 d2 d3 d4 d5 q vdd 0 pufra_core
xcoil outp outn vdd pufra_coil

* the core's two bias currents as pufra_bias delivers them from 10 uA, so the row holds on the core alone
ibdac vdd idac 20u
ibinj vdd vbi 10u

* detector input, 67 fF a side at 915 MHz (baseband bench)
cdetp outp 0 67f
cdetn outn 0 67f

* port: 1 V open-circuit behind 50 ohm, so S11 = 2 v(rfin) - 1
vport port 0 dc 0 ac 1
rport port rfin 50

vq q 0 0
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0

.control
save rfin
set wr_singlescale
set wr_vecnames
set appendwrite
let state = 0
while state < 2
  let qlevel = state * vddc
  alter vq dc = $&qlevel
  let code = 0
  while code < 64
    let rest = code
    let bit = 0
    while bit < 6
      let level = (rest - 2 * floor(rest / 2)) * vddc
      alter vd$&bit dc = $&level
      let rest = floor(rest / 2)
      let bit = bit + 1
    end
    ac lin 5 902e6 928e6
    let vre = real(v(rfin))
    let vim = imag(v(rfin))
    let qstate = 0 * vre + state
    let codes = 0 * vre + code
    wrdata s11_port.txt qstate codes vre vim
    destroy all
    let code = code + 1
  end
  let state = state + 1
end
.endc
.end
