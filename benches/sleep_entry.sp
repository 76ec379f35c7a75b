Vanrow sleep entry with the clock running under RET, a 50 us sleep and a read of all 16 words after wake
.include ../spice/vanrow_core.sp
.include ../build/controller/controller.spice
.include drivers.sp
.include ../build/stim/sleep_entry.inc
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

* retention load on the array supply
iload xcore.vdda 0 {iload}

xloads dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vddio 0 dout_loads

.control
set wr_singlescale
set wr_vecnames
save vdd vddr vddc clk ret ready xcore.vdda xcore.vddp xcore.xregulator.gate xcore.iso xcore.pre_n xcore.clkl xcore.replica vddr#branch vdd#branch vddc#branch
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ xcore.rwl0 xcore.rwl1 xcore.rwl2 xcore.rwl3 xcore.rwl4 xcore.rwl5 xcore.rwl6 xcore.rwl7 xcore.rwl8 xcore.rwl9 xcore.rwl10 xcore.rwl11 xcore.rwl12 xcore.rwl13 xcore.rwl14 xcore.rwl15
+ xcore.wwl0 xcore.wwl1 xcore.wwl2 xcore.wwl3 xcore.wwl4 xcore.wwl5 xcore.wwl6 xcore.wwl7 xcore.wwl8 xcore.wwl9 xcore.wwl10 xcore.wwl11 xcore.wwl12 xcore.wwl13 xcore.wwl14 xcore.wwl15
+ xcore.rbl0 xcore.rbl1 xcore.rbl2 xcore.rbl3 xcore.rbl4 xcore.rbl5 xcore.rbl6 xcore.rbl7 xcore.rbl8 xcore.rbl9 xcore.rbl10 xcore.rbl11 xcore.rbl12 xcore.rbl13 xcore.rbl14 xcore.rbl15
* at most 100 ns a step: with 500 ns steps Newton flipped every cell and latch at once as VDDA fell
tran 50n 50.345u 0 100n
let half = v(vdd)[0]/2
let supply_power = v(vdd)*(-i(vdd))
wrdata sleep_entry.dat v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) supply_power
wrdata sleep_vdda.dat v(xcore.vdda) v(ret) v(ready) v(xcore.vddp)

* SLEEP is sampled at 75 ns and RET rises after the edge at 85 ns. The clock
* stops low at 130 ns and restarts at 50.135 us with SLEEP low.
let sleep_start = 90n
let wake = 50.135u
meas tran t_ret_rise when v(ret)=$&half rise=1
meas tran t_ret_fall when v(ret)=$&half fall=1 td=$&sleep_start
meas tran ret_min_v min v(ret) from=$&sleep_start to=$&wake
let misplaced = (t_ret_rise lt 85n) + (t_ret_rise gt sleep_start) + (ret_min_v lt half) + (t_ret_fall gt wake + 5n)
if misplaced gt 0
  echo Error: RET did not rise at 85 ns or fall at the wake edge
end

* array supply over the sleep, before the wake
meas tran vdda_v avg v(xcore.vdda) from=49u to=50u
meas tran vdda_min_v min v(xcore.vdda) from=$&sleep_start to=$&wake
meas tran vdda_max_v max v(xcore.vdda) from=40u to=50u
meas tran vdda_wake_max_v max v(xcore.vdda) from=$&wake to=50.345u

* sleep state over the running clock and the pause: precharge off, every word line low
meas tran pre_n_min_v min v(xcore.pre_n) from=$&sleep_start to=$&wake
meas tran clkl_max_v max v(xcore.clkl) from=$&sleep_start to=$&wake
meas tran replica_max_v max v(xcore.replica) from=$&sleep_start to=$&wake
let rwl_max_v = replica_max_v
let wwl_max_v = 0
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let line_max = -1
  meas tran line_max max v(xcore.rwl$row) from=$&sleep_start to=$&wake
  if line_max lt 0
    echo Error: no read word line level for row $row
  end
  if line_max gt rwl_max_v
    let rwl_max_v = line_max
  end
  let line_max = -1
  meas tran line_max max v(xcore.wwl$row) from=$&sleep_start to=$&wake
  if line_max lt 0
    echo Error: no write word line level for row $row
  end
  if line_max gt wwl_max_v
    let wwl_max_v = line_max
  end
