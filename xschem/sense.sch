v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {skewed inverter, trips high on a small fall of RBL} -60 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPS W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=RBL}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=SO}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {strong pull-up raises the trip point; 2 um also speeds SO into the latch} 60 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNS W=0.42 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=SO}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=RBL}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=SN}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {weak pull-down, through the footer MNG} 460 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPK W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 lab=VDDP}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=SO}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 lab=RBL}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=VDD}
T {keeper: holds RBL against leakage, far weaker than a read; off in sleep, with SO held high} 860 10 0 0 0.2 0.2 {}
T {output latch on VDD, transparent while SAE is high} 1140 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPE W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=SAE}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 lab=SAEB}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=VDD}
T {minimum, drives two gates; on in sleep} 1260 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNE W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 1 {name=l17 lab=SAEB}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 lab=SAE}
C {devices/lab_pin.sym} 20 230 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l20 lab=VSS}
T {minimum} 60 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MNI W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 170 0 1 {name=l21 lab=X}
C {devices/lab_pin.sym} 380 200 0 0 {name=l22 lab=SAE}
C {devices/lab_pin.sym} 420 230 0 1 {name=l23 lab=SO}
C {devices/lab_pin.sym} 420 200 0 1 {name=l24 lab=VSS}
T {minimum, the latch node is small and SO must not see more} 460 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MPI W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 170 0 1 {name=l25 lab=SO}
C {devices/lab_pin.sym} 780 200 0 0 {name=l26 lab=SAEB}
C {devices/lab_pin.sym} 820 230 0 1 {name=l27 lab=X}
C {devices/lab_pin.sym} 820 200 0 1 {name=l28 lab=VDD}
T {twice MNI to pass the rising SO; 0.25 um long, off in sleep between a held X and a collapsed SO} 860 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MPX W=1.5 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l30 lab=X}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l31 lab=XB}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l32 lab=VDD}
T {0.25 um long, as it may be off in sleep; 1.5 um raises XB against the output stage} 1260 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNX W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 370 0 1 {name=l33 lab=XB}
C {devices/lab_pin.sym} -20 400 0 0 {name=l34 lab=X}
C {devices/lab_pin.sym} 20 430 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 20 400 0 1 {name=l36 lab=VSS}
T {pulls XB down fast against the output stage gates} 60 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MPO W=5 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 370 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 380 400 0 0 {name=l38 lab=XB}
C {devices/lab_pin.sym} 420 430 0 1 {name=l39 lab=DOUT}
C {devices/lab_pin.sym} 420 400 0 1 {name=l40 lab=VDD}
T {off in sleep when DOUT holds 0, so 0.25 um long; 5 um drives a kit buffer and 20 fF at ss_cold} 460 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MNO W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 370 0 1 {name=l41 lab=DOUT}
C {devices/lab_pin.sym} 780 400 0 0 {name=l42 lab=XB}
C {devices/lab_pin.sym} 820 430 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 820 400 0 1 {name=l44 lab=VSS}
T {DOUT falls early in the read, so a fifth of the pull-up} 860 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MNF W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l45 lab=X}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l46 lab=SAEB}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l47 lab=DOUT}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l48 lab=VSS}
T {minimum feedback} 1260 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPF W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 1 {name=l49 lab=DOUT}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 lab=SAE}
C {devices/lab_pin.sym} 20 630 0 1 {name=l51 lab=X}
C {devices/lab_pin.sym} 20 600 0 1 {name=l52 lab=VDD}
T {as MNF} 60 610 0 0 0.2 0.2 {}
T {sleep: input stage cut off and SO held high, so a floating RBL draws no current while VDDP is up} 340 520 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MNG W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 570 0 1 {name=l53 lab=SN}
C {devices/lab_pin.sym} 380 600 0 0 {name=l54 lab=ISOB}
C {devices/lab_pin.sym} 420 630 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 420 600 0 1 {name=l56 lab=VSS}
T {footer, off in sleep; twice the width of MNS at half its length, so the trip point moves little} 460 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MPC W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 570 0 1 {name=l57 lab=VDDP}
C {devices/lab_pin.sym} 780 600 0 0 {name=l58 lab=ISOB}
C {devices/lab_pin.sym} 820 630 0 1 {name=l59 lab=SO}
C {devices/lab_pin.sym} 820 600 0 1 {name=l60 lab=VDD}
T {minimum, only holds SO at VDDP while ISO is high} 860 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MPR W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l62 lab=ISO}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l63 lab=ISOB}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l64 lab=VDD}
T {ISOB for this column, on VDD; long, as it is off through a sleep} 1260 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNR W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 770 0 1 {name=l65 lab=ISOB}
C {devices/lab_pin.sym} -20 800 0 0 {name=l66 lab=ISO}
C {devices/lab_pin.sym} 20 830 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 20 800 0 1 {name=l68 lab=VSS}
T {as MPR} 60 810 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=RBL}
C {devices/ipin.sym} -400 30 0 0 {name=p2 lab=SAE}
C {devices/ipin.sym} -400 60 0 0 {name=p3 lab=ISO}
C {devices/opin.sym} -400 90 0 0 {name=p4 lab=DOUT}
C {devices/iopin.sym} -400 120 0 0 {name=p5 lab=VDDP}
C {devices/iopin.sym} -400 150 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 180 0 0 {name=p7 lab=VSS}
