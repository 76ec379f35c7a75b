Vanrow sleep entry with the clock stopped low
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
save vdd vddr vddc xcore.vdda xcore.pre_n vddr#branch vdd#branch
+ xcore.rwl0 xcore.rwl1 xcore.rwl2 xcore.rwl3 xcore.rwl4 xcore.rwl5 xcore.rwl6 xcore.rwl7 xcore.rwl8 xcore.rwl9 xcore.rwl10 xcore.rwl11 xcore.rwl12 xcore.rwl13 xcore.rwl14 xcore.rwl15
+ xcore.wwl0 xcore.wwl1 xcore.wwl2 xcore.wwl3 xcore.wwl4 xcore.wwl5 xcore.wwl6 xcore.wwl7 xcore.wwl8 xcore.wwl9 xcore.wwl10 xcore.wwl11 xcore.wwl12 xcore.wwl13 xcore.wwl14 xcore.wwl15
+ xcore.xarray_core.xarray_xr3c0_q xcore.xarray_core.xarray_xr3c1_q xcore.xarray_core.xarray_xr3c2_q xcore.xarray_core.xarray_xr3c3_q xcore.xarray_core.xarray_xr3c4_q xcore.xarray_core.xarray_xr3c5_q xcore.xarray_core.xarray_xr3c6_q xcore.xarray_core.xarray_xr3c7_q xcore.xarray_core.xarray_xr3c8_q xcore.xarray_core.xarray_xr3c9_q xcore.xarray_core.xarray_xr3c10_q xcore.xarray_core.xarray_xr3c11_q xcore.xarray_core.xarray_xr3c12_q xcore.xarray_core.xarray_xr3c13_q xcore.xarray_core.xarray_xr3c14_q xcore.xarray_core.xarray_xr3c15_q
tran 50n 50u
let sleep_start = 80n

* array supply: settled and lowest after RET rises
meas tran vdda_v avg v(xcore.vdda) from=49u to=50u
meas tran vdda_min_v min v(xcore.vdda) from=sleep_start to=50u
meas tran vdda_max_v max v(xcore.vdda) from=40u to=50u

* sleep state: precharge off, word lines low
meas tran pre_n_min_v min v(xcore.pre_n) from=sleep_start to=50u
meas tran rwl0_max max v(xcore.rwl0) from=sleep_start to=50u
meas tran wwl0_max max v(xcore.wwl0) from=sleep_start to=50u
meas tran rwl1_max max v(xcore.rwl1) from=sleep_start to=50u
meas tran wwl1_max max v(xcore.wwl1) from=sleep_start to=50u
meas tran rwl2_max max v(xcore.rwl2) from=sleep_start to=50u
meas tran wwl2_max max v(xcore.wwl2) from=sleep_start to=50u
meas tran rwl3_max max v(xcore.rwl3) from=sleep_start to=50u
meas tran wwl3_max max v(xcore.wwl3) from=sleep_start to=50u
meas tran rwl4_max max v(xcore.rwl4) from=sleep_start to=50u
meas tran wwl4_max max v(xcore.wwl4) from=sleep_start to=50u
meas tran rwl5_max max v(xcore.rwl5) from=sleep_start to=50u
meas tran wwl5_max max v(xcore.wwl5) from=sleep_start to=50u
meas tran rwl6_max max v(xcore.rwl6) from=sleep_start to=50u
meas tran wwl6_max max v(xcore.wwl6) from=sleep_start to=50u
meas tran rwl7_max max v(xcore.rwl7) from=sleep_start to=50u
meas tran wwl7_max max v(xcore.wwl7) from=sleep_start to=50u
meas tran rwl8_max max v(xcore.rwl8) from=sleep_start to=50u
meas tran wwl8_max max v(xcore.wwl8) from=sleep_start to=50u
meas tran rwl9_max max v(xcore.rwl9) from=sleep_start to=50u
meas tran wwl9_max max v(xcore.wwl9) from=sleep_start to=50u
meas tran rwl10_max max v(xcore.rwl10) from=sleep_start to=50u
meas tran wwl10_max max v(xcore.wwl10) from=sleep_start to=50u
meas tran rwl11_max max v(xcore.rwl11) from=sleep_start to=50u
meas tran wwl11_max max v(xcore.wwl11) from=sleep_start to=50u
meas tran rwl12_max max v(xcore.rwl12) from=sleep_start to=50u
meas tran wwl12_max max v(xcore.wwl12) from=sleep_start to=50u
meas tran rwl13_max max v(xcore.rwl13) from=sleep_start to=50u
meas tran wwl13_max max v(xcore.wwl13) from=sleep_start to=50u
meas tran rwl14_max max v(xcore.rwl14) from=sleep_start to=50u
meas tran wwl14_max max v(xcore.wwl14) from=sleep_start to=50u
meas tran rwl15_max max v(xcore.rwl15) from=sleep_start to=50u
meas tran wwl15_max max v(xcore.wwl15) from=sleep_start to=50u
let rwl_all = 0*vector(16)
let wwl_all = 0*vector(16)
let rwl_all[0] = rwl0_max
let wwl_all[0] = wwl0_max
let rwl_all[1] = rwl1_max
let wwl_all[1] = wwl1_max
let rwl_all[2] = rwl2_max
let wwl_all[2] = wwl2_max
let rwl_all[3] = rwl3_max
let wwl_all[3] = wwl3_max
let rwl_all[4] = rwl4_max
let wwl_all[4] = wwl4_max
let rwl_all[5] = rwl5_max
let wwl_all[5] = wwl5_max
let rwl_all[6] = rwl6_max
let wwl_all[6] = wwl6_max
let rwl_all[7] = rwl7_max
let wwl_all[7] = wwl7_max
let rwl_all[8] = rwl8_max
let wwl_all[8] = wwl8_max
let rwl_all[9] = rwl9_max
let wwl_all[9] = wwl9_max
let rwl_all[10] = rwl10_max
let wwl_all[10] = wwl10_max
let rwl_all[11] = rwl11_max
let wwl_all[11] = wwl11_max
let rwl_all[12] = rwl12_max
let wwl_all[12] = wwl12_max
let rwl_all[13] = rwl13_max
let wwl_all[13] = wwl13_max
let rwl_all[14] = rwl14_max
let wwl_all[14] = wwl14_max
let rwl_all[15] = rwl15_max
let wwl_all[15] = wwl15_max
let rwl_max_v = vecmax(rwl_all)
let wwl_max_v = vecmax(wwl_all)
meas tran i_vdd avg i(vdd) from=45u to=50u
let i_vdd_ua = -i_vdd*1e6
let pre_n_share = pre_n_min_v/v(vdd)[0]

