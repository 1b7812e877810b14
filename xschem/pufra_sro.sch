v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cross-coupled pair, 4 x 100u a side for a common-centroid quad} -300 -420 0 0 0.25 0.25 {}
T {W 400u a side keeps gm/Id at 18.4 for a 0.85 mA tail at ss_hot
(twice critical), WL 60 um2 a side gives sigma(dVth) of 0.85 mV} -300 -380 0 0 0.2 0.2 {}
T {tank MIM, two mirrored halves, 2 x 0.65 pF (18.71u x 16.96u). Set with the trim
bank extracted, so that code 0 reaches 931.7 MHz at ss_cold and code 127 falls to
896.6 MHz at ff_cold; 915 MHz at tt is then code 51 (Q on, tail code 32, 12 nH)} 500 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -260 -200 0 0 {name=MA1 W=100 L=0.15 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -240 -230 0 0 {name=l1 lab=OUTP}
C {lab_pin.sym} -280 -200 0 0 {name=l2 lab=OUTN}
C {lab_pin.sym} -240 -170 0 0 {name=l3 lab=TAIL}
C {lab_pin.sym} -240 -200 2 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 -200 0 0 {name=MA2 W=100 L=0.15 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -230 0 0 {name=l5 lab=OUTP}
C {lab_pin.sym} -120 -200 0 0 {name=l6 lab=OUTN}
C {lab_pin.sym} -80 -170 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} -80 -200 2 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 60 -200 0 0 {name=MA3 W=100 L=0.15 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -230 0 0 {name=l9 lab=OUTP}
C {lab_pin.sym} 40 -200 0 0 {name=l10 lab=OUTN}
C {lab_pin.sym} 80 -170 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 80 -200 2 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 220 -200 0 0 {name=MA4 W=100 L=0.15 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 -230 0 0 {name=l13 lab=OUTP}
C {lab_pin.sym} 200 -200 0 0 {name=l14 lab=OUTN}
C {lab_pin.sym} 240 -170 0 0 {name=l15 lab=TAIL}
C {lab_pin.sym} 240 -200 2 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -260 0 0 0 {name=MB1 W=100 L=0.15 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -240 -30 0 0 {name=l17 lab=OUTN}
C {lab_pin.sym} -280 0 0 0 {name=l18 lab=OUTP}
C {lab_pin.sym} -240 30 0 0 {name=l19 lab=TAIL}
C {lab_pin.sym} -240 0 2 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 0 0 0 {name=MB2 W=100 L=0.15 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -30 0 0 {name=l21 lab=OUTN}
C {lab_pin.sym} -120 0 0 0 {name=l22 lab=OUTP}
C {lab_pin.sym} -80 30 0 0 {name=l23 lab=TAIL}
C {lab_pin.sym} -80 0 2 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 60 0 0 0 {name=MB3 W=100 L=0.15 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -30 0 0 {name=l25 lab=OUTN}
C {lab_pin.sym} 40 0 0 0 {name=l26 lab=OUTP}
C {lab_pin.sym} 80 30 0 0 {name=l27 lab=TAIL}
C {lab_pin.sym} 80 0 2 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 220 0 0 0 {name=MB4 W=100 L=0.15 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=l29 lab=OUTN}
C {lab_pin.sym} 200 0 0 0 {name=l30 lab=OUTP}
C {lab_pin.sym} 240 30 0 0 {name=l31 lab=TAIL}
C {lab_pin.sym} 240 0 2 0 {name=l32 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 -200 0 0 {name=C1 model=cap_mim_m3_1 W=18.71 L=16.96 MF=1 spiceprefix=X}
C {lab_pin.sym} 540 -230 0 0 {name=l33 lab=OUTP}
C {lab_pin.sym} 540 -170 0 0 {name=l34 lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 -200 0 0 {name=C2 model=cap_mim_m3_1 W=18.71 L=16.96 MF=1 spiceprefix=X}
C {lab_pin.sym} 680 -230 0 0 {name=l35 lab=OUTN}
C {lab_pin.sym} 680 -170 0 0 {name=l36 lab=OUTP}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=OUTP}
C {iopin.sym} -400 -470 0 0 {name=p2 lab=OUTN}
C {iopin.sym} -400 -440 0 0 {name=p3 lab=TAIL}
C {iopin.sym} -400 -410 0 0 {name=p4 lab=VSS}
