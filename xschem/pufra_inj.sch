v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {termination, 2 x 127 ohm in parallel (5.73u x 0.95u),
the CG input conductance in parallel makes up the 20 mS} -560 -520 0 0 0.2 0.2 {}
T {DC block 3.2 pF, about 15x the gate load} -360 -520 0 0 0.2 0.2 {}
T {gate bias, 41 kohm, 1.2 MHz corner with the DC block} -160 -400 0 0 0.2 0.2 {}
T {replica of MCS, 14 uA from VBI, 2 fingers of 6u; its drain DR
sits where XP sits, so the 21 of area is the current ratio} -160 -180 0 0 0.2 0.2 {}
T {VBN decoupling 1 pF keeps RF off the mirror gates} -160 -80 0 0 0.2 0.2 {}
T {CS 42 fingers of 6u, 0.31 mA at tt, 21 x MR} 120 -160 0 0 0.2 0.2 {}
T {cascodes 21 fingers of 5u, identical so OUTP and OUTN see the same drain.
MCP on VM holds XP near 0.4 V whatever VDD does; MCN sits one
RA drop higher on VBI because the CG source is already 0.3 V up} 120 -560 0 0 0.2 0.2 {}
T {CG, the same 42 fingers as the CS, 0.31 mA at tt,
drives OUTN in antiphase to the CS} 440 -160 0 0 0.2 0.2 {}
T {CG DC block 6 pF, 29 ohm at 915 MHz} -360 160 0 0 0.2 0.2 {}
T {CG DC path, 32 units of RR in parallel (about 1.1 kohm)} -160 160 0 0 0.2 0.2 {}
T {MRN copies MR with its own cascode, so NR tracks DR;
MPD 5 and MPM 4 fingers fold 11.2 uA up to the replica} 140 310 0 0 0.2 0.2 {}
T {replica of MCG over one unit of RDC. MCG runs at 1.3 x MRG's
density, so it carries 0.31 mA rather than 32 x 11.2 uA} 440 460 0 0 0.2 0.2 {}
T {GC decoupling 4 pF} 680 310 0 0 0.2 0.2 {}
T {level shift: RS, one unit of RR, puts VM 0.48 V over VBN,
RA (12u) puts VBI 0.17 V over VM; 1 pF on each cascode gate} -160 480 0 0 0.2 0.2 {}
T {cascode replicas, one 5u finger at MCP's density} -160 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -500 -300 0 0 {name=RT1 W=5.73 L=0.95 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -500 -330 0 0 {name=l1 lab=RFIN}
C {lab_pin.sym} -500 -270 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -520 -300 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -420 -300 0 0 {name=RT2 W=5.73 L=0.95 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -420 -330 0 0 {name=l4 lab=RFIN}
C {lab_pin.sym} -420 -270 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} -440 -300 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -300 0 0 {name=CB model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} -300 -330 0 0 {name=l7 lab=G}
C {lab_pin.sym} -300 -270 0 0 {name=l8 lab=RFIN}
C {sky130_fd_pr/res_high_po.sym} -100 -300 0 0 {name=RB W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -100 -330 0 0 {name=l9 lab=G}
C {lab_pin.sym} -100 -270 0 0 {name=l10 lab=VBN}
C {lab_pin.sym} -120 -300 0 0 {name=l11 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 -200 0 0 {name=MR W=12 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -230 0 0 {name=l12 lab=DR}
C {lab_pin.sym} -120 -200 0 0 {name=l13 lab=VBN}
C {lab_pin.sym} -80 -170 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} -80 -200 2 0 {name=l15 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 -100 0 0 {name=CD model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} -100 -130 0 0 {name=l16 lab=VBN}
C {lab_pin.sym} -100 -70 0 0 {name=l17 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 140 -200 0 0 {name=MCS W=252 L=0.15 nf=42 mult=1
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
C {lab_pin.sym} 120 -400 0 0 {name=l23 lab=VM}
C {lab_pin.sym} 160 -370 0 0 {name=l24 lab=XP}
C {lab_pin.sym} 160 -400 2 0 {name=l25 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 100 0 0 {name=CBG model=cap_mim_m3_1 W=55 L=55 MF=1 spiceprefix=X}
C {lab_pin.sym} -300 70 0 0 {name=l26 lab=SC}
C {lab_pin.sym} -300 130 0 0 {name=l27 lab=RFIN}
C {sky130_fd_pr/res_high_po.sym} -100 100 0 0 {name=RDC W=0.35 L=34 model=res_high_po spiceprefix=X mult=32}
C {lab_pin.sym} -100 70 0 0 {name=l28 lab=SC}
C {lab_pin.sym} -100 130 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} -120 100 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 -200 0 0 {name=MCG W=252 L=0.15 nf=42 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -230 0 0 {name=l31 lab=XN}
C {lab_pin.sym} 440 -200 0 0 {name=l32 lab=GC}
C {lab_pin.sym} 480 -170 0 0 {name=l33 lab=SC}
C {lab_pin.sym} 480 -200 2 0 {name=l34 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 -400 0 0 {name=MCN W=105 L=0.15 nf=21 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -430 0 0 {name=l35 lab=INJD}
C {lab_pin.sym} 440 -400 0 0 {name=l36 lab=VBI}
C {lab_pin.sym} 480 -370 0 0 {name=l37 lab=XN}
C {lab_pin.sym} 480 -400 2 0 {name=l38 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 250 0 0 {name=MRN W=12 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 220 0 0 {name=l39 lab=NR}
C {lab_pin.sym} 180 250 0 0 {name=l40 lab=VBN}
C {lab_pin.sym} 220 280 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 220 250 2 0 {name=l42 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 50 0 0 {name=MPD W=20 L=1 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 80 0 0 {name=l43 lab=PB}
C {lab_pin.sym} 180 50 0 0 {name=l44 lab=PB}
C {lab_pin.sym} 220 20 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 220 50 2 0 {name=l46 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 460 50 0 0 {name=MPM W=16 L=1 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 80 0 0 {name=l47 lab=GC}
C {lab_pin.sym} 440 50 0 0 {name=l48 lab=PB}
C {lab_pin.sym} 480 20 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 480 50 2 0 {name=l50 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 460 250 0 0 {name=MRG W=12 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 220 0 0 {name=l51 lab=GC}
C {lab_pin.sym} 440 250 0 0 {name=l52 lab=GC}
C {lab_pin.sym} 480 280 0 0 {name=l53 lab=SR}
C {lab_pin.sym} 480 250 2 0 {name=l54 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 460 400 0 0 {name=RR W=0.35 L=34 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 460 370 0 0 {name=l55 lab=SR}
C {lab_pin.sym} 460 430 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 440 400 0 0 {name=l57 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 250 0 0 {name=CG model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 220 0 0 {name=l58 lab=GC}
C {lab_pin.sym} 700 280 0 0 {name=l59 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -100 600 0 0 {name=RS W=0.35 L=34 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -100 570 0 0 {name=l60 lab=VM}
C {lab_pin.sym} -100 630 0 0 {name=l61 lab=VBN}
C {lab_pin.sym} -120 600 0 0 {name=l62 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -100 520 0 0 {name=RA W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -100 490 0 0 {name=l63 lab=VBI}
C {lab_pin.sym} -100 550 0 0 {name=l64 lab=VM}
C {lab_pin.sym} -120 520 0 0 {name=l65 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 520 0 0 {name=CK model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 490 0 0 {name=l66 lab=VBI}
C {lab_pin.sym} 100 550 0 0 {name=l67 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 520 0 0 {name=CM model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 490 0 0 {name=l68 lab=VM}
C {lab_pin.sym} 200 550 0 0 {name=l69 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 750 0 0 {name=MRC W=5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 720 0 0 {name=l70 lab=VBN}
C {lab_pin.sym} -120 750 0 0 {name=l71 lab=VM}
C {lab_pin.sym} -80 780 0 0 {name=l72 lab=DR}
C {lab_pin.sym} -80 750 2 0 {name=l73 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 750 0 0 {name=MRNC W=5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 720 0 0 {name=l74 lab=PB}
C {lab_pin.sym} 80 750 0 0 {name=l75 lab=VM}
C {lab_pin.sym} 120 780 0 0 {name=l76 lab=NR}
C {lab_pin.sym} 120 750 2 0 {name=l77 lab=VSS}
C {ipin.sym} -700 -700 0 0 {name=p1 lab=RFIN}
C {opin.sym} -700 -670 0 0 {name=p2 lab=INJ}
C {opin.sym} -700 -640 0 0 {name=p3 lab=INJD}
C {iopin.sym} -700 -610 0 0 {name=p4 lab=VBI}
C {iopin.sym} -700 -580 0 0 {name=p5 lab=VDD}
C {iopin.sym} -700 -550 0 0 {name=p6 lab=VSS}
