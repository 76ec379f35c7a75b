Vanrow wake by reset from a collapsed periphery supply, then a read of all 16 words from the first allowed edge and a read of ones
.include ../spice/vanrow_core.sp
.include ../build/controller/controller.spice
.include drivers.sp
.include ../build/stim/wake_reset.inc
.include ../build/ic/core_sleep.ic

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

* the state after a sleep long enough for VDDP to collapse, which no run of tens of
* microseconds reaches at the cold corners: the periphery's supply at 0 V, the array at
* its regulated level with the pass device's gate about a threshold below VDD, where the
* bleeder's current leaves it, and the headers' turn-on latch cleared.
* The controller comes up in reset, so RET is low from the start.
.ic v(xcore.vddp)=0 v(xcore.vdda)={vref} v(xcore.xregulator.gate)={vdd-0.5} v(xcore.xpower.on)=0

.control
set wr_singlescale
set wr_vecnames
save vdd vddr vddc clk rst_n ret ready xcore.vddp xcore.vdda xcore.iso vdd#branch vddr#branch vddc#branch
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
tran 0.1n 265n
let half = v(vdd)[0]/2
let supply_current = -(i(vdd) + i(vddr) + i(vddc))
let supply_power = v(vdd)*supply_current
wrdata wake_reset.dat v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) supply_power

* RST_N is released at 30.5 ns, 4.5 ns ahead of the first read at 35 ns; the reads end at 215 ns, the
* last of them a word of ones, which discharges every read bitline
let first_edge = 35n
let reads_end = 215n
let near_vdd = v(vdd)[0] - 0.05
meas tran t_vddp_back when v(xcore.vddp)=$&near_vdd rise=1
meas tran iso_start find v(xcore.iso) at=0
meas tran t_iso_fall when v(xcore.iso)=$&half fall=1
let vddp_settle_ns = t_vddp_back*1e9
let iso_release_ns = t_iso_fall*1e9
if (iso_start lt half) + (t_iso_fall gt first_edge) gt 0
  echo Error: ISO did not hold the periphery from the start and release it before the first edge
end
meas tran vddp_min min v(xcore.vddp) from=$&first_edge to=$&reads_end
let vddp_droop_mv = (v(vdd)[0] - vddp_min)*1000

* peak current into the macro while the supplies come back, and in the reads
meas tran wake_peak max supply_current from=0 to=$&first_edge
meas tran read_peak max supply_current from=$&first_edge to=$&reads_end
let wake_peak_ma = wake_peak*1e3
let read_peak_ma = read_peak*1e3
let wake_peak_share = wake_peak/read_peak
let core_current = -i(vdd)
let regulator_current = -i(vddr)
meas tran wake_core_peak max core_current from=0 to=$&first_edge
meas tran wake_regulator_peak max regulator_current from=0 to=$&first_edge
let wake_core_peak_ma = wake_core_peak*1e3
let wake_regulator_peak_ma = wake_regulator_peak*1e3

* the reset path at the end: RET rises at 225 ns and RST_N falls at 230.5 ns
meas tran t_rst_fall when v(rst_n)=$&half fall=1 td=220n
meas tran t_ret_fall when v(ret)=$&half fall=1 td=220n
let reset_to_ret_ns = (t_ret_fall - t_rst_fall)*1e9
if (t_rst_fall lt 229n) + (t_rst_fall gt 232n) + (t_ret_fall lt t_rst_fall) gt 0
  echo Error: RST_N or RET out of place at the end of the run
end
print vddp_settle_ns iso_release_ns vddp_droop_mv wake_peak_ma read_peak_ma wake_peak_share wake_core_peak_ma wake_regulator_peak_ma reset_to_ret_ns
.endc
