v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {quench switch, shared by every unit, 16 fingers of 6u. It runs
saturated with its gate at VDD, so it is kept narrow: 125 mV of Vds
against 94 mV of Vdsat at ss_cold, code 42, and the units keep 0.64 V at full scale.
While Q is low the units pull Y to VSS, so no node is left
high to dump charge into TAIL when QS rises} -560 -620 0 0 0.2 0.2 {}
T {reference diode, 20 uA, W 1.82u = 20/22 of a unit,
over a replica of the bit switch with its gate at VDD} -760 -460 0 0 0.2 0.2 {}
T {IDAC decoupling 1.9 pF. Y steps by about 1 V at turn-on and the
units' channel charge leaves through their gates, so the tail current
overshoots by about 15 % at tt (21 % at ff_cold) and settles in 20 ns} -760 -80 0 0 0.2 0.2 {}
T {unit 2u/0.5u, 22 uA, 22/20 of the reference. Kept small because
its gate charge sets the overshoot; 1 um2 still averages well in the bits} -440 -340 0 0 0.2 0.2 {}
T {base: 4 units, 88 uA. With the pair at gm/Id 18 (ss_hot)
this puts the critical codes near 6 to 16} -440 -300 0 0 0.2 0.2 {}
T {bit k: 2^k units, each its own instance} -40 -340 0 0 0.2 0.2 {}
T {bit switches in the unit sources, 3u/0.15u a unit, about 7 mV
at 22 uA. D moves only while Q is low} -40 -60 0 0 0.2 0.2 {}
T {Q shaping, two RC stages of about 10 and 8 ns; C2 makes up for MQ's gate. The units turn on
while QS crosses roughly 0.45 to 0.85 V, so the tail current edge
is 5.8 ns at tt (3 to 11 ns over the corners), 13 ns after Q} 1040 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -700 -200 0 0 {name=CR model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {lab_pin.sym} -700 -230 0 0 {name=l1 lab=IDAC}
C {lab_pin.sym} -700 -170 0 0 {name=l2 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -600 -200 0 0 {name=MR W=1.82 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -230 0 0 {name=l3 lab=IDAC}
C {lab_pin.sym} -620 -200 0 0 {name=l4 lab=IDAC}
C {lab_pin.sym} -580 -170 0 0 {name=l5 lab=SR}
C {lab_pin.sym} -580 -200 2 0 {name=l6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -600 -100 0 0 {name=MRS W=2.73 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -130 0 0 {name=l7 lab=SR}
C {lab_pin.sym} -620 -100 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} -580 -70 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} -580 -100 2 0 {name=l10 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -400 -500 0 0 {name=MQ W=96 L=0.15 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -530 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} -420 -500 0 0 {name=l12 lab=QS}
C {lab_pin.sym} -380 -470 0 0 {name=l13 lab=Y}
C {lab_pin.sym} -380 -500 2 0 {name=l14 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -400 -200 0 0 {name=MUB[3:0] W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -230 0 0 {name=l15 lab=Y}
C {lab_pin.sym} -420 -200 0 0 {name=l16 lab=IDAC}
C {lab_pin.sym} -380 -170 0 0 {name=l17 lab=SB}
C {lab_pin.sym} -380 -200 2 0 {name=l18 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -400 -100 0 0 {name=MSB W=12 L=0.15 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -130 0 0 {name=l19 lab=SB}
C {lab_pin.sym} -420 -100 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} -380 -70 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} -380 -100 2 0 {name=l22 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 -200 0 0 {name=MU0 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -230 0 0 {name=l23 lab=Y}
C {lab_pin.sym} -220 -200 0 0 {name=l24 lab=IDAC}
C {lab_pin.sym} -180 -170 0 0 {name=l25 lab=S0}
C {lab_pin.sym} -180 -200 2 0 {name=l26 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 -100 0 0 {name=MS0 W=3 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -130 0 0 {name=l27 lab=S0}
C {lab_pin.sym} -220 -100 0 0 {name=l28 lab=D0}
C {lab_pin.sym} -180 -70 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} -180 -100 2 0 {name=l30 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MU1[1:0] W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l31 lab=Y}
C {lab_pin.sym} -20 -200 0 0 {name=l32 lab=IDAC}
C {lab_pin.sym} 20 -170 0 0 {name=l33 lab=S1}
C {lab_pin.sym} 20 -200 2 0 {name=l34 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MS1 W=6 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l35 lab=S1}
C {lab_pin.sym} -20 -100 0 0 {name=l36 lab=D1}
C {lab_pin.sym} 20 -70 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 20 -100 2 0 {name=l38 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MU2[3:0] W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l39 lab=Y}
C {lab_pin.sym} 180 -200 0 0 {name=l40 lab=IDAC}
C {lab_pin.sym} 220 -170 0 0 {name=l41 lab=S2}
C {lab_pin.sym} 220 -200 2 0 {name=l42 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MS2 W=12 L=0.15 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=l43 lab=S2}
C {lab_pin.sym} 180 -100 0 0 {name=l44 lab=D2}
C {lab_pin.sym} 220 -70 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 220 -100 2 0 {name=l46 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=MU3[7:0] W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l47 lab=Y}
C {lab_pin.sym} 380 -200 0 0 {name=l48 lab=IDAC}
C {lab_pin.sym} 420 -170 0 0 {name=l49 lab=S3}
C {lab_pin.sym} 420 -200 2 0 {name=l50 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MS3 W=24 L=0.15 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l51 lab=S3}
C {lab_pin.sym} 380 -100 0 0 {name=l52 lab=D3}
C {lab_pin.sym} 420 -70 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 420 -100 2 0 {name=l54 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=MU4[15:0] W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l55 lab=Y}
C {lab_pin.sym} 580 -200 0 0 {name=l56 lab=IDAC}
C {lab_pin.sym} 620 -170 0 0 {name=l57 lab=S4}
C {lab_pin.sym} 620 -200 2 0 {name=l58 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MS4 W=48 L=0.15 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l59 lab=S4}
C {lab_pin.sym} 580 -100 0 0 {name=l60 lab=D4}
C {lab_pin.sym} 620 -70 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 620 -100 2 0 {name=l62 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=MU5[31:0] W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l63 lab=Y}
C {lab_pin.sym} 780 -200 0 0 {name=l64 lab=IDAC}
C {lab_pin.sym} 820 -170 0 0 {name=l65 lab=S5}
C {lab_pin.sym} 820 -200 2 0 {name=l66 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MS5 W=96 L=0.15 nf=24 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=l67 lab=S5}
C {lab_pin.sym} 780 -100 0 0 {name=l68 lab=D5}
C {lab_pin.sym} 820 -70 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 820 -100 2 0 {name=l70 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1080 -400 0 0 {name=R1 W=0.35 L=26 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1080 -430 0 0 {name=l71 lab=Q}
C {lab_pin.sym} 1080 -370 0 0 {name=l72 lab=QA}
C {lab_pin.sym} 1060 -400 0 0 {name=l73 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -400 0 0 {name=C1 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -430 0 0 {name=l74 lab=QA}
C {lab_pin.sym} 1200 -370 0 0 {name=l75 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1080 -260 0 0 {name=R2 W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1080 -290 0 0 {name=l76 lab=QA}
C {lab_pin.sym} 1080 -230 0 0 {name=l77 lab=QS}
C {lab_pin.sym} 1060 -260 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -260 0 0 {name=C2 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -290 0 0 {name=l79 lab=QS}
C {lab_pin.sym} 1200 -230 0 0 {name=l80 lab=VSS}
C {iopin.sym} -900 -900 0 0 {name=p1 lab=TAIL}
C {iopin.sym} -900 -870 0 0 {name=p2 lab=IDAC}
C {ipin.sym} -900 -840 0 0 {name=p3 lab=D0}
C {ipin.sym} -900 -810 0 0 {name=p4 lab=D1}
C {ipin.sym} -900 -780 0 0 {name=p5 lab=D2}
C {ipin.sym} -900 -750 0 0 {name=p6 lab=D3}
C {ipin.sym} -900 -720 0 0 {name=p7 lab=D4}
C {ipin.sym} -900 -690 0 0 {name=p8 lab=D5}
C {ipin.sym} -900 -660 0 0 {name=p9 lab=Q}
C {iopin.sym} -900 -630 0 0 {name=p10 lab=VDD}
C {iopin.sym} -900 -600 0 0 {name=p11 lab=VSS}
