v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clocked tail, W=1 L=1
a weak tail keeps the pair near weak inversion at a 1.3 V common mode,
which lowers the offset that the latch refers to the input} -300 180 0 0 0.2 0.2 {}
T {input pair W=8 L=1
Cgd of a few fF kicks back little onto 1 pF at INTP and INTN} -100 180 0 0 0.2 0.2 {}
T {cross-coupled latch, W=2 L=0.5 for matching
the logic reads DEC 62.5 ns after STROBE, so speed is no concern} -100 -300 0 0 0.2 0.2 {}
T {precharge to VDD while STROBE is low, minimum size
the low phase lasts over 400 ns} 500 -300 0 0 0.2 0.2 {}
T {output inverter, PMOS twice the NMOS for a balanced edge
OA falls when INTP is above INTN, so DEC rises} 500 100 0 0 0.2 0.2 {}
T {matching inverter on OB keeps the latch loads equal} 900 100 0 0 0.2 0.2 {}
T {internal routing and DEC to the logic, estimates} 1200 -300 0 0 0.2 0.2 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=INTP}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=INTN}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=STROBE}
C {opin.sym} -200 -400 0 0 {name=p4 lab=DEC}
C {iopin.sym} -400 -310 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -280 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -300 100 0 0 {name=M1 W=1 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 70 0 0 {name=l1 lab=TS}
C {lab_pin.sym} -320 100 0 0 {name=l2 lab=STROBE}
C {lab_pin.sym} -280 130 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} -280 100 2 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 100 0 0 {name=M2 W=8 L=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 70 0 0 {name=l5 lab=XA}
C {lab_pin.sym} -120 100 0 0 {name=l6 lab=INTP}
C {lab_pin.sym} -80 130 0 0 {name=l7 lab=TS}
C {lab_pin.sym} -80 100 2 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=M3 W=8 L=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l9 lab=XB}
C {lab_pin.sym} 80 100 0 0 {name=l10 lab=INTN}
C {lab_pin.sym} 120 130 0 0 {name=l11 lab=TS}
C {lab_pin.sym} 120 100 2 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 -50 0 0 {name=M4 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -80 0 0 {name=l13 lab=OA}
C {lab_pin.sym} -120 -50 0 0 {name=l14 lab=OB}
C {lab_pin.sym} -80 -20 0 0 {name=l15 lab=XA}
C {lab_pin.sym} -80 -50 2 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 -50 0 0 {name=M5 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -80 0 0 {name=l17 lab=OB}
C {lab_pin.sym} 80 -50 0 0 {name=l18 lab=OA}
C {lab_pin.sym} 120 -20 0 0 {name=l19 lab=XB}
C {lab_pin.sym} 120 -50 2 0 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -100 -200 0 0 {name=M6 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -230 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} -120 -200 0 0 {name=l22 lab=OB}
C {lab_pin.sym} -80 -170 0 0 {name=l23 lab=OA}
C {lab_pin.sym} -80 -200 2 0 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=M7 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -230 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 80 -200 0 0 {name=l26 lab=OA}
C {lab_pin.sym} 120 -170 0 0 {name=l27 lab=OB}
C {lab_pin.sym} 120 -200 2 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -230 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 480 -200 0 0 {name=l30 lab=STROBE}
C {lab_pin.sym} 520 -170 0 0 {name=l31 lab=OA}
C {lab_pin.sym} 520 -200 2 0 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 650 -200 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 -230 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 630 -200 0 0 {name=l34 lab=STROBE}
C {lab_pin.sym} 670 -170 0 0 {name=l35 lab=OB}
C {lab_pin.sym} 670 -200 2 0 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 780 -200 0 0 {name=l38 lab=STROBE}
C {lab_pin.sym} 820 -170 0 0 {name=l39 lab=XA}
C {lab_pin.sym} 820 -200 2 0 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 950 -200 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 970 -230 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 930 -200 0 0 {name=l42 lab=STROBE}
C {lab_pin.sym} 970 -170 0 0 {name=l43 lab=XB}
C {lab_pin.sym} 970 -200 2 0 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M12 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 480 0 0 0 {name=l46 lab=OA}
C {lab_pin.sym} 520 30 0 0 {name=l47 lab=DEC}
C {lab_pin.sym} 520 0 2 0 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l49 lab=DEC}
C {lab_pin.sym} 480 200 0 0 {name=l50 lab=OA}
C {lab_pin.sym} 520 230 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 520 200 2 0 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M14 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l54 lab=OB}
C {lab_pin.sym} 920 30 0 0 {name=l55 lab=DECB}
C {lab_pin.sym} 920 0 2 0 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M15 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l57 lab=DECB}
C {lab_pin.sym} 880 200 0 0 {name=l58 lab=OB}
C {lab_pin.sym} 920 230 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 920 200 2 0 {name=l60 lab=VSS}
C {capa.sym} 1200 -200 0 0 {name=C1 value=2f m=1}
C {lab_pin.sym} 1200 -230 0 0 {name=l61 lab=OA}
C {lab_pin.sym} 1200 -170 0 0 {name=l62 lab=VSS}
C {capa.sym} 1300 -200 0 0 {name=C2 value=2f m=1}
C {lab_pin.sym} 1300 -230 0 0 {name=l63 lab=OB}
C {lab_pin.sym} 1300 -170 0 0 {name=l64 lab=VSS}
C {capa.sym} 1400 -200 0 0 {name=C3 value=10f m=1}
C {lab_pin.sym} 1400 -230 0 0 {name=l65 lab=DEC}
C {lab_pin.sym} 1400 -170 0 0 {name=l66 lab=VSS}
