v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {complements} -60 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPA0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=A0}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=A0B}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {twice the pull-down, equal edges} 60 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNA0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=A0B}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=A0}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {minimum} 460 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPA1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 lab=VDDP}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=A1}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 lab=A1B}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=VDD}
T {twice the pull-down, equal edges} 860 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNA1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 lab=A1B}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=A1}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSS}
T {minimum} 1260 10 0 0 0.2 0.2 {}
T {active-low selects, each drives four row drivers} -60 120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MP0A W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 1 {name=l17 lab=VDDP}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 lab=A1B}
C {devices/lab_pin.sym} 20 230 0 1 {name=l19 lab=Y0}
C {devices/lab_pin.sym} 20 200 0 1 {name=l20 lab=VDD}
T {parallel pull-ups} 60 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MP0B W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 170 0 1 {name=l21 lab=VDDP}
C {devices/lab_pin.sym} 380 200 0 0 {name=l22 lab=A0B}
C {devices/lab_pin.sym} 420 230 0 1 {name=l23 lab=Y0}
C {devices/lab_pin.sym} 420 200 0 1 {name=l24 lab=VDD}
T {as MP0A} 460 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MN0A W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 170 0 1 {name=l25 lab=Y0}
C {devices/lab_pin.sym} 780 200 0 0 {name=l26 lab=A1B}
C {devices/lab_pin.sym} 820 230 0 1 {name=l27 lab=N0}
C {devices/lab_pin.sym} 820 200 0 1 {name=l28 lab=VSS}
T {series pair at twice the width} 860 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MN0B W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l29 lab=N0}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l30 lab=A0B}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l32 lab=VSS}
T {as MN0A} 1260 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MP1A W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 370 0 1 {name=l33 lab=VDDP}
C {devices/lab_pin.sym} -20 400 0 0 {name=l34 lab=A1B}
C {devices/lab_pin.sym} 20 430 0 1 {name=l35 lab=Y1}
C {devices/lab_pin.sym} 20 400 0 1 {name=l36 lab=VDD}
T {parallel pull-ups} 60 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MP1B W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 370 0 1 {name=l37 lab=VDDP}
C {devices/lab_pin.sym} 380 400 0 0 {name=l38 lab=A0}
C {devices/lab_pin.sym} 420 430 0 1 {name=l39 lab=Y1}
C {devices/lab_pin.sym} 420 400 0 1 {name=l40 lab=VDD}
T {as MP1A} 460 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MN1A W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 370 0 1 {name=l41 lab=Y1}
C {devices/lab_pin.sym} 780 400 0 0 {name=l42 lab=A1B}
C {devices/lab_pin.sym} 820 430 0 1 {name=l43 lab=N1}
C {devices/lab_pin.sym} 820 400 0 1 {name=l44 lab=VSS}
T {series pair at twice the width} 860 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MN1B W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l45 lab=N1}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l46 lab=A0}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l48 lab=VSS}
T {as MN1A} 1260 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MP2A W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 1 {name=l49 lab=VDDP}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 lab=A1}
C {devices/lab_pin.sym} 20 630 0 1 {name=l51 lab=Y2}
C {devices/lab_pin.sym} 20 600 0 1 {name=l52 lab=VDD}
T {parallel pull-ups} 60 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MP2B W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 570 0 1 {name=l53 lab=VDDP}
C {devices/lab_pin.sym} 380 600 0 0 {name=l54 lab=A0B}
C {devices/lab_pin.sym} 420 630 0 1 {name=l55 lab=Y2}
C {devices/lab_pin.sym} 420 600 0 1 {name=l56 lab=VDD}
T {as MP2A} 460 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MN2A W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 570 0 1 {name=l57 lab=Y2}
C {devices/lab_pin.sym} 780 600 0 0 {name=l58 lab=A1}
C {devices/lab_pin.sym} 820 630 0 1 {name=l59 lab=N2}
C {devices/lab_pin.sym} 820 600 0 1 {name=l60 lab=VSS}
T {series pair at twice the width} 860 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MN2B W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l61 lab=N2}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l62 lab=A0B}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l64 lab=VSS}
T {as MN2A} 1260 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MP3A W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 770 0 1 {name=l65 lab=VDDP}
C {devices/lab_pin.sym} -20 800 0 0 {name=l66 lab=A1}
C {devices/lab_pin.sym} 20 830 0 1 {name=l67 lab=Y3}
C {devices/lab_pin.sym} 20 800 0 1 {name=l68 lab=VDD}
T {parallel pull-ups} 60 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=MP3B W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 770 0 1 {name=l69 lab=VDDP}
C {devices/lab_pin.sym} 380 800 0 0 {name=l70 lab=A0}
C {devices/lab_pin.sym} 420 830 0 1 {name=l71 lab=Y3}
C {devices/lab_pin.sym} 420 800 0 1 {name=l72 lab=VDD}
T {as MP3A} 460 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=MN3A W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 770 0 1 {name=l73 lab=Y3}
C {devices/lab_pin.sym} 780 800 0 0 {name=l74 lab=A1}
C {devices/lab_pin.sym} 820 830 0 1 {name=l75 lab=N3}
C {devices/lab_pin.sym} 820 800 0 1 {name=l76 lab=VSS}
T {series pair at twice the width} 860 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MN3B W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l77 lab=N3}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l78 lab=A0}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l80 lab=VSS}
T {as MN3A} 1260 810 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=A1}
C {devices/ipin.sym} -400 30 0 0 {name=p2 lab=A0}
C {devices/opin.sym} -400 60 0 0 {name=p3 lab=Y0}
C {devices/opin.sym} -400 90 0 0 {name=p4 lab=Y1}
C {devices/opin.sym} -400 120 0 0 {name=p5 lab=Y2}
C {devices/opin.sym} -400 150 0 0 {name=p6 lab=Y3}
C {devices/iopin.sym} -400 180 0 0 {name=p7 lab=VDDP}
C {devices/iopin.sym} -400 210 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -400 240 0 0 {name=p9 lab=VSS}
