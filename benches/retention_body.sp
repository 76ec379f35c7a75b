* the retention run in sleep, clock stopped low: circuit, supplies and measures; the deck that
* includes it gives the stimulus
.include ../spice/vanrow_core.sp
.include ../build/controller/controller.spice
.include drivers.sp
.include ../build/ic/core_checkerboard.ic

* supplies: core, regulator, controller and bench drivers apart
vdd vdd 0 {vdd}
vddr vddr 0 {vdd}
vddc vddc 0 {vdd}
vddio vddio 0 {vdd}
vref_source vref_source 0 {vref}
rref vref_source vref 10k
iref vddio iref_source 100n
rref_shunt vddio iref_source 100meg
viref_meter iref_source iref 0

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

.control
save vdd vddr vddc xcore.vdda xcore.vddp vddr#branch vdd#branch vddc#branch viref_meter#branch
+ ret xcore.pre_n dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ en we a0 a1 a2 a3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
* at most 100 ns a step: with 500 ns steps Newton flipped every cell and latch at once as VDDA fell
tran 50n 20u 0 100n
meas tran vdda_v avg v(xcore.vdda) from=19u to=20u
meas tran i_vddr avg i(vddr) from=19u to=20u
meas tran i_iref avg i(viref_meter) from=19u to=20u
meas tran i_vdd avg i(vdd) from=19u to=20u
let i_ret_ua = (-i_vddr + i_iref)*1e6
meas tran i_vddc avg i(vddc) from=19u to=20u
meas tran vddp_v avg v(xcore.vddp) from=19u to=20u
let i_vdd_ua = -i_vdd*1e6

* the whole macro: its VDD pin (core, regulator and controller) and the bias current
let i_macro_ua = (-i_vdd - i_vddr - i_vddc + i_iref)*1e6

* the input pins' lowest and highest levels over the same microsecond
let pins_min_v = 10
let pins_max_v = -10
foreach pin en we a0 a1 a2 a3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
  let level = -100
  meas tran level min v($pin) from=19u to=20u
  if level lt -10
    echo Error: no level for pin $pin
  end
  if level lt pins_min_v
    let pins_min_v = level
  end
  let level = -100
  meas tran level max v($pin) from=19u to=20u
  if level lt -10
    echo Error: no level for pin $pin
  end
  if level gt pins_max_v
    let pins_max_v = level
  end
end
print vdda_v i_ret_ua i_vdd_ua i_macro_ua vddp_v pins_min_v pins_max_v
.endc
