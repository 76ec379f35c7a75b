Vanrow model comparison: the whole macro reads words 14, 15 and 14, and every DOUT bit changes in the last two reads

* macro and bench drivers on supplies of their own
vdd vdd 0 {vdd}
vddio vddio 0 {vdd}
vref_source vref_source 0 {vref}
rref vref_source vref 10k
iref vddio iref 100n
rref_shunt vddio iref 100meg

* 10 ns cycles from 5 ns: reset, reset, idle, then reads of words 14, 15 and 14 at 35, 45 and 55 ns;
* inputs change 1 ns after the edge before the cycle that uses them
vsrc_clk src_clk 0 pwl(0 0 4.95n 0 5.05n {vdd} 9.95n {vdd} 10.05n 0 14.95n 0 15.05n {vdd} 19.95n {vdd} 20.05n 0
+ 24.95n 0 25.05n {vdd} 29.95n {vdd} 30.05n 0 34.95n 0 35.05n {vdd} 39.95n {vdd} 40.05n 0
+ 44.95n 0 45.05n {vdd} 49.95n {vdd} 50.05n 0 54.95n 0 55.05n {vdd} 59.95n {vdd} 60.05n 0)
vsrc_rst_n src_rst_n 0 pwl(0 0 15.95n 0 16.05n {vdd})
vsrc_en src_en 0 pwl(0 0 25.95n 0 26.05n {vdd})
vsrc_a0 src_a0 0 pwl(0 0 35.95n 0 36.05n {vdd} 45.95n {vdd} 46.05n 0)
vsrc_a1 src_a1 0 pwl(0 0 25.95n 0 26.05n {vdd})

* WE, SLEEP and DIN low; ADDR2 and ADDR3 move with ADDR1
xdrivers src_clk src_rst_n src_en 0 0 src_a0 src_a1 src_a1 src_a1
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ clk rst_n en we sleep a0 a1 a2 a3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ vddio 0 drivers

xmacro clk rst_n en we sleep ready a0 a1 a2 a3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vref iref vdd 0 vanrow

xloads dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vddio 0 dout_loads

.control
set wr_singlescale
set wr_vecnames
save clk dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
tran 0.02n 65n 0 0.02n
wrdata model_macro_read.dat v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.endc
.end
