v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror load} -420 -420 0 0 0.3 0.3 {}
T {L = 0.18 um: the diode drop (0.88 V at sf_cold) leaves the pair saturated at 1.35 V, and drain-induced
barrier lowering at ff_hot stays near 1.4x over 0.8 V of Vsd, against 3.3x at 0.15 um} -420 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -300 0 0 {name=M3 W=4 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 -330 0 1 {name=l1 lab=VH}
C {devices/lab_pin.sym} -220 -300 0 0 {name=l2 lab=N1}
C {devices/lab_pin.sym} -180 -270 0 1 {name=l3 lab=N1}
C {devices/lab_pin.sym} -180 -300 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 0 {name=M4 W=4 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 -330 0 1 {name=l5 lab=VH}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l6 lab=N1}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l7 lab=OUT}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l8 lab=VDD}
T {input pair, weak inversion at 0.2 uA a side} -420 -220 0 0 0.3 0.3 {}
T {W/L = 1 keeps Vgs near 0.73 V at ss_cold, so the tail and the lowest output sit low} -420 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -100 0 0 {name=M1 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 -130 0 1 {name=l9 lab=N1}
C {devices/lab_pin.sym} -220 -100 0 0 {name=l10 lab=INP}
C {devices/lab_pin.sym} -180 -70 0 1 {name=l11 lab=TAIL}
C {devices/lab_pin.sym} -180 -100 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 -100 0 0 {name=M2 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l13 lab=OUT}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l14 lab=INN}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l15 lab=TAIL}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l16 lab=VSS}
T {tail switch} -420 10 0 0 0.3 0.3 {}
T {minimum size, it passes only 0.4 uA} -420 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -50 50 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -30 20 0 1 {name=l17 lab=TAIL}
C {devices/lab_pin.sym} -70 50 0 0 {name=l18 lab=EN}
C {devices/lab_pin.sym} -30 80 0 1 {name=l19 lab=SW}
C {devices/lab_pin.sym} -30 50 0 1 {name=l20 lab=VSS}
T {tail source: four 1 um fingers, each the size of the IREF diode, 0.4 uA} -420 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -50 200 0 0 {name=M6 W=4 L=4 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -30 170 0 1 {name=l21 lab=SW}
C {devices/lab_pin.sym} -70 200 0 0 {name=l22 lab=IBN}
C {devices/lab_pin.sym} -30 230 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} -30 200 0 1 {name=l24 lab=VSS}
T {supply switch} 300 -420 0 0 0.3 0.3 {}
T {with EN low the pair and mirror still conduct from VDD into the held-down output, so the mirror is fed through a header} 300 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MH W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l102 lab=ENB}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l103 lab=VH}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l104 lab=VDD}
T {wide, drops under 10 mV at 0.4 uA} 460 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=MEP W=0.42 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l106 lab=EN}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l107 lab=ENB}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l108 lab=VDD}
T {PMOS 0.25 um: off in sleep with VDDR across it} 460 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 50 0 0 {name=MEN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 20 0 1 {name=l109 lab=ENB}
C {devices/lab_pin.sym} 380 50 0 0 {name=l110 lab=EN}
C {devices/lab_pin.sym} 420 80 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 420 50 0 1 {name=l112 lab=VSS}
C {devices/ipin.sym} -600 -300 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -600 -270 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -600 -240 0 0 {name=p3 lab=OUT}
C {devices/ipin.sym} -600 -210 0 0 {name=p4 lab=EN}
C {devices/ipin.sym} -600 -180 0 0 {name=p5 lab=IBN}
C {devices/iopin.sym} -600 -150 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -600 -120 0 0 {name=p7 lab=VSS}
