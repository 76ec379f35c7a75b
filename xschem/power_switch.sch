v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RET input, the only load on the controller's flop} -60 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPI W=1 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=RET}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=RETB}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {about 3 fF on RET with MNI} 60 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNI W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=RETB}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=RET}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {half the pull-up} 460 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPD W=2 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=RETB}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 lab=RETD}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=VDD}
T {drives the weak header's gate} 860 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MND W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 lab=RETD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=RETB}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSS}
T {half the pull-up} 1260 10 0 0 0.2 0.2 {}
T {weak header, on as soon as RET falls} -60 120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPW W=16 L=0.25 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 lab=RETD}
C {devices/lab_pin.sym} 20 230 0 1 {name=l19 lab=VDDP}
C {devices/lab_pin.sym} 20 200 0 1 {name=l20 lab=VDD}
T {charges VDDP in a few ns, below the lightest read's peak} 60 210 0 0 0.2 0.2 {}
T {VDDP detector, latched by ON until RET rises} -60 320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPR W=0.42 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 370 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} -20 400 0 0 {name=l22 lab=RETB}
C {devices/lab_pin.sym} 20 430 0 1 {name=l23 lab=DETN}
C {devices/lab_pin.sym} 20 400 0 1 {name=l24 lab=VDD}
T {holds DETN high in sleep and clears the latch} 60 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MPV W=2 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 370 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 380 400 0 0 {name=l26 lab=VDDP}
C {devices/lab_pin.sym} 420 430 0 1 {name=l27 lab=H1}
C {devices/lab_pin.sym} 420 400 0 1 {name=l28 lab=VDD}
T {strong against MNV, so DETN falls only above half of VDD} 460 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MPH W=2 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 370 0 1 {name=l29 lab=H1}
C {devices/lab_pin.sym} 780 400 0 0 {name=l30 lab=ON}
C {devices/lab_pin.sym} 820 430 0 1 {name=l31 lab=DETN}
C {devices/lab_pin.sym} 820 400 0 1 {name=l32 lab=VDD}
T {as MPV, off once the latch is set} 860 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MNR W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l33 lab=DETN}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l34 lab=RETB}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l35 lab=N1}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l36 lab=VSS}
T {off in sleep, and on top so that N1 stays low while VDDP is high} 1260 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNV W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 1 {name=l37 lab=N1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l38 lab=VDDP}
C {devices/lab_pin.sym} 20 630 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l40 lab=VSS}
T {weak and long, so VDDP rises further before DETN falls} 60 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MNH W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 570 0 1 {name=l41 lab=N1}
C {devices/lab_pin.sym} 380 600 0 0 {name=l42 lab=ON}
C {devices/lab_pin.sym} 420 630 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 420 600 0 1 {name=l44 lab=VSS}
T {holds DETN low through any droop of VDDP} 460 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MPA W=1 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 570 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 780 600 0 0 {name=l46 lab=DETN}
C {devices/lab_pin.sym} 820 630 0 1 {name=l47 lab=ON}
C {devices/lab_pin.sym} 820 600 0 1 {name=l48 lab=VDD}
T {latch feedback and the gate driver's input} 860 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MNA W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l49 lab=ON}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l50 lab=DETN}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l52 lab=VSS}
T {half the pull-up} 1260 610 0 0 0.2 0.2 {}
T {main header} -60 720 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MPG W=4 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 770 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} -20 800 0 0 {name=l54 lab=ON}
C {devices/lab_pin.sym} 20 830 0 1 {name=l55 lab=GM}
C {devices/lab_pin.sym} 20 800 0 1 {name=l56 lab=VDD}
T {turns the header off at sleep entry} 60 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MNG W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 770 0 1 {name=l57 lab=GM}
C {devices/lab_pin.sym} 380 800 0 0 {name=l58 lab=ON}
C {devices/lab_pin.sym} 420 830 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 420 800 0 1 {name=l60 lab=VSS}
T {pulls the header's 0.8 pF gate down over a few ns, which bounds its inrush} 460 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=MPM W=540 L=0.25 nf=54 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 770 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 780 800 0 0 {name=l62 lab=GM}
C {devices/lab_pin.sym} 820 830 0 1 {name=l63 lab=VDDP}
C {devices/lab_pin.sym} 820 800 0 1 {name=l64 lab=VDD}
T {25 ohm at ss_cold, 2.4 nA off at ff_hot} 860 810 0 0 0.2 0.2 {}
T {ISO, high with RET and low once the main header's gate is near VSS} -60 920 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MPF W=0.42 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 970 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l66 lab=GM}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l67 lab=ONF}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l68 lab=VDD}
T {weak against MNF, so ONF rises only with the header fully on} 60 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=MNF W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 970 0 1 {name=l69 lab=ONF}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l70 lab=GM}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l72 lab=VSS}
T {as MPF} 460 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1000 0 0 {name=MPS1 W=4 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 970 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l74 lab=RETB}
C {devices/lab_pin.sym} 820 1030 0 1 {name=l75 lab=ISOP}
C {devices/lab_pin.sym} 820 1000 0 1 {name=l76 lab=VDD}
T {wide for ISO's rise at sleep entry} 860 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=MPS2 W=1 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l78 lab=ONF}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l79 lab=ISOP}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l80 lab=VDD}
T {holds ISO through the wake} 1260 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MNS1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l81 lab=ISOP}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l82 lab=RETB}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l83 lab=X1}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l84 lab=VSS}
T {ISO's fall in the wake is timed by MNS2} 60 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MNS2 W=0.42 L=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l85 lab=X1}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l86 lab=ONF}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l88 lab=VSS}
T {6 um long: ISO is released about 19 ns after RET falls at ss_cold, 9 at tt, once VDDA's recharge has passed its peak} 460 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MPB W=4 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l90 lab=ISOP}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l91 lab=ISOB}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l92 lab=VDD}
T {as MNS1} 860 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MNB W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l93 lab=ISOB}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l94 lab=ISOP}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l96 lab=VSS}
T {drives MPO's gate, about 100 fF} 1260 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MPO W=64 L=0.25 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l98 lab=ISOB}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l99 lab=ISO}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l100 lab=VDD}
T {ISO's 200 fF and the cells' inputs in about 1 ns at ss_cold} 60 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1400 0 0 {name=MNO W=4 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1370 0 1 {name=l101 lab=ISO}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l102 lab=ISOB}
C {devices/lab_pin.sym} 420 1430 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 420 1400 0 1 {name=l104 lab=VSS}
T {long, as it leaks with VDD across it in sleep} 460 1410 0 0 0.2 0.2 {}
T {RETA: RET for the periphery, so the bitlines restore while the weak header charges VDDP} -60 1520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1600 0 0 {name=MPWB W=4 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1570 0 1 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l114 lab=RETB}
C {devices/lab_pin.sym} 820 1630 0 1 {name=l115 lab=RETA}
C {devices/lab_pin.sym} 820 1600 0 1 {name=l116 lab=VDD}
T {precharge forcing in timing, 16 write-driver headers and wire, about 90 fF; on in sleep} 860 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1600 0 0 {name=MNWB W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1570 0 1 {name=l117 lab=RETA}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l118 lab=RETB}
C {devices/lab_pin.sym} 1220 1630 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 1220 1600 0 1 {name=l120 lab=VSS}
T {half the pull-up} 1260 1610 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=RET}
C {devices/iopin.sym} -400 30 0 0 {name=p2 lab=VDDP}
C {devices/opin.sym} -400 60 0 0 {name=p3 lab=ISO}
C {devices/opin.sym} -400 90 0 0 {name=p4 lab=RETA}
C {devices/iopin.sym} -400 120 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 150 0 0 {name=p6 lab=VSS}
