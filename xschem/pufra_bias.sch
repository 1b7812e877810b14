v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference diode, 10 uA from the bench
L=2 to match M2} -300 180 0 0 0.2 0.2 {}
T {half of IREF into the PMOS diode
saves 5 uA of supply} -100 180 0 0 0.2 0.2 {}
T {PMOS diode, 5 uA, 1 uA a finger
L=2 keeps every output within a few % from 1.62 to 1.98 V} -100 -250 0 0 0.2 0.2 {}
T {IDAC 20 uA, 20 fingers} 100 -250 0 0 0.2 0.2 {}
T {VBI 14 uA, 14 fingers} 300 -250 0 0 0.2 0.2 {}
T {IDET 4 uA, two detector sinks} 500 -250 0 0 0.2 0.2 {}
T {IINT 2 uA, integrator tail} 700 -250 0 0 0.2 0.2 {}
T {ITH 1 uA, threshold} 900 -250 0 0 0.2 0.2 {}
T {gate line across the mirrors, estimate} -260 -110 0 0 0.2 0.2 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=IREF}
C {opin.sym} -200 -400 0 0 {name=p2 lab=IDAC}
C {opin.sym} -200 -370 0 0 {name=p3 lab=VBI}
C {opin.sym} -200 -340 0 0 {name=p4 lab=IDET}
C {opin.sym} -200 -310 0 0 {name=p5 lab=ITH}
C {opin.sym} -200 -280 0 0 {name=p6 lab=IINT}
C {iopin.sym} -400 -340 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -310 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -300 100 0 0 {name=M1 W=8 L=2 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 70 0 0 {name=l1 lab=IREF}
C {lab_pin.sym} -320 100 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} -280 130 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} -280 100 2 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 100 0 0 {name=M2 W=4 L=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 70 0 0 {name=l5 lab=PG}
C {lab_pin.sym} -120 100 0 0 {name=l6 lab=IREF}
C {lab_pin.sym} -80 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -80 100 2 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -100 -150 0 0 {name=M3 W=20 L=2 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -180 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} -120 -150 0 0 {name=l10 lab=PG}
C {lab_pin.sym} -80 -120 0 0 {name=l11 lab=PG}
C {lab_pin.sym} -80 -150 2 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 -150 0 0 {name=M4 W=80 L=2 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -180 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 80 -150 0 0 {name=l14 lab=PG}
C {lab_pin.sym} 120 -120 0 0 {name=l15 lab=IDAC}
C {lab_pin.sym} 120 -150 2 0 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -150 0 0 {name=M5 W=56 L=2 nf=14 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -180 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 280 -150 0 0 {name=l18 lab=PG}
C {lab_pin.sym} 320 -120 0 0 {name=l19 lab=VBI}
C {lab_pin.sym} 320 -150 2 0 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 -150 0 0 {name=M6 W=16 L=2 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -180 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 480 -150 0 0 {name=l22 lab=PG}
C {lab_pin.sym} 520 -120 0 0 {name=l23 lab=IDET}
C {lab_pin.sym} 520 -150 2 0 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 -150 0 0 {name=M7 W=8 L=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -180 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 680 -150 0 0 {name=l26 lab=PG}
C {lab_pin.sym} 720 -120 0 0 {name=l27 lab=IINT}
C {lab_pin.sym} 720 -150 2 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 -150 0 0 {name=M8 W=4 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -180 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 880 -150 0 0 {name=l30 lab=PG}
C {lab_pin.sym} 920 -120 0 0 {name=l31 lab=ITH}
C {lab_pin.sym} 920 -150 2 0 {name=l32 lab=VDD}
C {capa.sym} -280 -50 0 0 {name=C1 value=20f m=1}
C {lab_pin.sym} -280 -80 0 0 {name=l33 lab=PG}
C {lab_pin.sym} -280 -20 0 0 {name=l34 lab=VSS}