* word 3 keeps 0x1234, the write presented after SLEEP was sampled is ignored
let expected = 0*vector(16)
let expected[2] = 1
let expected[4] = 1
let expected[5] = 1
let expected[9] = 1
let expected[12] = 1
let held_errors = 0
meas tran bit0 find v(xcore.xarray_core.xarray_xr3c0_q) at=49.9u
meas tran bit1 find v(xcore.xarray_core.xarray_xr3c1_q) at=49.9u
meas tran bit2 find v(xcore.xarray_core.xarray_xr3c2_q) at=49.9u
meas tran bit3 find v(xcore.xarray_core.xarray_xr3c3_q) at=49.9u
meas tran bit4 find v(xcore.xarray_core.xarray_xr3c4_q) at=49.9u
meas tran bit5 find v(xcore.xarray_core.xarray_xr3c5_q) at=49.9u
meas tran bit6 find v(xcore.xarray_core.xarray_xr3c6_q) at=49.9u
meas tran bit7 find v(xcore.xarray_core.xarray_xr3c7_q) at=49.9u
meas tran bit8 find v(xcore.xarray_core.xarray_xr3c8_q) at=49.9u
meas tran bit9 find v(xcore.xarray_core.xarray_xr3c9_q) at=49.9u
meas tran bit10 find v(xcore.xarray_core.xarray_xr3c10_q) at=49.9u
meas tran bit11 find v(xcore.xarray_core.xarray_xr3c11_q) at=49.9u
meas tran bit12 find v(xcore.xarray_core.xarray_xr3c12_q) at=49.9u
meas tran bit13 find v(xcore.xarray_core.xarray_xr3c13_q) at=49.9u
meas tran bit14 find v(xcore.xarray_core.xarray_xr3c14_q) at=49.9u
meas tran bit15 find v(xcore.xarray_core.xarray_xr3c15_q) at=49.9u
let held_errors = held_errors + ((bit0 gt vdda_v/2) ne expected[0])
let held_errors = held_errors + ((bit1 gt vdda_v/2) ne expected[1])
let held_errors = held_errors + ((bit2 gt vdda_v/2) ne expected[2])
let held_errors = held_errors + ((bit3 gt vdda_v/2) ne expected[3])
let held_errors = held_errors + ((bit4 gt vdda_v/2) ne expected[4])
let held_errors = held_errors + ((bit5 gt vdda_v/2) ne expected[5])
let held_errors = held_errors + ((bit6 gt vdda_v/2) ne expected[6])
let held_errors = held_errors + ((bit7 gt vdda_v/2) ne expected[7])
let held_errors = held_errors + ((bit8 gt vdda_v/2) ne expected[8])
let held_errors = held_errors + ((bit9 gt vdda_v/2) ne expected[9])
let held_errors = held_errors + ((bit10 gt vdda_v/2) ne expected[10])
let held_errors = held_errors + ((bit11 gt vdda_v/2) ne expected[11])
let held_errors = held_errors + ((bit12 gt vdda_v/2) ne expected[12])
let held_errors = held_errors + ((bit13 gt vdda_v/2) ne expected[13])
let held_errors = held_errors + ((bit14 gt vdda_v/2) ne expected[14])
let held_errors = held_errors + ((bit15 gt vdda_v/2) ne expected[15])
print vdda_v vdda_min_v vdda_max_v pre_n_min_v pre_n_share rwl_max_v wwl_max_v i_vdd_ua held_errors
.endc
