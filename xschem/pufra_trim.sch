v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {unit MIMs 2.10u to 2.38u square, 10.4 to 13.1 fF at tt, the tank node on the
top plate in both halves. On the extracted bank the 127 codes span 0.69 pF
differential at tt, 0.57 pF at ff_cold and 0.83 pF at ss_cold: the span is set
by ff_cold's lowest frequency and the step by ss, where the perimeter makes
the units 1.45 times their ff_cold value. Every unit is its own instance (bus
instances) so the units mismatch} -560 -920 0 0 0.2 0.2 {}
T {units of bits 0 to 6: 2.38u, 2.21u, 2.12u, 2.15u, 2.10u, 2.16u, 2.19u. A switch
node's wiring to its own tank node counts with its units, 4 fF on bit 0 and
124 fF on bit 6, a third to a half of the units on bits 0 to 4 and a
sixth on bit 6 (extraction). With these sizes the bits step 0.91 to 1.05
LSB at tt and code 63 to 64 steps 1.24 LSB (range bench, extracted bank)} -560 -790 0 0 0.2 0.2 {}
T {bit k: 2^k units a side with the switch at the virtual ground between them,
2.3 x 2^k um at L 0.15 in fingers of 4.6 um or less (147.2u for bit 6).
The switch's Ron at ss_hot and 1.62 V sets the width: 40u for bit 6 gave a
bank Q of 14 at full setting there, 147.2u gives 51 (85 at tt, extracted bank)} -560 -680 0 0 0.2 0.2 {}
T {DC paths 0.42u/1 on both switch nodes, to VSS while the bit is on and to VDD
while it is off, so an off switch sits with its junctions reverse-biased and
nothing draws static current. They are the same on every bit.
L 1 gave the small bits the largest step of
L 0.15 to 8: shorter loads an off node with the channel, longer with the gate} -560 -560 0 0 0.2 0.2 {}
C {iopin.sym} -700 -900 0 0 {name=p1 lab=OUTP}
C {iopin.sym} -700 -870 0 0 {name=p2 lab=OUTN}
C {ipin.sym} -700 -840 0 0 {name=p3 lab=T0}
C {ipin.sym} -700 -810 0 0 {name=p4 lab=T1}
C {ipin.sym} -700 -780 0 0 {name=p5 lab=T2}
C {ipin.sym} -700 -750 0 0 {name=p6 lab=T3}
C {ipin.sym} -700 -720 0 0 {name=p7 lab=T4}
C {ipin.sym} -700 -690 0 0 {name=p8 lab=T5}
C {ipin.sym} -700 -660 0 0 {name=p9 lab=T6}
C {iopin.sym} -700 -630 0 0 {name=p10 lab=VDD}
C {iopin.sym} -700 -600 0 0 {name=p11 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 -300 0 0 {name=CP0 model=cap_mim_m3_1 W=2.38 L=2.38 MF=1 spiceprefix=X}
C {lab_pin.sym} -500 -330 0 0 {name=l1 lab=OUTP}
C {lab_pin.sym} -500 -270 0 0 {name=l2 lab=P0}
C {sky130_fd_pr/nfet_01v8.sym} -500 -150 0 0 {name=MS0 W=2.3 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -180 0 0 {name=l3 lab=P0}
C {lab_pin.sym} -520 -150 0 0 {name=l4 lab=T0}
C {lab_pin.sym} -480 -120 0 0 {name=l5 lab=N0}
C {lab_pin.sym} -480 -150 2 0 {name=l6 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 0 0 0 {name=CN0 model=cap_mim_m3_1 W=2.38 L=2.38 MF=1 spiceprefix=X}
C {lab_pin.sym} -500 -30 0 0 {name=l7 lab=OUTN}
C {lab_pin.sym} -500 30 0 0 {name=l8 lab=N0}
C {sky130_fd_pr/nfet_01v8.sym} -400 -300 0 0 {name=MPD0 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -330 0 0 {name=l9 lab=P0}
C {lab_pin.sym} -420 -300 0 0 {name=l10 lab=T0}
C {lab_pin.sym} -380 -270 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} -380 -300 2 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -400 -150 0 0 {name=MPU0 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -180 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} -420 -150 0 0 {name=l14 lab=T0}
C {lab_pin.sym} -380 -120 0 0 {name=l15 lab=P0}
C {lab_pin.sym} -380 -150 2 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -400 100 0 0 {name=MND0 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 70 0 0 {name=l17 lab=N0}
C {lab_pin.sym} -420 100 0 0 {name=l18 lab=T0}
C {lab_pin.sym} -380 130 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} -380 100 2 0 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -400 250 0 0 {name=MNU0 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 220 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} -420 250 0 0 {name=l22 lab=T0}
C {lab_pin.sym} -380 280 0 0 {name=l23 lab=N0}
C {lab_pin.sym} -380 250 2 0 {name=l24 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} -240 -300 0 0 {name=CP1[1:0] model=cap_mim_m3_1 W=2.21 L=2.21 MF=1 spiceprefix=X}
C {lab_pin.sym} -240 -330 0 0 {name=l25 lab=OUTP}
C {lab_pin.sym} -240 -270 0 0 {name=l26 lab=P1}
C {sky130_fd_pr/nfet_01v8.sym} -240 -150 0 0 {name=MS1 W=4.6 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 -180 0 0 {name=l27 lab=P1}
C {lab_pin.sym} -260 -150 0 0 {name=l28 lab=T1}
C {lab_pin.sym} -220 -120 0 0 {name=l29 lab=N1}
C {lab_pin.sym} -220 -150 2 0 {name=l30 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -240 0 0 0 {name=CN1[1:0] model=cap_mim_m3_1 W=2.21 L=2.21 MF=1 spiceprefix=X}
C {lab_pin.sym} -240 -30 0 0 {name=l31 lab=OUTN}
C {lab_pin.sym} -240 30 0 0 {name=l32 lab=N1}
C {sky130_fd_pr/nfet_01v8.sym} -140 -300 0 0 {name=MPD1 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -120 -330 0 0 {name=l33 lab=P1}
C {lab_pin.sym} -160 -300 0 0 {name=l34 lab=T1}
C {lab_pin.sym} -120 -270 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} -120 -300 2 0 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -140 -150 0 0 {name=MPU1 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -120 -180 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} -160 -150 0 0 {name=l38 lab=T1}
C {lab_pin.sym} -120 -120 0 0 {name=l39 lab=P1}
C {lab_pin.sym} -120 -150 2 0 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -140 100 0 0 {name=MND1 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -120 70 0 0 {name=l41 lab=N1}
C {lab_pin.sym} -160 100 0 0 {name=l42 lab=T1}
C {lab_pin.sym} -120 130 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} -120 100 2 0 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -140 250 0 0 {name=MNU1 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -120 220 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} -160 250 0 0 {name=l46 lab=T1}
C {lab_pin.sym} -120 280 0 0 {name=l47 lab=N1}
C {lab_pin.sym} -120 250 2 0 {name=l48 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 20 -300 0 0 {name=CP2[3:0] model=cap_mim_m3_1 W=2.12 L=2.12 MF=1 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l49 lab=OUTP}
C {lab_pin.sym} 20 -270 0 0 {name=l50 lab=P2}
C {sky130_fd_pr/nfet_01v8.sym} 20 -150 0 0 {name=MS2 W=9.2 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 -180 0 0 {name=l51 lab=P2}
C {lab_pin.sym} 0 -150 0 0 {name=l52 lab=T2}
C {lab_pin.sym} 40 -120 0 0 {name=l53 lab=N2}
C {lab_pin.sym} 40 -150 2 0 {name=l54 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 20 0 0 0 {name=CN2[3:0] model=cap_mim_m3_1 W=2.12 L=2.12 MF=1 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l55 lab=OUTN}
C {lab_pin.sym} 20 30 0 0 {name=l56 lab=N2}
C {sky130_fd_pr/nfet_01v8.sym} 120 -300 0 0 {name=MPD2 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 -330 0 0 {name=l57 lab=P2}
C {lab_pin.sym} 100 -300 0 0 {name=l58 lab=T2}
C {lab_pin.sym} 140 -270 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 140 -300 2 0 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 120 -150 0 0 {name=MPU2 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 -180 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 100 -150 0 0 {name=l62 lab=T2}
C {lab_pin.sym} 140 -120 0 0 {name=l63 lab=P2}
C {lab_pin.sym} 140 -150 2 0 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 120 100 0 0 {name=MND2 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 70 0 0 {name=l65 lab=N2}
C {lab_pin.sym} 100 100 0 0 {name=l66 lab=T2}
C {lab_pin.sym} 140 130 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 140 100 2 0 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 120 250 0 0 {name=MNU2 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 220 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 100 250 0 0 {name=l70 lab=T2}
C {lab_pin.sym} 140 280 0 0 {name=l71 lab=N2}
C {lab_pin.sym} 140 250 2 0 {name=l72 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 -300 0 0 {name=CP3[7:0] model=cap_mim_m3_1 W=2.15 L=2.15 MF=1 spiceprefix=X}
C {lab_pin.sym} 280 -330 0 0 {name=l73 lab=OUTP}
C {lab_pin.sym} 280 -270 0 0 {name=l74 lab=P3}
C {sky130_fd_pr/nfet_01v8.sym} 280 -150 0 0 {name=MS3 W=18.4 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 -180 0 0 {name=l75 lab=P3}
C {lab_pin.sym} 260 -150 0 0 {name=l76 lab=T3}
C {lab_pin.sym} 300 -120 0 0 {name=l77 lab=N3}
C {lab_pin.sym} 300 -150 2 0 {name=l78 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 0 0 0 {name=CN3[7:0] model=cap_mim_m3_1 W=2.15 L=2.15 MF=1 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l79 lab=OUTN}
C {lab_pin.sym} 280 30 0 0 {name=l80 lab=N3}
C {sky130_fd_pr/nfet_01v8.sym} 380 -300 0 0 {name=MPD3 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 -330 0 0 {name=l81 lab=P3}
C {lab_pin.sym} 360 -300 0 0 {name=l82 lab=T3}
C {lab_pin.sym} 400 -270 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 400 -300 2 0 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 380 -150 0 0 {name=MPU3 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 -180 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 360 -150 0 0 {name=l86 lab=T3}
C {lab_pin.sym} 400 -120 0 0 {name=l87 lab=P3}
C {lab_pin.sym} 400 -150 2 0 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 380 100 0 0 {name=MND3 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 70 0 0 {name=l89 lab=N3}
C {lab_pin.sym} 360 100 0 0 {name=l90 lab=T3}
C {lab_pin.sym} 400 130 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 400 100 2 0 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 380 250 0 0 {name=MNU3 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 220 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 360 250 0 0 {name=l94 lab=T3}
C {lab_pin.sym} 400 280 0 0 {name=l95 lab=N3}
C {lab_pin.sym} 400 250 2 0 {name=l96 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 -300 0 0 {name=CP4[15:0] model=cap_mim_m3_1 W=2.10 L=2.10 MF=1 spiceprefix=X}
C {lab_pin.sym} 540 -330 0 0 {name=l97 lab=OUTP}
C {lab_pin.sym} 540 -270 0 0 {name=l98 lab=P4}
C {sky130_fd_pr/nfet_01v8.sym} 540 -150 0 0 {name=MS4 W=36.8 L=0.15 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 -180 0 0 {name=l99 lab=P4}
C {lab_pin.sym} 520 -150 0 0 {name=l100 lab=T4}
C {lab_pin.sym} 560 -120 0 0 {name=l101 lab=N4}
C {lab_pin.sym} 560 -150 2 0 {name=l102 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 0 0 0 {name=CN4[15:0] model=cap_mim_m3_1 W=2.10 L=2.10 MF=1 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l103 lab=OUTN}
C {lab_pin.sym} 540 30 0 0 {name=l104 lab=N4}
C {sky130_fd_pr/nfet_01v8.sym} 640 -300 0 0 {name=MPD4 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -330 0 0 {name=l105 lab=P4}
C {lab_pin.sym} 620 -300 0 0 {name=l106 lab=T4}
C {lab_pin.sym} 660 -270 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 660 -300 2 0 {name=l108 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 640 -150 0 0 {name=MPU4 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -180 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 620 -150 0 0 {name=l110 lab=T4}
C {lab_pin.sym} 660 -120 0 0 {name=l111 lab=P4}
C {lab_pin.sym} 660 -150 2 0 {name=l112 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 640 100 0 0 {name=MND4 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 70 0 0 {name=l113 lab=N4}
C {lab_pin.sym} 620 100 0 0 {name=l114 lab=T4}
C {lab_pin.sym} 660 130 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 660 100 2 0 {name=l116 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 640 250 0 0 {name=MNU4 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 220 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 620 250 0 0 {name=l118 lab=T4}
C {lab_pin.sym} 660 280 0 0 {name=l119 lab=N4}
C {lab_pin.sym} 660 250 2 0 {name=l120 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -300 0 0 {name=CP5[31:0] model=cap_mim_m3_1 W=2.16 L=2.16 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -330 0 0 {name=l121 lab=OUTP}
C {lab_pin.sym} 800 -270 0 0 {name=l122 lab=P5}
C {sky130_fd_pr/nfet_01v8.sym} 800 -150 0 0 {name=MS5 W=73.6 L=0.15 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -180 0 0 {name=l123 lab=P5}
C {lab_pin.sym} 780 -150 0 0 {name=l124 lab=T5}
C {lab_pin.sym} 820 -120 0 0 {name=l125 lab=N5}
C {lab_pin.sym} 820 -150 2 0 {name=l126 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CN5[31:0] model=cap_mim_m3_1 W=2.16 L=2.16 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l127 lab=OUTN}
C {lab_pin.sym} 800 30 0 0 {name=l128 lab=N5}
C {sky130_fd_pr/nfet_01v8.sym} 900 -300 0 0 {name=MPD5 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -330 0 0 {name=l129 lab=P5}
C {lab_pin.sym} 880 -300 0 0 {name=l130 lab=T5}
C {lab_pin.sym} 920 -270 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 920 -300 2 0 {name=l132 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -150 0 0 {name=MPU5 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -180 0 0 {name=l133 lab=VDD}
C {lab_pin.sym} 880 -150 0 0 {name=l134 lab=T5}
C {lab_pin.sym} 920 -120 0 0 {name=l135 lab=P5}
C {lab_pin.sym} 920 -150 2 0 {name=l136 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MND5 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l137 lab=N5}
C {lab_pin.sym} 880 100 0 0 {name=l138 lab=T5}
C {lab_pin.sym} 920 130 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 920 100 2 0 {name=l140 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 250 0 0 {name=MNU5 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 220 0 0 {name=l141 lab=VDD}
C {lab_pin.sym} 880 250 0 0 {name=l142 lab=T5}
C {lab_pin.sym} 920 280 0 0 {name=l143 lab=N5}
C {lab_pin.sym} 920 250 2 0 {name=l144 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 -300 0 0 {name=CP6[63:0] model=cap_mim_m3_1 W=2.19 L=2.19 MF=1 spiceprefix=X}
C {lab_pin.sym} 1060 -330 0 0 {name=l145 lab=OUTP}
C {lab_pin.sym} 1060 -270 0 0 {name=l146 lab=P6}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -150 0 0 {name=MS6 W=147.2 L=0.15 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -180 0 0 {name=l147 lab=P6}
C {lab_pin.sym} 1040 -150 0 0 {name=l148 lab=T6}
C {lab_pin.sym} 1080 -120 0 0 {name=l149 lab=N6}
C {lab_pin.sym} 1080 -150 2 0 {name=l150 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 0 0 0 {name=CN6[63:0] model=cap_mim_m3_1 W=2.19 L=2.19 MF=1 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l151 lab=OUTN}
C {lab_pin.sym} 1060 30 0 0 {name=l152 lab=N6}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -300 0 0 {name=MPD6 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -330 0 0 {name=l153 lab=P6}
C {lab_pin.sym} 1140 -300 0 0 {name=l154 lab=T6}
C {lab_pin.sym} 1180 -270 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 1180 -300 2 0 {name=l156 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -150 0 0 {name=MPU6 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -180 0 0 {name=l157 lab=VDD}
C {lab_pin.sym} 1140 -150 0 0 {name=l158 lab=T6}
C {lab_pin.sym} 1180 -120 0 0 {name=l159 lab=P6}
C {lab_pin.sym} 1180 -150 2 0 {name=l160 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1160 100 0 0 {name=MND6 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 70 0 0 {name=l161 lab=N6}
C {lab_pin.sym} 1140 100 0 0 {name=l162 lab=T6}
C {lab_pin.sym} 1180 130 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 1180 100 2 0 {name=l164 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1160 250 0 0 {name=MNU6 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 220 0 0 {name=l165 lab=VDD}
C {lab_pin.sym} 1140 250 0 0 {name=l166 lab=T6}
C {lab_pin.sym} 1180 280 0 0 {name=l167 lab=N6}
C {lab_pin.sym} 1180 250 2 0 {name=l168 lab=VDD}
