v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {IDET diode, 4 uA} -300 180 0 0 0.2 0.2 {}
T {sinks 1:1 with M1, 4 uA each
ENV falls back within about 5 ns of the tank's decay} -100 180 0 0 0.2 0.2 {}
T {followers on the tank nodes, W=4 L=1
about 1.6 mV sigma against ENVREF for 19 fF of gate load a node,
since Cgs is bootstrapped and Cgd only grows with W} -100 -250 0 0 0.2 0.2 {}
T {idle replica, gates on VDD, same size
two devices so ENVREF carries the same current density as ENV when quiet} 300 -250 0 0 0.2 0.2 {}
T {hold capacitors, 54 fF
with the integrator's gates they keep the 1.8 GHz ripple near 3 mV} 500 180 0 0 0.2 0.2 {}
T {route to the integrator, estimate} 700 -20 0 0 0.2 0.2 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=OUTP}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=OUTN}
C {opin.sym} -200 -400 0 0 {name=p3 lab=ENV}
C {opin.sym} -200 -370 0 0 {name=p4 lab=ENVREF}
C {ipin.sym} -400 -340 0 0 {name=p5 lab=IDET}
C {iopin.sym} -400 -310 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -300 100 0 0 {name=M1 W=4 L=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 70 0 0 {name=l1 lab=IDET}
C {lab_pin.sym} -320 100 0 0 {name=l2 lab=IDET}
C {lab_pin.sym} -280 130 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} -280 100 2 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 100 0 0 {name=M2 W=4 L=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 70 0 0 {name=l5 lab=ENV}
C {lab_pin.sym} -120 100 0 0 {name=l6 lab=IDET}
C {lab_pin.sym} -80 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -80 100 2 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M3 W=4 L=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l9 lab=ENVREF}
C {lab_pin.sym} 280 100 0 0 {name=l10 lab=IDET}
C {lab_pin.sym} 320 130 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 320 100 2 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 -150 0 0 {name=M4 W=4 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -180 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} -120 -150 0 0 {name=l14 lab=OUTP}
C {lab_pin.sym} -80 -120 0 0 {name=l15 lab=ENV}
C {lab_pin.sym} -80 -150 2 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 -150 0 0 {name=M5 W=4 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -180 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 80 -150 0 0 {name=l18 lab=OUTN}
C {lab_pin.sym} 120 -120 0 0 {name=l19 lab=ENV}
C {lab_pin.sym} 120 -150 2 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -150 0 0 {name=M6 W=4 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -180 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 280 -150 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 320 -120 0 0 {name=l23 lab=ENVREF}
C {lab_pin.sym} 320 -150 2 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 -150 0 0 {name=M7 W=4 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -180 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 480 -150 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 520 -120 0 0 {name=l27 lab=ENVREF}
C {lab_pin.sym} 520 -150 2 0 {name=l28 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 100 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 70 0 0 {name=l29 lab=ENV}
C {lab_pin.sym} 500 130 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 100 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 70 0 0 {name=l31 lab=ENVREF}
C {lab_pin.sym} 600 130 0 0 {name=l32 lab=VSS}
C {capa.sym} 700 50 0 0 {name=C3 value=10f m=1}
C {lab_pin.sym} 700 20 0 0 {name=l33 lab=ENV}
C {lab_pin.sym} 700 80 0 0 {name=l34 lab=VSS}
C {capa.sym} 800 50 0 0 {name=C4 value=10f m=1}
C {lab_pin.sym} 800 20 0 0 {name=l35 lab=ENVREF}
C {lab_pin.sym} 800 80 0 0 {name=l36 lab=VSS}
