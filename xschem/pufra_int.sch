v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {IINT diode, 2 uA} -300 180 0 0 0.2 0.2 {}
T {steered current 5 uA
about 10 mV a nanosecond of trigger time on 1 pF} -100 180 0 0 0.2 0.2 {}
T {level detector tail 12 uA
CO has to slew at the small overdrive of the low codes} 100 180 0 0 0.2 0.2 {}
T {ITH diode, 1 uA} 300 180 0 0 0.2 0.2 {}
T {offset sink on INTP, 1.8 uA
The low level holds TRIG about 20 ns longer after Q falls,
so the zero moves earlier to keep the search on its former codes} 500 180 0 0 0.2 0.2 {}
T {ENV device 5/6 the width of ENVREF's, so CO falls once ENV is 5.2 to 7.3 mV
above ENVREF over the corners, a quarter of the saturated envelope at ff_cold, code 14.
Long pair and mirror hold the level's sigma near 1.1 mV with the followers included.
A longer mirror was slower and fired near saturation. Pair and mirror to be drawn
common centroid} -100 -450 0 0 0.2 0.2 {}
T {level detector output CO, two inverters to rail-to-rail
TRIG and TRIGB} 500 -400 0 0 0.2 0.2 {}
T {steering pair: the whole 5 uA goes to INTN while the envelope
is above the level and to INTP otherwise, so INTP - INTN counts
time above the level and not the envelope's height} 300 -120 0 0 0.2 0.2 {}
T {integrating capacitors, 0.98 pF each} 700 180 0 0 0.2 0.2 {}
T {reset to VDD while RST is high} 1100 -400 0 0 0.2 0.2 {}
T {route to the comparator, estimate} 1100 180 0 0 0.2 0.2 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=ENV}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=ENVREF}
C {opin.sym} -200 -600 0 0 {name=p3 lab=INTP}
C {opin.sym} -200 -570 0 0 {name=p4 lab=INTN}
C {ipin.sym} -400 -540 0 0 {name=p5 lab=RST}
C {ipin.sym} -400 -510 0 0 {name=p6 lab=ITH}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=IINT}
C {iopin.sym} -400 -450 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 -420 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -300 100 0 0 {name=M1 W=4 L=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 70 0 0 {name=lM1d lab=IINT}
C {lab_pin.sym} -320 100 0 0 {name=lM1g lab=IINT}
C {lab_pin.sym} -280 130 0 0 {name=lM1s lab=VSS}
C {lab_pin.sym} -280 100 2 0 {name=lM1b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 100 0 0 {name=M2 W=10 L=2 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 70 0 0 {name=lM2d lab=SS}
C {lab_pin.sym} -120 100 0 0 {name=lM2g lab=IINT}
C {lab_pin.sym} -80 130 0 0 {name=lM2s lab=VSS}
C {lab_pin.sym} -80 100 2 0 {name=lM2b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=M3 W=24 L=2 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=lM3d lab=CT}
C {lab_pin.sym} 80 100 0 0 {name=lM3g lab=IINT}
C {lab_pin.sym} 120 130 0 0 {name=lM3s lab=VSS}
C {lab_pin.sym} 120 100 2 0 {name=lM3b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M4 W=2 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=lM4d lab=ITH}
C {lab_pin.sym} 280 100 0 0 {name=lM4g lab=ITH}
C {lab_pin.sym} 320 130 0 0 {name=lM4s lab=VSS}
C {lab_pin.sym} 320 100 2 0 {name=lM4b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=M5 W=3.6 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 70 0 0 {name=lM5d lab=INTP}
C {lab_pin.sym} 480 100 0 0 {name=lM5g lab=ITH}
C {lab_pin.sym} 520 130 0 0 {name=lM5s lab=VSS}
C {lab_pin.sym} 520 100 2 0 {name=lM5b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 -200 0 0 {name=M6 W=20 L=3 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -230 0 0 {name=lM6d lab=CO}
C {lab_pin.sym} -120 -200 0 0 {name=lM6g lab=ENV}
C {lab_pin.sym} -80 -170 0 0 {name=lM6s lab=CT}
C {lab_pin.sym} -80 -200 2 0 {name=lM6b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 -200 0 0 {name=M7 W=24 L=3 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -230 0 0 {name=lM7d lab=CD}
C {lab_pin.sym} 80 -200 0 0 {name=lM7g lab=ENVREF}
C {lab_pin.sym} 120 -170 0 0 {name=lM7s lab=CT}
C {lab_pin.sym} 120 -200 2 0 {name=lM7b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -100 -320 0 0 {name=M8 W=12 L=4 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -350 0 0 {name=lM8d lab=VDD}
C {lab_pin.sym} -120 -320 0 0 {name=lM8g lab=CD}
C {lab_pin.sym} -80 -290 0 0 {name=lM8s lab=CO}
C {lab_pin.sym} -80 -320 2 0 {name=lM8b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 -320 0 0 {name=M9 W=12 L=4 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -350 0 0 {name=lM9d lab=VDD}
C {lab_pin.sym} 80 -320 0 0 {name=lM9g lab=CD}
C {lab_pin.sym} 120 -290 0 0 {name=lM9s lab=CD}
C {lab_pin.sym} 120 -320 2 0 {name=lM9b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 -320 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -350 0 0 {name=lM10d lab=VDD}
C {lab_pin.sym} 480 -320 0 0 {name=lM10g lab=CO}
C {lab_pin.sym} 520 -290 0 0 {name=lM10s lab=TRIG}
C {lab_pin.sym} 520 -320 2 0 {name=lM10b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=M11 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -230 0 0 {name=lM11d lab=TRIG}
C {lab_pin.sym} 480 -200 0 0 {name=lM11g lab=CO}
C {lab_pin.sym} 520 -170 0 0 {name=lM11s lab=VSS}
C {lab_pin.sym} 520 -200 2 0 {name=lM11b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 -320 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -350 0 0 {name=lM12d lab=VDD}
C {lab_pin.sym} 680 -320 0 0 {name=lM12g lab=TRIG}
C {lab_pin.sym} 720 -290 0 0 {name=lM12s lab=TRIGB}
C {lab_pin.sym} 720 -320 2 0 {name=lM12b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 -200 0 0 {name=M13 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -230 0 0 {name=lM13d lab=TRIGB}
C {lab_pin.sym} 680 -200 0 0 {name=lM13g lab=TRIG}
C {lab_pin.sym} 720 -170 0 0 {name=lM13s lab=VSS}
C {lab_pin.sym} 720 -200 2 0 {name=lM13b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -20 0 0 {name=M14 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -50 0 0 {name=lM14d lab=INTN}
C {lab_pin.sym} 280 -20 0 0 {name=lM14g lab=TRIG}
C {lab_pin.sym} 320 10 0 0 {name=lM14s lab=SS}
C {lab_pin.sym} 320 -20 2 0 {name=lM14b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 -20 0 0 {name=M15 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -50 0 0 {name=lM15d lab=INTP}
C {lab_pin.sym} 480 -20 0 0 {name=lM15g lab=TRIGB}
C {lab_pin.sym} 520 10 0 0 {name=lM15s lab=SS}
C {lab_pin.sym} 520 -20 2 0 {name=lM15b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 100 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 70 0 0 {name=l25 lab=INTP}
C {lab_pin.sym} 700 130 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 100 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 70 0 0 {name=l27 lab=INTN}
C {lab_pin.sym} 800 130 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -320 0 0 {name=M16 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -350 0 0 {name=lM16d lab=VDD}
C {lab_pin.sym} 1080 -320 0 0 {name=lM16g lab=RSTB}
C {lab_pin.sym} 1120 -290 0 0 {name=lM16s lab=INTP}
C {lab_pin.sym} 1120 -320 2 0 {name=lM16b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -320 0 0 {name=M17 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -350 0 0 {name=lM17d lab=VDD}
C {lab_pin.sym} 1280 -320 0 0 {name=lM17g lab=RSTB}
C {lab_pin.sym} 1320 -290 0 0 {name=lM17s lab=INTN}
C {lab_pin.sym} 1320 -320 2 0 {name=lM17b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -320 0 0 {name=M18 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -350 0 0 {name=lM18d lab=VDD}
C {lab_pin.sym} 1480 -320 0 0 {name=lM18g lab=RST}
C {lab_pin.sym} 1520 -290 0 0 {name=lM18s lab=RSTB}
C {lab_pin.sym} 1520 -320 2 0 {name=lM18b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -200 0 0 {name=M19 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 0 {name=lM19d lab=RSTB}
C {lab_pin.sym} 1480 -200 0 0 {name=lM19g lab=RST}
C {lab_pin.sym} 1520 -170 0 0 {name=lM19s lab=VSS}
C {lab_pin.sym} 1520 -200 2 0 {name=lM19b lab=VSS}
C {capa.sym} 1100 150 0 0 {name=C3 value=10f m=1}
C {lab_pin.sym} 1100 120 0 0 {name=l45 lab=INTP}
C {lab_pin.sym} 1100 180 0 0 {name=l46 lab=VSS}
C {capa.sym} 1200 150 0 0 {name=C4 value=10f m=1}
C {lab_pin.sym} 1200 120 0 0 {name=l47 lab=INTN}
C {lab_pin.sym} 1200 180 0 0 {name=l48 lab=VSS}
