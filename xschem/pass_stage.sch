v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pass device} -420 -420 0 0 0.3 0.3 {}
T {L = 0.18 um: 84 uA at ss_cold with the gate at 0.35 V and VDDA at 0.93 V, twice 20 uA plus the bleeder,} -420 -390 0 0 0.2 0.2 {}
T {while the off current at ff_hot stays near 50 nA, well under the bleeder (0.15 um leaks 3 uA there)} -420 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 0 {name=MP W=160 L=0.18 nf=16 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 -330 0 1 {name=l1 lab=VDDR}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l2 lab=GATE}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l3 lab=VDDA}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l4 lab=VDDR}
T {output capacitor, 3 x 1.70 pF} 280 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -300 0 0 {name=CO1 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -330 0 1 {name=l5 lab=VDDA}
C {devices/lab_pin.sym} 300 -270 0 1 {name=l6 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -300 0 0 {name=CO2 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -330 0 1 {name=l7 lab=VDDA}
C {devices/lab_pin.sym} 400 -270 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -300 0 0 {name=CO3 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -330 0 1 {name=l9 lab=VDDA}
C {devices/lab_pin.sym} 500 -270 0 1 {name=l10 lab=VSS}
T {Miller capacitor, 2 x 1.53 pF} 280 -220 0 0 0.3 0.3 {}
T {3 pF lets the gate follow VDDA down at sleep entry} 280 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -100 0 0 {name=CC1 model=cap_mim_m3_1 W=27.5 L=27.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -130 0 1 {name=l11 lab=MZ}
C {devices/lab_pin.sym} 300 -70 0 1 {name=l12 lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -100 0 0 {name=CC2 model=cap_mim_m3_1 W=27.5 L=27.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -130 0 1 {name=l13 lab=MZ}
C {devices/lab_pin.sym} 400 -70 0 1 {name=l14 lab=VDDA}
T {nulling resistor, about 39 kohm: near 1/gm of the pass device at the bleeder current,} 280 0 0 0 0.2 0.2 {}
T {so the zero is in the left half plane or above 5 MHz from 10 nA to 20 uA} 280 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 -100 0 0 {name=RZ L=35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -130 0 1 {name=l15 lab=MZ}
C {devices/lab_pin.sym} 500 -70 0 1 {name=l16 lab=GATE}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l17 lab=VSS}
T {IREF diode, 100 nA} -420 20 0 0 0.3 0.3 {}
T {L = 4 um for matching, the unit finger of the tail and bleeder mirrors} -420 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 100 0 0 {name=MD W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 70 0 1 {name=l18 lab=IREF}
C {devices/lab_pin.sym} -220 100 0 0 {name=l19 lab=IREF}
C {devices/lab_pin.sym} -180 130 0 1 {name=l20 lab=VSS}
C {devices/lab_pin.sym} -180 100 0 1 {name=l21 lab=VSS}
T {bleeder, enabled by RET} 0 20 0 0 0.3 0.3 {}
T {switch at minimum size, 1 uA drops a few mV} 0 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MBE W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 70 0 1 {name=l22 lab=VDDA}
C {devices/lab_pin.sym} 80 100 0 0 {name=l23 lab=RET}
C {devices/lab_pin.sym} 120 130 0 1 {name=l24 lab=BS}
C {devices/lab_pin.sym} 120 100 0 1 {name=l25 lab=VSS}
T {ten 1 um fingers, each the size of the diode, 1 uA} 0 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 250 0 0 {name=MB W=10 L=4 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 220 0 1 {name=l26 lab=BS}
C {devices/lab_pin.sym} 80 250 0 0 {name=l27 lab=IREF}
C {devices/lab_pin.sym} 120 280 0 1 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 120 250 0 1 {name=l29 lab=VSS}
T {RET inverter} -420 320 0 0 0.3 0.3 {}
T {0.25 um: off in sleep with VDDR across it, and it drives one gate} -420 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 400 0 0 {name=MIP W=1 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 370 0 1 {name=l30 lab=VDDR}
C {devices/lab_pin.sym} -220 400 0 0 {name=l31 lab=RET}
C {devices/lab_pin.sym} -180 430 0 1 {name=l32 lab=RETB}
C {devices/lab_pin.sym} -180 400 0 1 {name=l33 lab=VDDR}
C {sky130_fd_pr/nfet_01v8.sym} -200 520 0 0 {name=MIN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 490 0 1 {name=l34 lab=RETB}
C {devices/lab_pin.sym} -220 520 0 0 {name=l35 lab=RET}
C {devices/lab_pin.sym} -180 550 0 1 {name=l36 lab=VSS}
C {devices/lab_pin.sym} -180 520 0 1 {name=l37 lab=VSS}
T {gate pull-down: pass device fully on while RET is low} 0 340 0 0 0.3 0.3 {}
T {weak and 3 um long: the Miller capacitor holds the gate, so this sets VDDA's recharge; at 1.5 um it peaked with the headers' inrush after a reset in sleep. The OTA is off and nothing fights it} 0 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 450 0 0 {name=MPD W=0.42 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 420 0 1 {name=l38 lab=GATE}
C {devices/lab_pin.sym} 80 450 0 0 {name=l39 lab=RETB}
C {devices/lab_pin.sym} 120 480 0 1 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 120 450 0 1 {name=l41 lab=VSS}
C {devices/iopin.sym} -600 -300 0 0 {name=p1 lab=GATE}
C {devices/iopin.sym} -600 -270 0 0 {name=p2 lab=VDDA}
C {devices/ipin.sym} -600 -240 0 0 {name=p3 lab=RET}
C {devices/iopin.sym} -600 -210 0 0 {name=p4 lab=IREF}
C {devices/iopin.sym} -600 -180 0 0 {name=p5 lab=VDDR}
C {devices/iopin.sym} -600 -150 0 0 {name=p6 lab=VSS}
