v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {IINT diode, 2 uA, 1 uA a finger} -300 180 0 0 0.2 0.2 {}
T {tail 5 uA, 5 fingers
L=2 stays saturated on 0.17 V at ss_cold} -100 180 0 0 0.2 0.2 {}
T {ITH diode, 1 uA} 100 180 0 0 0.2 0.2 {}
T {threshold sink on INTP, 1:1
ITH/(steered tail) sets the crossing near 70 ns of envelope} 300 180 0 0 0.2 0.2 {}
T {pair in weak inversion: W/L=20
a 60 mV envelope steers most of the tail, so the threshold
follows the current ratio more than the envelope level} -100 -250 0 0 0.2 0.2 {}
T {ENV on the INTN side: more envelope pulls INTN down,
leaving INTP higher} 100 -300 0 0 0.2 0.2 {}
T {integrating capacitors, 0.98 pF each
the nodes fall at most 0.8 V by the strobe, which keeps
the pair saturated and the comparator above 1 V} 500 180 0 0 0.2 0.2 {}
T {reset to VDD while RST is high} 700 -250 0 0 0.2 0.2 {}
T {RST inverter for the PMOS switches} 1100 -250 0 0 0.2 0.2 {}
T {route to the comparator, estimate} 900 80 0 0 0.2 0.2 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=ENV}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=ENVREF}
C {opin.sym} -200 -400 0 0 {name=p3 lab=INTP}
C {opin.sym} -200 -370 0 0 {name=p4 lab=INTN}
C {ipin.sym} -400 -340 0 0 {name=p5 lab=RST}
C {ipin.sym} -400 -310 0 0 {name=p6 lab=ITH}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=IINT}
C {iopin.sym} -400 -250 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 -220 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -300 100 0 0 {name=M1 W=4 L=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 70 0 0 {name=l1 lab=IINT}
C {lab_pin.sym} -320 100 0 0 {name=l2 lab=IINT}
C {lab_pin.sym} -280 130 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} -280 100 2 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 100 0 0 {name=M2 W=10 L=2 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 70 0 0 {name=l5 lab=TAIL}
C {lab_pin.sym} -120 100 0 0 {name=l6 lab=IINT}
C {lab_pin.sym} -80 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -80 100 2 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=M3 W=2 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l9 lab=ITH}
C {lab_pin.sym} 80 100 0 0 {name=l10 lab=ITH}
C {lab_pin.sym} 120 130 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 120 100 2 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M4 W=2 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l13 lab=INTP}
C {lab_pin.sym} 280 100 0 0 {name=l14 lab=ITH}
C {lab_pin.sym} 320 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 320 100 2 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 -150 0 0 {name=M5 W=20 L=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -180 0 0 {name=l17 lab=INTP}
C {lab_pin.sym} -120 -150 0 0 {name=l18 lab=ENVREF}
C {lab_pin.sym} -80 -120 0 0 {name=l19 lab=TAIL}
C {lab_pin.sym} -80 -150 2 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 -150 0 0 {name=M6 W=20 L=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -180 0 0 {name=l21 lab=INTN}
C {lab_pin.sym} 80 -150 0 0 {name=l22 lab=ENV}
C {lab_pin.sym} 120 -120 0 0 {name=l23 lab=TAIL}
C {lab_pin.sym} 120 -150 2 0 {name=l24 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 100 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 70 0 0 {name=l25 lab=INTP}
C {lab_pin.sym} 500 130 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 100 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 70 0 0 {name=l27 lab=INTN}
C {lab_pin.sym} 600 130 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 -150 0 0 {name=M7 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -180 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 680 -150 0 0 {name=l30 lab=RSTB}
C {lab_pin.sym} 720 -120 0 0 {name=l31 lab=INTP}
C {lab_pin.sym} 720 -150 2 0 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 -150 0 0 {name=M8 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -180 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 880 -150 0 0 {name=l34 lab=RSTB}
C {lab_pin.sym} 920 -120 0 0 {name=l35 lab=INTN}
C {lab_pin.sym} 920 -150 2 0 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -150 0 0 {name=M9 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -180 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 1080 -150 0 0 {name=l38 lab=RST}
C {lab_pin.sym} 1120 -120 0 0 {name=l39 lab=RSTB}
C {lab_pin.sym} 1120 -150 2 0 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -30 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -60 0 0 {name=l41 lab=RSTB}
C {lab_pin.sym} 1080 -30 0 0 {name=l42 lab=RST}
C {lab_pin.sym} 1120 0 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1120 -30 2 0 {name=l44 lab=VSS}
C {capa.sym} 900 150 0 0 {name=C3 value=10f m=1}
C {lab_pin.sym} 900 120 0 0 {name=l45 lab=INTP}
C {lab_pin.sym} 900 180 0 0 {name=l46 lab=VSS}
C {capa.sym} 1000 150 0 0 {name=C4 value=10f m=1}
C {lab_pin.sym} 1000 120 0 0 {name=l47 lab=INTN}
C {lab_pin.sym} 1000 180 0 0 {name=l48 lab=VSS}
