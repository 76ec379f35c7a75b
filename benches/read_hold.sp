Vanrow read through a 32 kHz clock cycle, read bitlines held by their keepers
.include ../spice/vanrow.sp
.include drivers.sp
.include ../build/ic/macro_leak.ic

vdd vdd 0 {vdd}
vddio vddio 0 {vdd}
vref_source vref_source 0 {vref}
rref vref_source vref 10k
iref vddio iref 100n
rref_shunt vddio iref 100meg

* two reset edges, an idle edge, a read of word 1 (all ones) at 100 MHz,
* then word 0 (zeros, a one in bit 15) read with a 15.625 us high phase and
* a 15.625 us low phase, as at 32 kHz; inputs change 1 ns after each edge
vsrc_clk src_clk 0 pwl(0 0 4.95n 0 5.05n {vdd} 9.95n {vdd} 10.05n 0 14.95n 0 15.05n {vdd}
+ 19.95n {vdd} 20.05n 0 24.95n 0 25.05n {vdd} 29.95n {vdd} 30.05n 0 34.95n 0 35.05n {vdd}
+ 39.95n {vdd} 40.05n 0 44.95n 0 45.05n {vdd} 15669.95n {vdd} 15670.05n 0
+ 31294.95n 0 31295.05n {vdd} 31299.95n {vdd} 31300.05n 0)
vsrc_rst_n src_rst_n 0 pwl(0 0 15.95n 0 16.05n {vdd})
vsrc_en src_en 0 pwl(0 0 25.95n 0 26.05n {vdd} 45.95n {vdd} 46.05n 0)
vsrc_a0 src_a0 0 pwl(0 0 25.95n 0 26.05n {vdd} 35.95n {vdd} 36.05n 0)
vlow src_low 0 0

xdrivers src_clk src_rst_n src_en src_low src_low src_a0 src_low src_low src_low
+ src_low src_low src_low src_low src_low src_low src_low src_low src_low src_low src_low src_low src_low src_low src_low src_low
+ clk rst_n en we sleep a0 a1 a2 a3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ vddio 0 drivers

xmacro clk rst_n en we sleep ready a0 a1 a2 a3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vref iref vdd 0 vanrow

xloads dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vddio 0 dout_loads

.control
save vdd clk dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ xmacro.xcore.rbl0 xmacro.xcore.rbl1 xmacro.xcore.rbl2 xmacro.xcore.rbl3 xmacro.xcore.rbl4 xmacro.xcore.rbl5
+ xmacro.xcore.rbl6 xmacro.xcore.rbl7 xmacro.xcore.rbl8 xmacro.xcore.rbl9 xmacro.xcore.rbl10 xmacro.xcore.rbl11
+ xmacro.xcore.rbl12 xmacro.xcore.rbl13 xmacro.xcore.rbl14 xmacro.xcore.rbl15
* at most 100 ns a step, as in the sleep benches, where 500 ns steps let Newton flip every latch at once
tran 50n 31.31u 0 100n
let half = v(vdd)[0]/2

* DOUT after the fast read (ones), at the end of the slow high phase and at
* the end of its low phase (0x8000 both times)
let errors = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran dout_fast find v(dout$bit) at=44n
  meas tran dout_high find v(dout$bit) at=15660n
  meas tran dout_low find v(dout$bit) at=31285n
  let expected_slow = ($bit eq 15)
  let errors = errors + (dout_fast lt half)
  let errors = errors + ((dout_high gt half) ne expected_slow)
  let errors = errors + ((dout_low gt half) ne expected_slow)
end

* lowest held bitline over the slow high phase
let rbl_min_v = v(vdd)[0]
foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  meas tran rbl_low min v(xmacro.xcore.rbl$column) from=50n to=15660n
  if rbl_low lt rbl_min_v
    let rbl_min_v = rbl_low
  end
end
print errors rbl_min_v
.endc
.end
