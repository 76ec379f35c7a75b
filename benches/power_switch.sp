Vanrow power switch: wake of the present periphery from a collapsed VDDP, reads through the headers, sleep current
.include ../spice/array_core.sp
.include ../spice/decoder.sp
.include ../spice/columns.sp
.include ../spice/regulator.sp
.include drivers.sp
.include ../build/ic/array_core_lone.ic

* supplies: switch and periphery, regulator, drivers, and a second switch held in sleep
vdd vdd 0 {vdd}
vddr vddr 0 {vdd}
vddio vddio 0 {vdd}
vdd_sleep vdd_sleep 0 {vdd}
vref_source vref_source 0 {vref}
rref vref_source vref 10k
iref vddio iref 100n
rref_shunt vddio iref 100meg

* RET falls at 10 ns with the clock stopped low. Reads of words 0, 15, 1 and 14
* follow at 55, 65, 75 and 85 ns, and RET rises again at 100 ns. Word 0 holds
* ones, which discharge every read bitline, and the others hold zeros.
vsrc_ret src_ret 0 pwl(0 {vdd} 9.95n {vdd} 10.05n 0 99.95n 0 100.05n {vdd})
vsrc_clk src_clk 0 pwl(0 0 54.95n 0 55.05n {vdd} 59.95n {vdd} 60.05n 0 64.95n 0 65.05n {vdd} 69.95n {vdd} 70.05n 0
+ 74.95n 0 75.05n {vdd} 79.95n {vdd} 80.05n 0 84.95n 0 85.05n {vdd} 89.95n {vdd} 90.05n 0)
vsrc_rden src_rden 0 pwl(0 0 49.95n 0 50.05n {vdd} 90.95n {vdd} 91.05n 0)
vsrc_wren src_wren 0 0
vsrc_rst_n src_rst_n 0 {vdd}
vsrc_a0 src_a0 0 pwl(0 0 55.95n 0 56.05n {vdd} 75.95n {vdd} 76.05n 0)
vsrc_a1 src_a1 0 pwl(0 0 55.95n 0 56.05n {vdd} 65.95n {vdd} 66.05n 0 75.95n 0 76.05n {vdd})
vsrc_a2 src_a2 0 pwl(0 0 55.95n 0 56.05n {vdd} 65.95n {vdd} 66.05n 0 75.95n 0 76.05n {vdd})
vsrc_a3 src_a3 0 pwl(0 0 55.95n 0 56.05n {vdd} 65.95n {vdd} 66.05n 0 75.95n 0 76.05n {vdd})
vsrc_din0 src_din0 0 0
vsrc_din1 src_din1 0 0
vsrc_din2 src_din2 0 0
vsrc_din3 src_din3 0 0
vsrc_din4 src_din4 0 0
vsrc_din5 src_din5 0 0
vsrc_din6 src_din6 0 0
vsrc_din7 src_din7 0 0
vsrc_din8 src_din8 0 0
vsrc_din9 src_din9 0 0
vsrc_din10 src_din10 0 0
vsrc_din11 src_din11 0 0
vsrc_din12 src_din12 0 0
vsrc_din13 src_din13 0 0
vsrc_din14 src_din14 0 0
vsrc_din15 src_din15 0 0

* the drivers' EN, WE and SLEEP buffers carry RDEN, WREN and RET here
xdrivers src_clk src_rst_n src_rden src_wren src_ret src_a0 src_a1 src_a2 src_a3
+ src_din0 src_din1 src_din2 src_din3 src_din4 src_din5 src_din6 src_din7 src_din8 src_din9 src_din10 src_din11 src_din12 src_din13 src_din14 src_din15
+ clk rst_n rden wren ret a0 a1 a2 a3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ vddio 0 drivers

* switch on the always-on supply
xswitch ret vddp iso vdd 0 power_switch

* vanrow_core's blocks, with the periphery and the precharge row on VDDP and
* ISO where the periphery takes RET. The cells tie their n-wells to their
* supply port, so here the wells sit on VDDP and add to its capacitance.
xtiming clk rden wren iso replica clkl sae pre_n latch_n wden vddp 0 timing

xdecoder a0 a1 a2 a3 clkl latch_n rden wren
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ replica vddp 0 decoder

xarray_core rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11 wblb12 wblb13 wblb14 wblb15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ pre_n vdda vddp 0 array_core

xcolumns rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11 wblb12 wblb13 wblb14 wblb15
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ sae clkl latch_n wden iso vddp 0 columns

xregulator vref iref ret vdda vddr 0 regulator

* vanrow_core's wire loads, and ISO's share of the clamps and the wire across the macro
cw_clkl clkl 0 30f
cw_sae sae 0 15f
cw_pre_n pre_n 0 15f
cw_latch_n latch_n 0 25f
cw_wden wden 0 15f
cw_rden rden 0 15f
cw_wren wren 0 15f
cw_iso iso 0 150f

xloads dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vddio 0 dout_loads

* sleep current: RET held high, VDDP collapsed, then at half the supply, then at
* the supply. The resistor keeps the trapezoidal rule from ringing in the
* source's current across the header's junctions after each step.
vsrc_sleep_ret src_sleep_ret 0 {vdd}
xbuf_sleep_ret src_sleep_ret 0 0 vddio vddio sleep_ret sky130_fd_sc_hd__buf_2
xsleep sleep_ret sleep_vddp sleep_iso vdd_sleep 0 power_switch
vsrc_sleep_vddp src_sleep_vddp 0 pwl(0 0 35n 0 36n {vdd/2} 70n {vdd/2} 71n {vdd})
rsleep_vddp src_sleep_vddp sleep_vddp 1k
c_sleep_iso sleep_iso 0 200f

* a collapsed VDDP after a long sleep
.ic v(vddp)=0

.control
set wr_singlescale
set wr_vecnames
save vdd clk ret iso vddp xswitch.gm sleep_vddp vdd#branch vdd_sleep#branch
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
tran 50p 110n
let i_supply = -i(vdd)
let i_sleep = -i(vdd_sleep)
wrdata power_switch.dat v(vdd) v(clk) v(ret) v(iso) v(vddp) xswitch.gm i_supply i_sleep v(sleep_vddp)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.endc
