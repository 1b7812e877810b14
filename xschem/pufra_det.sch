v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {IDET diode, 4 uA, as long as the sinks} -300 180 0 0 0.2 0.2 {}
T {sinks, 4 uA on ENV and 8 uA on ENVREF
L = 4 um, so their current mismatch adds little to ENV - ENVREF} -100 180 0 0 0.2 0.2 {}
T {followers on the tank nodes, 30/0.5 um at 2 uA each
in weak inversion, where a follower pair rectifies hardest:
30 mV of saturated envelope at ff_cold, code 14 (decision bench),
and 0.75 mV sigma of ENV - ENVREF with the replica (level bench)} -100 -300 0 0 0.2 0.2 {}
T {idle replica, gates on VDD, two devices of twice the width on twice the current
ENVREF carries the followers' current density when quiet, with half their offset} 300 -250 0 0 0.2 0.2 {}
T {hold capacitors, 54 fF} 500 180 0 0 0.2 0.2 {}
T {route to the integrator, estimate} 700 -20 0 0 0.2 0.2 {}
T {clear while RST is high: each node sinks twice its own current more.
Shorting ENV to ENVREF would not pull the pair down, because only the sinks
discharge a follower output. Both nodes are treated alike, so they come back
together after RST and ENV - ENVREF returns to the offset before Q rises} 900 180 0 0 0.2 0.2 {}
T {followers, replica and sinks to be drawn common centroid} -100 -380 0 0 0.2 0.2 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=OUTP}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=OUTN}
C {opin.sym} -200 -400 0 0 {name=p3 lab=ENV}
C {opin.sym} -200 -370 0 0 {name=p4 lab=ENVREF}
C {ipin.sym} -400 -340 0 0 {name=p5 lab=IDET}
C {ipin.sym} -400 -310 0 0 {name=p8 lab=RST}
C {iopin.sym} -400 -280 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -250 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -300 100 0 0 {name=M1 W=8 L=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 70 0 0 {name=lM1d lab=IDET}
C {lab_pin.sym} -320 100 0 0 {name=lM1g lab=IDET}
C {lab_pin.sym} -280 130 0 0 {name=lM1s lab=VSS}
C {lab_pin.sym} -280 100 2 0 {name=lM1b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 100 0 0 {name=M2 W=8 L=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 70 0 0 {name=lM2d lab=ENV}
C {lab_pin.sym} -120 100 0 0 {name=lM2g lab=IDET}
C {lab_pin.sym} -80 130 0 0 {name=lM2s lab=VSS}
C {lab_pin.sym} -80 100 2 0 {name=lM2b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M3 W=16 L=4 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=lM3d lab=ENVREF}
C {lab_pin.sym} 280 100 0 0 {name=lM3g lab=IDET}
C {lab_pin.sym} 320 130 0 0 {name=lM3s lab=VSS}
C {lab_pin.sym} 320 100 2 0 {name=lM3b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 -150 0 0 {name=M4 W=30 L=0.5 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -180 0 0 {name=lM4d lab=VDD}
C {lab_pin.sym} -120 -150 0 0 {name=lM4g lab=OUTP}
C {lab_pin.sym} -80 -120 0 0 {name=lM4s lab=ENV}
C {lab_pin.sym} -80 -150 2 0 {name=lM4b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 -150 0 0 {name=M5 W=30 L=0.5 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -180 0 0 {name=lM5d lab=VDD}
C {lab_pin.sym} 80 -150 0 0 {name=lM5g lab=OUTN}
C {lab_pin.sym} 120 -120 0 0 {name=lM5s lab=ENV}
C {lab_pin.sym} 120 -150 2 0 {name=lM5b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -150 0 0 {name=M6 W=60 L=0.5 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -180 0 0 {name=lM6d lab=VDD}
C {lab_pin.sym} 280 -150 0 0 {name=lM6g lab=VDD}
C {lab_pin.sym} 320 -120 0 0 {name=lM6s lab=ENVREF}
C {lab_pin.sym} 320 -150 2 0 {name=lM6b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 -150 0 0 {name=M7 W=60 L=0.5 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -180 0 0 {name=lM7d lab=VDD}
C {lab_pin.sym} 480 -150 0 0 {name=lM7g lab=VDD}
C {lab_pin.sym} 520 -120 0 0 {name=lM7s lab=ENVREF}
C {lab_pin.sym} 520 -150 2 0 {name=lM7b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=M8 W=16 L=4 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=lM8d lab=CLRP}
C {lab_pin.sym} 880 100 0 0 {name=lM8g lab=IDET}
C {lab_pin.sym} 920 130 0 0 {name=lM8s lab=VSS}
C {lab_pin.sym} 920 100 2 0 {name=lM8b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -20 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -50 0 0 {name=lM9d lab=ENV}
C {lab_pin.sym} 880 -20 0 0 {name=lM9g lab=RST}
C {lab_pin.sym} 920 10 0 0 {name=lM9s lab=CLRP}
C {lab_pin.sym} 920 -20 2 0 {name=lM9b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=M10 W=32 L=4 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 70 0 0 {name=lM10d lab=CLRN}
C {lab_pin.sym} 1080 100 0 0 {name=lM10g lab=IDET}
C {lab_pin.sym} 1120 130 0 0 {name=lM10s lab=VSS}
C {lab_pin.sym} 1120 100 2 0 {name=lM10b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -20 0 0 {name=M11 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -50 0 0 {name=lM11d lab=ENVREF}
C {lab_pin.sym} 1080 -20 0 0 {name=lM11g lab=RST}
C {lab_pin.sym} 1120 10 0 0 {name=lM11s lab=CLRN}
C {lab_pin.sym} 1120 -20 2 0 {name=lM11b lab=VSS}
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
