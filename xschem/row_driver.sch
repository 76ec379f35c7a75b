v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {row select} -60 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPS1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=PA_N}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=S1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {series pair} 60 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPS2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=S1}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=PB_N}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=SEL}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=VDD}
T {second of the series pair} 460 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNS1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 lab=SEL}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=PA_N}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {minimum} 860 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNS2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 lab=SEL}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=PB_N}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSS}
T {minimum} 1260 10 0 0 0.2 0.2 {}
T {read word line} -60 120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPR1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 1 {name=l17 lab=VDDP}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 lab=SEL}
C {devices/lab_pin.sym} 20 230 0 1 {name=l19 lab=RN}
C {devices/lab_pin.sym} 20 200 0 1 {name=l20 lab=VDD}
T {parallel pull-ups at the nmos stack strength} 60 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MPR2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 170 0 1 {name=l21 lab=VDDP}
C {devices/lab_pin.sym} 380 200 0 0 {name=l22 lab=RDEN}
C {devices/lab_pin.sym} 420 230 0 1 {name=l23 lab=RN}
C {devices/lab_pin.sym} 420 200 0 1 {name=l24 lab=VDD}
T {as MPR1} 460 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MPR3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 170 0 1 {name=l25 lab=VDDP}
C {devices/lab_pin.sym} 780 200 0 0 {name=l26 lab=CLKL}
C {devices/lab_pin.sym} 820 230 0 1 {name=l27 lab=RN}
C {devices/lab_pin.sym} 820 200 0 1 {name=l28 lab=VDD}
T {rises first on the falling edge} 860 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MNR1 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l29 lab=RN}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l30 lab=SEL}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l31 lab=R1}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l32 lab=VSS}
T {three in series at three times minimum} 1260 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNR2 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 370 0 1 {name=l33 lab=R1}
C {devices/lab_pin.sym} -20 400 0 0 {name=l34 lab=RDEN}
C {devices/lab_pin.sym} 20 430 0 1 {name=l35 lab=R2}
C {devices/lab_pin.sym} 20 400 0 1 {name=l36 lab=VSS}
T {as MNR1} 60 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MNR3 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 370 0 1 {name=l37 lab=R2}
C {devices/lab_pin.sym} 380 400 0 0 {name=l38 lab=CLKL}
C {devices/lab_pin.sym} 420 430 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 420 400 0 1 {name=l40 lab=VSS}
T {CLKL nearest VSS, it arrives last} 460 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MPRD W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 370 0 1 {name=l41 lab=VDDP}
C {devices/lab_pin.sym} 780 400 0 0 {name=l42 lab=RN}
C {devices/lab_pin.sym} 820 430 0 1 {name=l43 lab=RWL}
C {devices/lab_pin.sym} 820 400 0 1 {name=l44 lab=VDD}
T {about 35 fF of gates and wire} 860 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MNRD W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l45 lab=RWL}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l46 lab=RN}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l48 lab=VSS}
T {half the pull-up, the fall is not critical} 1260 410 0 0 0.2 0.2 {}
T {write word line} -60 520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPW1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 1 {name=l49 lab=VDDP}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 lab=SEL}
C {devices/lab_pin.sym} 20 630 0 1 {name=l51 lab=WN}
C {devices/lab_pin.sym} 20 600 0 1 {name=l52 lab=VDD}
T {as MPR1} 60 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MPW2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 570 0 1 {name=l53 lab=VDDP}
C {devices/lab_pin.sym} 380 600 0 0 {name=l54 lab=WREN}
C {devices/lab_pin.sym} 420 630 0 1 {name=l55 lab=WN}
C {devices/lab_pin.sym} 420 600 0 1 {name=l56 lab=VDD}
T {as MPR1} 460 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MPW3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 570 0 1 {name=l57 lab=VDDP}
C {devices/lab_pin.sym} 780 600 0 0 {name=l58 lab=CLKL}
C {devices/lab_pin.sym} 820 630 0 1 {name=l59 lab=WN}
C {devices/lab_pin.sym} 820 600 0 1 {name=l60 lab=VDD}
T {as MPR3} 860 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MNW1 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l61 lab=WN}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l62 lab=SEL}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l63 lab=W1}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l64 lab=VSS}
T {as MNR1} 1260 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNW2 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 770 0 1 {name=l65 lab=W1}
C {devices/lab_pin.sym} -20 800 0 0 {name=l66 lab=WREN}
C {devices/lab_pin.sym} 20 830 0 1 {name=l67 lab=W2}
C {devices/lab_pin.sym} 20 800 0 1 {name=l68 lab=VSS}
T {as MNR1} 60 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MNW3 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 770 0 1 {name=l69 lab=W2}
C {devices/lab_pin.sym} 380 800 0 0 {name=l70 lab=CLKL}
C {devices/lab_pin.sym} 420 830 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 420 800 0 1 {name=l72 lab=VSS}
T {as MNR3} 460 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=MPWD W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 770 0 1 {name=l73 lab=VDDP}
C {devices/lab_pin.sym} 780 800 0 0 {name=l74 lab=WN}
C {devices/lab_pin.sym} 820 830 0 1 {name=l75 lab=WWL}
C {devices/lab_pin.sym} 820 800 0 1 {name=l76 lab=VDD}
T {32 access gates and wire} 860 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MNWD W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l77 lab=WWL}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l78 lab=WN}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l80 lab=VSS}
T {as MNRD} 1260 810 0 0 0.2 0.2 {}
T {word-line clamps, held on by ISO while VDDP is down} -60 920 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MNRC W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 970 0 1 {name=l81 lab=RWL}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l82 lab=ISO}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l84 lab=VSS}
T {minimum, holds a floating line against leakage only} 60 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=MNWC W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 970 0 1 {name=l85 lab=WWL}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l86 lab=ISO}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l88 lab=VSS}
T {as MNRC} 460 1010 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=PA_N}
C {devices/ipin.sym} -400 30 0 0 {name=p2 lab=PB_N}
C {devices/ipin.sym} -400 60 0 0 {name=p3 lab=RDEN}
C {devices/ipin.sym} -400 90 0 0 {name=p4 lab=WREN}
C {devices/ipin.sym} -400 120 0 0 {name=p5 lab=CLKL}
C {devices/ipin.sym} -400 150 0 0 {name=p6 lab=ISO}
C {devices/opin.sym} -400 180 0 0 {name=p7 lab=RWL}
C {devices/opin.sym} -400 210 0 0 {name=p8 lab=WWL}
C {devices/iopin.sym} -400 240 0 0 {name=p9 lab=VDDP}
C {devices/iopin.sym} -400 270 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} -400 300 0 0 {name=p11 lab=VSS}
