v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {read-bitline precharge} -300 -200 0 0 0.3 0.3 {}
T {1 um restores about 25 fF of RBL in well under 1 ns at ss_cold} -300 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPRE W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=PRE_N}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=RBL}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {devices/ipin.sym} -300 -100 0 0 {name=p1 lab=PRE_N}
C {devices/iopin.sym} -300 -70 0 0 {name=p2 lab=RBL}
C {devices/iopin.sym} -300 -40 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -300 -10 0 0 {name=p4 lab=VSS}