end
let pre_n_share = pre_n_min_v/v(vdd)[0]

* floating read bitlines at the end of the sleep, and the periphery current
let rbl_min_v = 10
foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bitline = -1
  meas tran bitline find v(xcore.rbl$column) at=50.1u
  if bitline lt -0.5
    echo Error: no read bitline level for column $column
  end
  if bitline lt rbl_min_v
    let rbl_min_v = bitline
  end
end
meas tran i_vdd avg i(vdd) from=45u to=50u
let i_vdd_ua = -i_vdd*1e6

* READY after the wake edge, ahead of the first read at 50.185 us
meas tran t_ready when v(ready)=$&half rise=1 td=$&wake
let ready_ns = (t_ready - wake)*1e9
let late = (t_ready lt wake) + (ready_ns gt 50)
if late gt 0
  echo Error: READY did not rise within five cycles of the wake edge
end

* the array's word lines from the wake edge until READY, while VDDP and ISO come back; the
* replica row fires at every clock edge once RET is low, so it is left out here
let wake_wl_max_v = 0
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let line_max = -1
  meas tran line_max max v(xcore.rwl$row) from=$&wake to=$&t_ready
  if line_max lt 0
    echo Error: no read word line level for row $row in the wake
  end
  if line_max gt wake_wl_max_v
    let wake_wl_max_v = line_max
  end
  let line_max = -1
  meas tran line_max max v(xcore.wwl$row) from=$&wake to=$&t_ready
  if line_max lt 0
    echo Error: no write word line level for row $row in the wake
  end
  if line_max gt wake_wl_max_v
    let wake_wl_max_v = line_max
  end
end
* the periphery's supply: its level at the wake edge, its settling, and its lowest value from READY on
let near_vdd = v(vdd)[0] - 0.05
meas tran vddp_sleep_v find v(xcore.vddp) at=$&wake
meas tran gate_sleep_v find v(xcore.xregulator.gate) at=$&wake
if vddp_sleep_v lt near_vdd
  meas tran t_vddp_back when v(xcore.vddp)=$&near_vdd rise=1 td=$&wake
  let vddp_settle_ns = (t_vddp_back - wake)*1e9
else
  let vddp_settle_ns = 0
  echo Note: VDDP was at $&vddp_sleep_v V at the wake edge and within 50 mV of VDD so the settle of 0 ns measures no wake
end
meas tran vddp_min min v(xcore.vddp) from=$&t_ready to=50.345u
let vddp_droop_mv = (v(vdd)[0] - vddp_min)*1000

* peak current into the macro, core, regulator and controller together, at the wake and in the reads after it
let supply_current = -(i(vdd) + i(vddr) + i(vddc))
meas tran wake_peak max supply_current from=$&wake to=$&t_ready
meas tran read_peak max supply_current from=50.18u to=50.345u
let wake_peak_ma = wake_peak*1e3
let read_peak_ma = read_peak*1e3
let wake_peak_share = wake_peak/read_peak
let core_current = -i(vdd)
let regulator_current = -i(vddr)
meas tran wake_core_peak max core_current from=$&wake to=$&t_ready
meas tran wake_regulator_peak max regulator_current from=$&wake to=$&t_ready
let wake_core_peak_ma = wake_core_peak*1e3
let wake_regulator_peak_ma = wake_regulator_peak*1e3
print vdda_v vdda_min_v vdda_max_v vdda_wake_max_v pre_n_min_v pre_n_share clkl_max_v rwl_max_v wwl_max_v rbl_min_v i_vdd_ua ready_ns
print wake_wl_max_v
print gate_sleep_v vddp_sleep_v vddp_settle_ns vddp_droop_mv wake_peak_ma read_peak_ma wake_peak_share wake_core_peak_ma wake_regulator_peak_ma
.endc
