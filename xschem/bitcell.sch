v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {storage latch} -420 -420 0 0 0.3 0.3 {}
T {MPL 0.42/0.5: minimum width and a long channel keep the pull-up weaker than the write access device;
at L = 0.15 the write margin at ss_cold falls by about 75 mV} -420 -380 0 0 0.15 0.15 {}
T {MPR 0.42/0.5: as MPL, for a write of QB} -60 -250 0 0 0.15 0.15 {}
T {MNL 0.52/0.15: a little above minimum width for lower VT mismatch;
every 0.1 um more costs about 12 mV of write margin} -420 -100 0 0 0.15 0.15 {}
T {MNR 0.52/0.15: as MNL} -60 -100 0 0 0.15 0.15 {}
T {write access} -420 -55 0 0 0.3 0.3 {}
T {MAL 0.42/0.15: minimum size is strong enough against the long pull-up;
more width only adds write bitline load and leakage} -420 50 0 0 0.15 0.15 {}
T {MAR 0.42/0.15: as MAL} -60 50 0 0 0.15 0.15 {}
T {read stack, Q = 1 discharges RBL} 160 80 0 0 0.3 0.3 {}
T {MRA 0.84/0.15: about 85 uA at ss_cold for the read budget;
the storage node drives only the gate of MRD} 160 200 0 0 0.15 0.15 {}
T {MRD 0.84/0.15: as MRA} 160 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -300 0 0 {name=MPL W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -280 -270 0 1 {name=l1 lab=Q}
C {devices/lab_pin.sym} -320 -300 0 0 {name=l2 lab=QB}
C {devices/lab_pin.sym} -280 -330 0 1 {name=l3 lab=VDDA}
C {devices/lab_pin.sym} -280 -300 0 1 {name=l4 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} -100 -300 0 0 {name=MPR W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -80 -270 0 1 {name=l5 lab=QB}
C {devices/lab_pin.sym} -120 -300 0 0 {name=l6 lab=Q}
C {devices/lab_pin.sym} -80 -330 0 1 {name=l7 lab=VDDA}
C {devices/lab_pin.sym} -80 -300 0 1 {name=l8 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} -300 -150 0 0 {name=MNL W=0.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -280 -180 0 1 {name=l9 lab=Q}
C {devices/lab_pin.sym} -320 -150 0 0 {name=l10 lab=QB}
C {devices/lab_pin.sym} -280 -120 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} -280 -150 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 -150 0 0 {name=MNR W=0.52 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -80 -180 0 1 {name=l13 lab=QB}
C {devices/lab_pin.sym} -120 -150 0 0 {name=l14 lab=Q}
C {devices/lab_pin.sym} -80 -120 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} -80 -150 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -300 0 0 0 {name=MAL W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -280 -30 0 1 {name=l17 lab=WBL}
C {devices/lab_pin.sym} -320 0 0 0 {name=l18 lab=WWL}
C {devices/lab_pin.sym} -280 30 0 1 {name=l19 lab=Q}
C {devices/lab_pin.sym} -280 0 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 0 0 0 {name=MAR W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -80 -30 0 1 {name=l21 lab=WBLB}
C {devices/lab_pin.sym} -120 0 0 0 {name=l22 lab=WWL}
C {devices/lab_pin.sym} -80 30 0 1 {name=l23 lab=QB}
C {devices/lab_pin.sym} -80 0 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 150 0 0 {name=MRA W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 120 0 1 {name=l25 lab=RBL}
C {devices/lab_pin.sym} 80 150 0 0 {name=l26 lab=RWL}
C {devices/lab_pin.sym} 120 180 0 1 {name=l27 lab=RN}
C {devices/lab_pin.sym} 120 150 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=MRD W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 270 0 1 {name=l29 lab=RN}
C {devices/lab_pin.sym} 80 300 0 0 {name=l30 lab=Q}
C {devices/lab_pin.sym} 120 330 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 120 300 0 1 {name=l32 lab=VSS}
C {devices/iopin.sym} -600 -300 0 0 {name=p1 lab=WWL}
C {devices/iopin.sym} -600 -270 0 0 {name=p2 lab=RWL}
C {devices/iopin.sym} -600 -240 0 0 {name=p3 lab=WBL}
C {devices/iopin.sym} -600 -210 0 0 {name=p4 lab=WBLB}
C {devices/iopin.sym} -600 -180 0 0 {name=p5 lab=RBL}
C {devices/iopin.sym} -600 -150 0 0 {name=p6 lab=VDDA}
C {devices/iopin.sym} -600 -120 0 0 {name=p7 lab=VSS}
