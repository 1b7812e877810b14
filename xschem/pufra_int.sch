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
T {level detector output CO, an inverter to rail-to-rail TRIG} 500 -400 0 0 0.2 0.2 {}
T {NOR of TRIG and STROBE drives the INTP side (TRIGB),
series PMOS at twice the inverter's width} 700 -420 0 0 0.2 0.2 {}
T {steering pair: the whole 5 uA goes to INTN while the envelope
is above the level and to INTP otherwise, so INTP - INTN counts
time above the level and not the envelope's height.
Both gates are low while STROBE is high} 300 -120 0 0 0.2 0.2 {}
T {integrating capacitors, 0.98 pF each} 700 180 0 0 0.2 0.2 {}
T {reset to VDD while RST is high} 1100 -400 0 0 0.2 0.2 {}
T {route to the comparator, estimate} 1100 180 0 0 0.2 0.2 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=ENV}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=ENVREF}
C {opin.sym} -200 -600 0 0 {name=p3 lab=INTP}
C {opin.sym} -200 -570 0 0 {name=p4 lab=INTN}
C {ipin.sym} -400 -540 0 0 {name=p5 lab=RST}
C {ipin.sym} -300 -540 0 0 {name=p10 lab=STROBE}
C {ipin.sym} -300 -510 0 0 {name=p11 lab=CALM}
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
C {sky130_fd_pr/pfet_01v8.sym} 700 -320 0 0 {name=M12 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -350 0 0 {name=lM12d lab=VDD}
C {lab_pin.sym} 680 -320 0 0 {name=lM12g lab=TRIG}
C {lab_pin.sym} 720 -290 0 0 {name=lM12s lab=NORP}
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
C {lab_pin.sym} 280 -20 0 0 {name=lM14g lab=STEERN}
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
C {sky130_fd_pr/pfet_01v8.sym} 700 -560 0 0 {name=M20 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -590 0 0 {name=lM20d lab=NORP}
C {lab_pin.sym} 680 -560 0 0 {name=lM20g lab=STROBE}
C {lab_pin.sym} 720 -530 0 0 {name=lM20s lab=TRIGB}
C {lab_pin.sym} 720 -560 2 0 {name=lM20b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 850 -200 0 0 {name=M21 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 -230 0 0 {name=lM21d lab=TRIGB}
C {lab_pin.sym} 830 -200 0 0 {name=lM21g lab=STROBE}
C {lab_pin.sym} 870 -170 0 0 {name=lM21s lab=VSS}
C {lab_pin.sym} 870 -200 2 0 {name=lM21b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -320 0 0 {name=M22 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -350 0 0 {name=lM22d lab=VDD}
C {lab_pin.sym} 880 -320 0 0 {name=lM22g lab=TRIG}
C {lab_pin.sym} 920 -290 0 0 {name=lM22s lab=TRIGI}
C {lab_pin.sym} 920 -320 2 0 {name=lM22b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=M23 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -230 0 0 {name=lM23d lab=TRIGI}
C {lab_pin.sym} 880 -200 0 0 {name=lM23g lab=TRIG}
C {lab_pin.sym} 920 -170 0 0 {name=lM23s lab=VSS}
C {lab_pin.sym} 920 -200 2 0 {name=lM23b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -560 0 0 {name=M24 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -590 0 0 {name=lM24d lab=VDD}
C {lab_pin.sym} 980 -560 0 0 {name=lM24g lab=TRIGI}
C {lab_pin.sym} 1020 -530 0 0 {name=lM24s lab=NORN}
C {lab_pin.sym} 1020 -560 2 0 {name=lM24b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -460 0 0 {name=M25 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -490 0 0 {name=lM25d lab=NORN}
C {lab_pin.sym} 980 -460 0 0 {name=lM25g lab=STROBE}
C {lab_pin.sym} 1020 -430 0 0 {name=lM25s lab=STEERN}
C {lab_pin.sym} 1020 -460 2 0 {name=lM25b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -80 0 0 {name=M26 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -110 0 0 {name=lM26d lab=STEERN}
C {lab_pin.sym} 980 -80 0 0 {name=lM26g lab=TRIGI}
C {lab_pin.sym} 1020 -50 0 0 {name=lM26s lab=VSS}
C {lab_pin.sym} 1020 -80 2 0 {name=lM26b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1150 -80 0 0 {name=M27 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1170 -110 0 0 {name=lM27d lab=STEERN}
C {lab_pin.sym} 1130 -80 0 0 {name=lM27g lab=STROBE}
C {lab_pin.sym} 1170 -50 0 0 {name=lM27s lab=VSS}
C {lab_pin.sym} 1170 -80 2 0 {name=lM27b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 -20 0 0 {name=M28 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -50 0 0 {name=lM28d lab=VDD}
C {lab_pin.sym} 80 -20 0 0 {name=lM28g lab=STROBE}
C {lab_pin.sym} 120 10 0 0 {name=lM28s lab=SS}
C {lab_pin.sym} 120 -20 2 0 {name=lM28b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=M29 W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=lM29d lab=INTN}
C {lab_pin.sym} 880 300 0 0 {name=lM29g lab=CALM}
C {lab_pin.sym} 920 330 0 0 {name=lM29s lab=CALMS}
C {lab_pin.sym} 920 300 2 0 {name=lM29b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 450 0 0 {name=M30 W=2 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 420 0 0 {name=lM30d lab=CALMS}
C {lab_pin.sym} 880 450 0 0 {name=lM30g lab=ITH}
C {lab_pin.sym} 920 480 0 0 {name=lM30s lab=CS6}
C {lab_pin.sym} 920 450 2 0 {name=lM30b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1050 450 0 0 {name=M31 W=2 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 420 0 0 {name=lM31d lab=CS6}
C {lab_pin.sym} 1030 450 0 0 {name=lM31g lab=ITH}
C {lab_pin.sym} 1070 480 0 0 {name=lM31s lab=CS5}
C {lab_pin.sym} 1070 450 2 0 {name=lM31b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 450 0 0 {name=M32 W=2 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 420 0 0 {name=lM32d lab=CS5}
C {lab_pin.sym} 1180 450 0 0 {name=lM32g lab=ITH}
C {lab_pin.sym} 1220 480 0 0 {name=lM32s lab=CS4}
C {lab_pin.sym} 1220 450 2 0 {name=lM32b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1350 450 0 0 {name=M33 W=2 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 420 0 0 {name=lM33d lab=CS4}
C {lab_pin.sym} 1330 450 0 0 {name=lM33g lab=ITH}
C {lab_pin.sym} 1370 480 0 0 {name=lM33s lab=CS3}
C {lab_pin.sym} 1370 450 2 0 {name=lM33b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 450 0 0 {name=M34 W=2 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 420 0 0 {name=lM34d lab=CS3}
C {lab_pin.sym} 1480 450 0 0 {name=lM34g lab=ITH}
C {lab_pin.sym} 1520 480 0 0 {name=lM34s lab=CS2}
C {lab_pin.sym} 1520 450 2 0 {name=lM34b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1650 450 0 0 {name=M35 W=2 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1670 420 0 0 {name=lM35d lab=CS2}
C {lab_pin.sym} 1630 450 0 0 {name=lM35g lab=ITH}
C {lab_pin.sym} 1670 480 0 0 {name=lM35s lab=CS1}
C {lab_pin.sym} 1670 450 2 0 {name=lM35b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 450 0 0 {name=M36 W=2 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 420 0 0 {name=lM36d lab=CS1}
C {lab_pin.sym} 1780 450 0 0 {name=lM36g lab=ITH}
C {lab_pin.sym} 1820 480 0 0 {name=lM36s lab=VSS}
C {lab_pin.sym} 1820 450 2 0 {name=lM36b lab=VSS}
T {NOR of TRIGI and STROBE drives the INTN side (STEERN).
STEERN follows TRIG one gate after TRIGB, so the pair breaks before
it makes as TRIG rises and overlaps for one gate as it falls} 900 -620 0 0 0.2 0.2 {}
T {Hold: while STROBE is high both steering gates are low and the tail
flows into VDD through M28, the pair's own size, so the tail mirror stays
in saturation and a TRIG edge during the decision moves neither side.
Switching the tail off instead would leave SS to float on whichever side conducts} -150 -80 0 0 0.2 0.2 {}
T {CALM sink on INTN while CALM is high, about 0.13 uA for a 2.5 ns shift.
Seven units of ITH's diode in series give 1/7 of ITH and track it over the
corners, where a single long or narrow device moved 15 to 20 percent.
The shift goes as 17.5 ns over the count of units, and the top unit's width W
trims it (each unit adds 2/W to the count). The shift's sigma is about 5 percent} 900 530 0 0 0.2 0.2 {}
T {CALM switch, long, so that it leaks a few pA when off} 900 220 0 0 0.2 0.2 {}
