v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {data latch, open while CLKL and LATCH_N are low} -60 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPG1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=CLKL}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=G1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {series pair, twice the nmos width} 60 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPG2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=G1}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=LATCH_N}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=G}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=VDD}
T {as MPG1} 460 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNG1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 lab=G}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=CLKL}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {minimum} 860 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNG2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 lab=G}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=LATCH_N}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSS}
T {minimum} 1260 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPGB W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 1 {name=l17 lab=VDDP}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 lab=G}
C {devices/lab_pin.sym} 20 230 0 1 {name=l19 lab=GB}
C {devices/lab_pin.sym} 20 200 0 1 {name=l20 lab=VDD}
T {twice the pull-down} 60 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MNGB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 170 0 1 {name=l21 lab=GB}
C {devices/lab_pin.sym} 380 200 0 0 {name=l22 lab=G}
C {devices/lab_pin.sym} 420 230 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 420 200 0 1 {name=l24 lab=VSS}
T {minimum} 460 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPX W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 370 0 1 {name=l33 lab=VDDP}
C {devices/lab_pin.sym} -20 400 0 0 {name=l34 lab=XB}
C {devices/lab_pin.sym} 20 430 0 1 {name=l35 lab=DL}
C {devices/lab_pin.sym} 20 400 0 1 {name=l36 lab=VDD}
T {drives a pull-down gate and MPQ} 60 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MNX W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 370 0 1 {name=l37 lab=DL}
C {devices/lab_pin.sym} 380 400 0 0 {name=l38 lab=XB}
C {devices/lab_pin.sym} 420 430 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 420 400 0 1 {name=l40 lab=VSS}
T {minimum} 460 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MPQ W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 370 0 1 {name=l41 lab=VDDP}
C {devices/lab_pin.sym} 780 400 0 0 {name=l42 lab=DL}
C {devices/lab_pin.sym} 820 430 0 1 {name=l43 lab=DB}
C {devices/lab_pin.sym} 820 400 0 1 {name=l44 lab=VDD}
T {drives a pull-down gate} 860 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MNQ W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l45 lab=DB}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l46 lab=DL}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l48 lab=VSS}
T {minimum} 1260 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNF W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 1 {name=l49 lab=XB}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 lab=GB}
C {devices/lab_pin.sym} 20 630 0 1 {name=l51 lab=DB}
C {devices/lab_pin.sym} 20 600 0 1 {name=l52 lab=VSS}
T {minimum feedback} 60 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MPF W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 570 0 1 {name=l53 lab=XB}
C {devices/lab_pin.sym} 380 600 0 0 {name=l54 lab=G}
C {devices/lab_pin.sym} 420 630 0 1 {name=l55 lab=DB}
C {devices/lab_pin.sym} 420 600 0 1 {name=l56 lab=VDD}
T {as MNF} 460 610 0 0 0.2 0.2 {}
T {pull-downs, each a stack of two} 740 520 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MNB1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 570 0 1 {name=l57 lab=WBL}
C {devices/lab_pin.sym} 780 600 0 0 {name=l58 lab=WDEN}
C {devices/lab_pin.sym} 820 630 0 1 {name=l59 lab=B1}
C {devices/lab_pin.sym} 820 600 0 1 {name=l60 lab=VSS}
T {overpowers the cell pull-up through the access device} 860 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MNB2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l61 lab=B1}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l62 lab=DB}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l64 lab=VSS}
T {as MNB1} 1260 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNC1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 770 0 1 {name=l65 lab=WBLB}
C {devices/lab_pin.sym} -20 800 0 0 {name=l66 lab=WDEN}
C {devices/lab_pin.sym} 20 830 0 1 {name=l67 lab=C1}
C {devices/lab_pin.sym} 20 800 0 1 {name=l68 lab=VSS}
T {as MNB1} 60 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MNC2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 770 0 1 {name=l69 lab=C1}
C {devices/lab_pin.sym} 380 800 0 0 {name=l70 lab=DL}
C {devices/lab_pin.sym} 420 830 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 420 800 0 1 {name=l72 lab=VSS}
T {as MNB1} 460 810 0 0 0.2 0.2 {}
T {cross-coupled pull-ups under a header that ISO releases} 740 720 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=MPH W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 770 0 1 {name=l73 lab=VDDP}
C {devices/lab_pin.sym} 780 800 0 0 {name=l74 lab=ISO}
C {devices/lab_pin.sym} 820 830 0 1 {name=l75 lab=HDR}
C {devices/lab_pin.sym} 820 800 0 1 {name=l76 lab=VDD}
T {off in sleep so both bitlines float} 860 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=MPX1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l77 lab=HDR}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l78 lab=WBLB}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l79 lab=WBL}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l80 lab=VDD}
T {restores the high bitline, weaker than the pull-downs} 1260 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MPX2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 970 0 1 {name=l81 lab=HDR}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l82 lab=WBL}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l83 lab=WBLB}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l84 lab=VDD}
T {as MPX1} 60 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MPI1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 170 0 1 {name=l85 lab=VDDP}
C {devices/lab_pin.sym} 780 200 0 0 {name=l86 lab=DIN}
C {devices/lab_pin.sym} 820 230 0 1 {name=l87 lab=I1}
C {devices/lab_pin.sym} 820 200 0 1 {name=l88 lab=VDD}
T {clocked input inverter, gates only on the pin; series pair} 860 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MPI2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l89 lab=I1}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l90 lab=GB}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l91 lab=XB}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l92 lab=VDD}
T {as MPI1} 1260 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=MNI2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 970 0 1 {name=l93 lab=XB}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l94 lab=G}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l95 lab=I2}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l96 lab=VSS}
T {minimum} 460 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=MNI1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 970 0 1 {name=l97 lab=I2}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l98 lab=DIN}
C {devices/lab_pin.sym} 820 1030 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 820 1000 0 1 {name=l100 lab=VSS}
T {minimum, the input buffer drives two gates} 860 1010 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=DIN}
C {devices/ipin.sym} -400 30 0 0 {name=p2 lab=CLKL}
C {devices/ipin.sym} -400 60 0 0 {name=p3 lab=LATCH_N}
C {devices/ipin.sym} -400 90 0 0 {name=p4 lab=WDEN}
C {devices/ipin.sym} -400 120 0 0 {name=p5 lab=ISO}
C {devices/iopin.sym} -400 150 0 0 {name=p6 lab=WBL}
C {devices/iopin.sym} -400 180 0 0 {name=p7 lab=WBLB}
C {devices/iopin.sym} -400 210 0 0 {name=p8 lab=VDDP}
C {devices/iopin.sym} -400 240 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -400 270 0 0 {name=p10 lab=VSS}
