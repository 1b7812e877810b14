* Pufra tank coil, lumped: 12 nH differential, Q = 8 at 915 MHz, center tap to VDD
.subckt pufra_coil OUTP OUTN CT
lp CT np 6n
rp np OUTP 4.3
ln CT nn 6n
rn nn OUTN 4.3
.ends pufra_coil
