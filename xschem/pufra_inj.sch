v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {termination, 2 x 101 ohm in parallel (5.73u x 0.5u),
S11 stays under -20 dB over the res corners} -560 -520 0 0 0.2 0.2 {}
T {DC block 1.6 pF, 6x the gate load,
so about 90 % of RFIN reaches the gate} -360 -520 0 0 0.2 0.2 {}
T {gate bias, 41 kohm, 2.5 MHz corner with the DC block} -160 -400 0 0 0.2 0.2 {}
T {replica diode, 10 uA from VBI, 2 fingers of 6u} -160 -180 0 0 0.2 0.2 {}
T {VBI decoupling 1 pF keeps RF off the sink gate} -160 -80 0 0 0.2 0.2 {}
T {CS 35 fingers of 6u, 0.26 mA and gm 5.2 mS at tt;
the ratio is 17.5 in area, DIBL at the higher drain adds the rest} 120 -160 0 0 0.2 0.2 {}
T {cascodes 21 fingers of 5u, gate at VDD,
identical so OUTP and OUTN see the same drain} 120 -560 0 0 0.2 0.2 {}
T {sink: twice the CS width with 104 ohm in the source, the same
DC current as the CS at every corner within 12 %, at 2/3 of its gm} 440 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -500 -300 0 0 {name=RT1 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -500 -330 0 0 {name=l1 lab=RFIN}
C {lab_pin.sym} -500 -270 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -520 -300 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -420 -300 0 0 {name=RT2 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -420 -330 0 0 {name=l4 lab=RFIN}
C {lab_pin.sym} -420 -270 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} -440 -300 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -300 0 0 {name=CB model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {lab_pin.sym} -300 -330 0 0 {name=l7 lab=G}
C {lab_pin.sym} -300 -270 0 0 {name=l8 lab=RFIN}
C {sky130_fd_pr/res_high_po.sym} -100 -300 0 0 {name=RB W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -100 -330 0 0 {name=l9 lab=G}
C {lab_pin.sym} -100 -270 0 0 {name=l10 lab=VBI}
C {lab_pin.sym} -120 -300 0 0 {name=l11 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 -200 0 0 {name=MR W=12 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -230 0 0 {name=l12 lab=VBI}
C {lab_pin.sym} -120 -200 0 0 {name=l13 lab=VBI}
C {lab_pin.sym} -80 -170 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} -80 -200 2 0 {name=l15 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 -100 0 0 {name=CD model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} -100 -130 0 0 {name=l16 lab=VBI}
C {lab_pin.sym} -100 -70 0 0 {name=l17 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 140 -200 0 0 {name=MCS W=210 L=0.15 nf=35 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 -230 0 0 {name=l18 lab=XP}
C {lab_pin.sym} 120 -200 0 0 {name=l19 lab=G}
C {lab_pin.sym} 160 -170 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 160 -200 2 0 {name=l21 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 140 -400 0 0 {name=MCP W=105 L=0.15 nf=21 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 -430 0 0 {name=l22 lab=INJ}
C {lab_pin.sym} 120 -400 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 160 -370 0 0 {name=l24 lab=XP}
C {lab_pin.sym} 160 -400 2 0 {name=l25 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 -400 0 0 {name=MCN W=105 L=0.15 nf=21 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -430 0 0 {name=l26 lab=INJD}
C {lab_pin.sym} 440 -400 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 480 -370 0 0 {name=l28 lab=XN}
C {lab_pin.sym} 480 -400 2 0 {name=l29 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 -200 0 0 {name=MS W=420 L=0.15 nf=70 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -230 0 0 {name=l30 lab=XN}
C {lab_pin.sym} 440 -200 0 0 {name=l31 lab=VBI}
C {lab_pin.sym} 480 -170 0 0 {name=l32 lab=XS}
C {lab_pin.sym} 480 -200 2 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 480 -80 0 0 {name=RS W=5.73 L=0.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 480 -110 0 0 {name=l34 lab=XS}
C {lab_pin.sym} 480 -50 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 460 -80 0 0 {name=l36 lab=VSS}
C {ipin.sym} -700 -700 0 0 {name=p1 lab=RFIN}
C {opin.sym} -700 -670 0 0 {name=p2 lab=INJ}
C {opin.sym} -700 -640 0 0 {name=p3 lab=INJD}
C {iopin.sym} -700 -610 0 0 {name=p4 lab=VBI}
C {iopin.sym} -700 -580 0 0 {name=p5 lab=VDD}
C {iopin.sym} -700 -550 0 0 {name=p6 lab=VSS}
