Vanrow resets in sleep from a collapsed periphery supply: SLEEP low with the clock running, SLEEP high with the clock stopped, then SLEEP low with the clock stopped
.include ../spice/vanrow_core.sp
.include ../build/controller/controller.spice
.include drivers.sp
.include ../build/stim/wake_reset.inc
.include ../build/ic/core_checkerboard.ic

* supplies: core, regulator, controller and bench drivers apart
vdd vdd 0 {vdd}
vddr vddr 0 {vdd}
vddc vddc 0 {vdd}
vddio vddio 0 {vdd}
vref_source vref_source 0 {vref}
rref vref_source vref 10k
iref vddio iref 100n
rref_shunt vddio iref 100meg

xdrivers src_clk src_rst_n src_en src_we src_sleep src_a0 src_a1 src_a2 src_a3
+ src_din0 src_din1 src_din2 src_din3 src_din4 src_din5 src_din6 src_din7 src_din8 src_din9 src_din10 src_din11 src_din12 src_din13 src_din14 src_din15
+ clk rst_n en we sleep a0 a1 a2 a3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ vddio 0 drivers

xctrl clk rst_n en we sleep rden wren ret ready vddc 0 controller

xcore clk a0 a1 a2 a3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vref iref rden wren ret vdd vddr 0 vanrow_core

xloads dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vddio 0 dout_loads

* VDDP's collapse: at the cold corners the periphery's own leakage takes milliseconds to bring VDDP
* down, so this NMOS stands in for it for 1 us in each pause and is then released, well ahead of
* the reset, from which on VDDP floats as the chip leaves it
vsrc_collapse src_collapse 0 pwl(0 0 0.5u 0 0.501u {vdd} 1.5u {vdd} 1.501u 0
+ 26.5u 0 26.501u {vdd} 27.5u {vdd} 27.501u 0)
xbuf_collapse src_collapse 0 0 vddio vddio collapse sky130_fd_sc_hd__buf_2
* 1 um: a few hundred uA, VDDP at VSS within the microsecond at every corner
xcollapse xcore.vddp collapse 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.include wake_reset_measure.sp
