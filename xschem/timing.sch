v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {local clock, held low in sleep} -60 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPRB W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ISO}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=ISOB}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {minimum, ISO is slow} 60 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNRB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=ISOB}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=ISO}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {minimum} 460 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPC1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 lab=VDDP}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=CLK}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 lab=CK1}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=VDD}
T {nand of CLK and ISOB} 860 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPC2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 lab=VDDP}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=ISOB}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 lab=CK1}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=VDD}
T {as MPC1} 1260 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNC1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 1 {name=l17 lab=CK1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 lab=CLK}
C {devices/lab_pin.sym} 20 230 0 1 {name=l19 lab=C1}
C {devices/lab_pin.sym} 20 200 0 1 {name=l20 lab=VSS}
T {series pair, 4 um: CK1 drives the wider CLKL pull-up and the early PRE_N pull-up} 60 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MNC2 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 170 0 1 {name=l21 lab=C1}
C {devices/lab_pin.sym} 380 200 0 0 {name=l22 lab=ISOB}
C {devices/lab_pin.sym} 420 230 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 420 200 0 1 {name=l24 lab=VSS}
T {as MNC1} 460 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MPCL W=12 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 170 0 1 {name=l25 lab=VDDP}
C {devices/lab_pin.sym} 780 200 0 0 {name=l26 lab=CK1}
C {devices/lab_pin.sym} 820 230 0 1 {name=l27 lab=CLKL}
C {devices/lab_pin.sym} 820 200 0 1 {name=l28 lab=VDD}
T {about 170 fF: 34 nand3 inputs, 20 latches and wire; 12 um for the read access at ss_cold} 860 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MNCL W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l29 lab=CLKL}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l30 lab=CK1}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l32 lab=VSS}
T {the fall only has to lead the replica, so a third of the pull-up} 1260 210 0 0 0.2 0.2 {}
T {enable latches, open while CLKL and LATCH_N are low} -60 320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPG1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 370 0 1 {name=l33 lab=VDDP}
C {devices/lab_pin.sym} -20 400 0 0 {name=l34 lab=CLKL}
C {devices/lab_pin.sym} 20 430 0 1 {name=l35 lab=G1}
C {devices/lab_pin.sym} 20 400 0 1 {name=l36 lab=VDD}
T {series pair, twice the nmos width} 60 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MPG2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 370 0 1 {name=l37 lab=G1}
C {devices/lab_pin.sym} 380 400 0 0 {name=l38 lab=LATCH_N}
C {devices/lab_pin.sym} 420 430 0 1 {name=l39 lab=G}
C {devices/lab_pin.sym} 420 400 0 1 {name=l40 lab=VDD}
T {as MPG1} 460 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MNG1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 370 0 1 {name=l41 lab=G}
C {devices/lab_pin.sym} 780 400 0 0 {name=l42 lab=CLKL}
C {devices/lab_pin.sym} 820 430 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 820 400 0 1 {name=l44 lab=VSS}
T {minimum} 860 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MNG2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l45 lab=G}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l46 lab=LATCH_N}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l48 lab=VSS}
T {minimum} 1260 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPGB W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 1 {name=l49 lab=VDDP}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 lab=G}
C {devices/lab_pin.sym} 20 630 0 1 {name=l51 lab=GB}
C {devices/lab_pin.sym} 20 600 0 1 {name=l52 lab=VDD}
T {twice the pull-down} 60 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MNGB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 570 0 1 {name=l53 lab=GB}
C {devices/lab_pin.sym} 380 600 0 0 {name=l54 lab=G}
C {devices/lab_pin.sym} 420 630 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 420 600 0 1 {name=l56 lab=VSS}
T {minimum} 460 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MPRX W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 770 0 1 {name=l65 lab=VDDP}
C {devices/lab_pin.sym} -20 800 0 0 {name=l66 lab=XRB}
C {devices/lab_pin.sym} 20 830 0 1 {name=l67 lab=RDL}
C {devices/lab_pin.sym} 20 800 0 1 {name=l68 lab=VDD}
T {drives the two complex gates} 60 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MNRX W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 770 0 1 {name=l69 lab=RDL}
C {devices/lab_pin.sym} 380 800 0 0 {name=l70 lab=XRB}
C {devices/lab_pin.sym} 420 830 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 420 800 0 1 {name=l72 lab=VSS}
T {minimum} 460 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=MPRQ W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 770 0 1 {name=l73 lab=VDDP}
C {devices/lab_pin.sym} 780 800 0 0 {name=l74 lab=RDL}
C {devices/lab_pin.sym} 820 830 0 1 {name=l75 lab=RDLB}
C {devices/lab_pin.sym} 820 800 0 1 {name=l76 lab=VDD}
T {twice the pull-down} 860 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MNRQ W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l77 lab=RDLB}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l78 lab=RDL}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l80 lab=VSS}
T {minimum} 1260 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MNRF W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 970 0 1 {name=l81 lab=XRB}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l82 lab=GB}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l83 lab=RDLB}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l84 lab=VSS}
T {minimum feedback} 60 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=MPRF W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 970 0 1 {name=l85 lab=XRB}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l86 lab=G}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l87 lab=RDLB}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l88 lab=VDD}
T {as MNRF} 460 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MPWX W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l97 lab=VDDP}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l98 lab=XWB}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l99 lab=WRL}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l100 lab=VDD}
T {drives the complex gate} 60 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MNWX W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l101 lab=WRL}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l102 lab=XWB}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l104 lab=VSS}
T {minimum} 460 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MPWQ W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l105 lab=VDDP}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l106 lab=WRL}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l107 lab=WRLB}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l108 lab=VDD}
T {twice the pull-down} 860 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MNWQ W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l109 lab=WRLB}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l110 lab=WRL}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l112 lab=VSS}
T {minimum} 1260 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MNWF W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l113 lab=XWB}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l114 lab=GB}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l115 lab=WRLB}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l116 lab=VSS}
T {minimum feedback} 60 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1400 0 0 {name=MPWF W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1370 0 1 {name=l117 lab=XWB}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l118 lab=G}
C {devices/lab_pin.sym} 420 1430 0 1 {name=l119 lab=WRLB}
C {devices/lab_pin.sym} 420 1400 0 1 {name=l120 lab=VDD}
T {as MNWF} 460 1410 0 0 0.2 0.2 {}
T {precharge off: RETA or a read while CLKL or the replica is high} 740 1320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1400 0 0 {name=MNP1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1370 0 1 {name=l121 lab=PREB}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l122 lab=RETA}
C {devices/lab_pin.sym} 820 1430 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 820 1400 0 1 {name=l124 lab=VSS}
T {pulls PREB low at sleep entry; RETA, not ISO, so the precharge restores the bitlines while VDDP comes up at wake} 860 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1400 0 0 {name=MNP2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1370 0 1 {name=l125 lab=PREB}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l126 lab=RDL}
C {devices/lab_pin.sym} 1220 1430 0 1 {name=l127 lab=P1}
C {devices/lab_pin.sym} 1220 1400 0 1 {name=l128 lab=VSS}
T {two in series at twice minimum} 1260 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MNP3 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l129 lab=P1}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l130 lab=CLKL}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l132 lab=VSS}
T {as MNP2} 60 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=MNP4 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1570 0 1 {name=l133 lab=P1}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l134 lab=REPLICA}
C {devices/lab_pin.sym} 420 1630 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 420 1600 0 1 {name=l136 lab=VSS}
T {as MNP2} 460 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1600 0 0 {name=MPP1 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1570 0 1 {name=l137 lab=VDDP}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l138 lab=RETA}
C {devices/lab_pin.sym} 820 1630 0 1 {name=l139 lab=P2}
C {devices/lab_pin.sym} 820 1600 0 1 {name=l140 lab=VDD}
T {two in series, twice the nmos} 860 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1600 0 0 {name=MPP2 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1570 0 1 {name=l141 lab=P2}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l142 lab=RDL}
C {devices/lab_pin.sym} 1220 1630 0 1 {name=l143 lab=PREB}
C {devices/lab_pin.sym} 1220 1600 0 1 {name=l144 lab=VDD}
T {as MPP1} 1260 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MPP3 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l145 lab=P2}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l146 lab=CLKL}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l147 lab=P3}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l148 lab=VDD}
T {three in series on this branch} 60 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1800 0 0 {name=MPP4 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1770 0 1 {name=l149 lab=P3}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l150 lab=REPLICA}
C {devices/lab_pin.sym} 420 1830 0 1 {name=l151 lab=PREB}
C {devices/lab_pin.sym} 420 1800 0 1 {name=l152 lab=VDD}
T {as MPP3} 460 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1800 0 0 {name=MPPD W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1770 0 1 {name=l153 lab=VDD}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l154 lab=PREB}
C {devices/lab_pin.sym} 820 1830 0 1 {name=l155 lab=PRE_N}
C {devices/lab_pin.sym} 820 1800 0 1 {name=l156 lab=VDD}
T {on VDD and on in sleep, so PRE_N stays high; minimum length leaks nothing when on} 860 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1800 0 0 {name=MNPD W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1770 0 1 {name=l157 lab=PRE_N}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l158 lab=PREB}
C {devices/lab_pin.sym} 1220 1830 0 1 {name=l159 lab=PD}
C {devices/lab_pin.sym} 1220 1800 0 1 {name=l160 lab=VSS}
T {weak and long: PRE_N falls over about a nanosecond, which spreads the restore of 16 bitlines; the low phase leaves time} 1260 1810 0 0 0.2 0.2 {}
T {sense enable, falls with CLKL} -60 1920 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=MPS1 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l161 lab=VDDP}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l162 lab=CLKL}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l163 lab=SAEB}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l164 lab=VDD}
T {SAE must fall ahead of the word lines} 60 2010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2000 0 0 {name=MPS2 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1970 0 1 {name=l165 lab=VDDP}
C {devices/lab_pin.sym} 380 2000 0 0 {name=l166 lab=RDL}
C {devices/lab_pin.sym} 420 2030 0 1 {name=l167 lab=SAEB}
C {devices/lab_pin.sym} 420 2000 0 1 {name=l168 lab=VDD}
T {as MPS1} 460 2010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2000 0 0 {name=MNS1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1970 0 1 {name=l169 lab=SAEB}
C {devices/lab_pin.sym} 780 2000 0 0 {name=l170 lab=CLKL}
C {devices/lab_pin.sym} 820 2030 0 1 {name=l171 lab=S1}
C {devices/lab_pin.sym} 820 2000 0 1 {name=l172 lab=VSS}
T {series pair} 860 2010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2000 0 0 {name=MNS2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1970 0 1 {name=l173 lab=S1}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=l174 lab=RDL}
C {devices/lab_pin.sym} 1220 2030 0 1 {name=l175 lab=VSS}
C {devices/lab_pin.sym} 1220 2000 0 1 {name=l176 lab=VSS}
T {as MNS1} 1260 2010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=MPSD W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l177 lab=SN1}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l178 lab=SAEB}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l179 lab=SAE}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l180 lab=VDD}
T {series pair on VDD with MPSI, at about the drive of a 2 um pull-up} 60 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2200 0 0 {name=MNSD W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 2170 0 1 {name=l181 lab=SAE}
C {devices/lab_pin.sym} 380 2200 0 0 {name=l182 lab=SAEB}
C {devices/lab_pin.sym} 420 2230 0 1 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 420 2200 0 1 {name=l184 lab=VSS}
T {falls ahead of the word lines} 460 2210 0 0 0.2 0.2 {}
T {write enable until the replica falls, never in sleep} 740 2120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2200 0 0 {name=MNW1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 2170 0 1 {name=l185 lab=WDB}
C {devices/lab_pin.sym} 780 2200 0 0 {name=l186 lab=WRL}
C {devices/lab_pin.sym} 820 2230 0 1 {name=l187 lab=W1}
C {devices/lab_pin.sym} 820 2200 0 1 {name=l188 lab=VSS}
T {three in series at twice minimum} 860 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2200 0 0 {name=MNW2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 2170 0 1 {name=l189 lab=W1}
C {devices/lab_pin.sym} 1180 2200 0 0 {name=l190 lab=ISOB}
C {devices/lab_pin.sym} 1220 2230 0 1 {name=l191 lab=W2}
C {devices/lab_pin.sym} 1220 2200 0 1 {name=l192 lab=VSS}
T {as MNW1} 1260 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MNW3 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l193 lab=W2}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l194 lab=CLKL}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l195 lab=VSS}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l196 lab=VSS}
T {as MNW1} 60 2410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2400 0 0 {name=MNW4 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 2370 0 1 {name=l197 lab=W2}
C {devices/lab_pin.sym} 380 2400 0 0 {name=l198 lab=REPLICA}
C {devices/lab_pin.sym} 420 2430 0 1 {name=l199 lab=VSS}
C {devices/lab_pin.sym} 420 2400 0 1 {name=l200 lab=VSS}
T {as MNW1} 460 2410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2400 0 0 {name=MPW1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 2370 0 1 {name=l201 lab=VDDP}
C {devices/lab_pin.sym} 780 2400 0 0 {name=l202 lab=WRL}
C {devices/lab_pin.sym} 820 2430 0 1 {name=l203 lab=WDB}
C {devices/lab_pin.sym} 820 2400 0 1 {name=l204 lab=VDD}
T {parallel pull-ups} 860 2410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2400 0 0 {name=MPW2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 2370 0 1 {name=l205 lab=VDDP}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l206 lab=ISOB}
C {devices/lab_pin.sym} 1220 2430 0 1 {name=l207 lab=WDB}
C {devices/lab_pin.sym} 1220 2400 0 1 {name=l208 lab=VDD}
T {as MPW1} 1260 2410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2600 0 0 {name=MPW3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2570 0 1 {name=l209 lab=VDDP}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l210 lab=CLKL}
C {devices/lab_pin.sym} 20 2630 0 1 {name=l211 lab=W3}
C {devices/lab_pin.sym} 20 2600 0 1 {name=l212 lab=VDD}
T {series pair with MPW4} 60 2610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2600 0 0 {name=MPW4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 2570 0 1 {name=l213 lab=W3}
C {devices/lab_pin.sym} 380 2600 0 0 {name=l214 lab=REPLICA}
C {devices/lab_pin.sym} 420 2630 0 1 {name=l215 lab=WDB}
C {devices/lab_pin.sym} 420 2600 0 1 {name=l216 lab=VDD}
T {as MPW3} 460 2610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2600 0 0 {name=MPWD W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 2570 0 1 {name=l217 lab=VDDP}
C {devices/lab_pin.sym} 780 2600 0 0 {name=l218 lab=WDB}
C {devices/lab_pin.sym} 820 2630 0 1 {name=l219 lab=WDEN}
C {devices/lab_pin.sym} 820 2600 0 1 {name=l220 lab=VDD}
T {32 pull-down gates in the write drivers} 860 2610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2600 0 0 {name=MNWD W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 2570 0 1 {name=l221 lab=WDEN}
C {devices/lab_pin.sym} 1180 2600 0 0 {name=l222 lab=WDB}
C {devices/lab_pin.sym} 1220 2630 0 1 {name=l223 lab=VSS}
C {devices/lab_pin.sym} 1220 2600 0 1 {name=l224 lab=VSS}
T {half the pull-up} 1260 2610 0 0 0.2 0.2 {}
T {latch release, after the replica falls} -60 2720 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2800 0 0 {name=MPL1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2770 0 1 {name=l225 lab=VDDP}
C {devices/lab_pin.sym} -20 2800 0 0 {name=l226 lab=REPLICA}
C {devices/lab_pin.sym} 20 2830 0 1 {name=l227 lab=LNB}
C {devices/lab_pin.sym} 20 2800 0 1 {name=l228 lab=VDD}
T {twice the pull-down} 60 2810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2800 0 0 {name=MNL1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 2770 0 1 {name=l229 lab=LNB}
C {devices/lab_pin.sym} 380 2800 0 0 {name=l230 lab=REPLICA}
C {devices/lab_pin.sym} 420 2830 0 1 {name=l231 lab=VSS}
C {devices/lab_pin.sym} 420 2800 0 1 {name=l232 lab=VSS}
T {minimum, the replica is lightly loaded} 460 2810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2800 0 0 {name=MPL2 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 2770 0 1 {name=l233 lab=VDDP}
C {devices/lab_pin.sym} 780 2800 0 0 {name=l234 lab=LNB}
C {devices/lab_pin.sym} 820 2830 0 1 {name=l235 lab=LATCH_N}
C {devices/lab_pin.sym} 820 2800 0 1 {name=l236 lab=VDD}
T {20 latch gates and wire} 860 2810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2800 0 0 {name=MNL2 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 2770 0 1 {name=l237 lab=LATCH_N}
C {devices/lab_pin.sym} 1180 2800 0 0 {name=l238 lab=LNB}
C {devices/lab_pin.sym} 1220 2830 0 1 {name=l239 lab=VSS}
C {devices/lab_pin.sym} 1220 2800 0 1 {name=l240 lab=VSS}
T {half the pull-up} 1260 2810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MPRI1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 570 0 1 {name=l241 lab=VDDP}
C {devices/lab_pin.sym} 780 600 0 0 {name=l242 lab=RDEN}
C {devices/lab_pin.sym} 820 630 0 1 {name=l243 lab=RI1}
C {devices/lab_pin.sym} 820 600 0 1 {name=l244 lab=VDD}
T {clocked input inverter, gates only on RDEN; the enables may change while the replica is high, so they are held here} 860 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MPRI2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l245 lab=RI1}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l246 lab=GB}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l247 lab=XRB}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l248 lab=VDD}
T {as MPRI1} 1260 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1000 0 0 {name=MPWI1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 970 0 1 {name=l249 lab=VDDP}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l250 lab=WREN}
C {devices/lab_pin.sym} 820 1030 0 1 {name=l251 lab=WI1}
C {devices/lab_pin.sym} 820 1000 0 1 {name=l252 lab=VDD}
T {as MPRI1, on WREN} 860 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=MPWI2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l253 lab=WI1}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l254 lab=GB}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l255 lab=XWB}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l256 lab=VDD}
T {as MPRI1} 1260 1010 0 0 0.2 0.2 {}
T {enable latch inputs, pull-down halves} -60 2920 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3000 0 0 {name=MNRI2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2970 0 1 {name=l257 lab=XRB}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l258 lab=G}
C {devices/lab_pin.sym} 20 3030 0 1 {name=l259 lab=RI2}
C {devices/lab_pin.sym} 20 3000 0 1 {name=l260 lab=VSS}
T {minimum} 60 3010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 3000 0 0 {name=MNRI1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 2970 0 1 {name=l261 lab=RI2}
C {devices/lab_pin.sym} 380 3000 0 0 {name=l262 lab=RDEN}
C {devices/lab_pin.sym} 420 3030 0 1 {name=l263 lab=VSS}
C {devices/lab_pin.sym} 420 3000 0 1 {name=l264 lab=VSS}
T {minimum} 460 3010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 3000 0 0 {name=MNWI2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 2970 0 1 {name=l265 lab=XWB}
C {devices/lab_pin.sym} 780 3000 0 0 {name=l266 lab=G}
C {devices/lab_pin.sym} 820 3030 0 1 {name=l267 lab=WI2}
C {devices/lab_pin.sym} 820 3000 0 1 {name=l268 lab=VSS}
T {minimum} 860 3010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3000 0 0 {name=MNWI1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 2970 0 1 {name=l269 lab=WI2}
C {devices/lab_pin.sym} 1180 3000 0 0 {name=l270 lab=WREN}
C {devices/lab_pin.sym} 1220 3030 0 1 {name=l271 lab=VSS}
C {devices/lab_pin.sym} 1220 3000 0 1 {name=l272 lab=VSS}
T {minimum} 1260 3010 0 0 0.2 0.2 {}
T {SAE held low by ISO, so the output latches stay closed while VDDP is down} -60 3120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3200 0 0 {name=MPSI W=8 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 3170 0 1 {name=l273 lab=VDD}
C {devices/lab_pin.sym} -20 3200 0 0 {name=l274 lab=ISO}
C {devices/lab_pin.sym} 20 3230 0 1 {name=l275 lab=SN1}
C {devices/lab_pin.sym} 20 3200 0 1 {name=l276 lab=VDD}
T {off in sleep, so 0.25 um long and widened} 60 3210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 3200 0 0 {name=MNSI W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 3170 0 1 {name=l277 lab=SAE}
C {devices/lab_pin.sym} 380 3200 0 0 {name=l278 lab=ISO}
C {devices/lab_pin.sym} 420 3230 0 1 {name=l279 lab=VSS}
C {devices/lab_pin.sym} 420 3200 0 1 {name=l280 lab=VSS}
T {minimum, SAE is already low when ISO rises} 460 3210 0 0 0.2 0.2 {}
T {PRE_N off a stage ahead of the word line: CK1 turns the precharge off on a read before CLKL raises RWL} -60 3320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3400 0 0 {name=MPPR W=12 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 3370 0 1 {name=l281 lab=VDD}
C {devices/lab_pin.sym} -20 3400 0 0 {name=l282 lab=RDLB}
C {devices/lab_pin.sym} 20 3430 0 1 {name=l283 lab=PR}
C {devices/lab_pin.sym} 20 3400 0 1 {name=l284 lab=VDD}
T {read enable leg on VDD, on in sleep with PRE_N high; static through the access, so wide} 60 3410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 3400 0 0 {name=MPPC W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 3370 0 1 {name=l285 lab=PR}
C {devices/lab_pin.sym} 380 3400 0 0 {name=l286 lab=CK1}
C {devices/lab_pin.sym} 420 3430 0 1 {name=l287 lab=PRE_N}
C {devices/lab_pin.sym} 420 3400 0 1 {name=l288 lab=VDD}
T {with MPPR, pulls PRE_N up as CK1 falls; on VDD like MPPD} 460 3410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 3400 0 0 {name=MNPG W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 3370 0 1 {name=l289 lab=PD}
C {devices/lab_pin.sym} 780 3400 0 0 {name=l290 lab=CK1}
C {devices/lab_pin.sym} 820 3430 0 1 {name=l291 lab=VSS}
C {devices/lab_pin.sym} 820 3400 0 1 {name=l292 lab=VSS}
T {cuts MNPD while CK1 is low on a read, so it does not fight MPPC; wide beside MNPD} 860 3410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3400 0 0 {name=MNPR W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 3370 0 1 {name=l293 lab=PD}
C {devices/lab_pin.sym} 1180 3400 0 0 {name=l294 lab=RDLB}
C {devices/lab_pin.sym} 1220 3430 0 1 {name=l295 lab=VSS}
C {devices/lab_pin.sym} 1220 3400 0 1 {name=l296 lab=VSS}
T {as MNPG, on RDLB: outside reads MNPD holds PRE_N low through a long high phase} 1260 3410 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -400 30 0 0 {name=p2 lab=RDEN}
C {devices/ipin.sym} -400 60 0 0 {name=p3 lab=WREN}
C {devices/ipin.sym} -400 90 0 0 {name=p4 lab=ISO}
C {devices/ipin.sym} -400 120 0 0 {name=p5 lab=RETA}
C {devices/ipin.sym} -400 150 0 0 {name=p6 lab=REPLICA}
C {devices/opin.sym} -400 180 0 0 {name=p7 lab=CLKL}
C {devices/opin.sym} -400 210 0 0 {name=p8 lab=SAE}
C {devices/opin.sym} -400 240 0 0 {name=p9 lab=PRE_N}
C {devices/opin.sym} -400 270 0 0 {name=p10 lab=LATCH_N}
C {devices/opin.sym} -400 300 0 0 {name=p11 lab=WDEN}
C {devices/iopin.sym} -400 330 0 0 {name=p12 lab=VDDP}
C {devices/iopin.sym} -400 360 0 0 {name=p13 lab=VDD}
C {devices/iopin.sym} -400 390 0 0 {name=p14 lab=VSS}
