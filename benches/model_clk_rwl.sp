Vanrow model parameters: CLK pin to read word line 15 and to SAE through the timing block and the decoder, in the macro core

* supplies
vdd vdd 0 {vdd}
vddr vddr 0 {vdd}
vddio vddio 0 {vdd}
vref_source vref_source 0 {vref}
rref vref_source vref 10k
iref vddio iref 100n
rref_shunt vddio iref 100meg

* CLK rises at 5 and 15 ns; ADDR holds word 15 and RDEN is a level, all through kit buffers
vsrc_clk src_clk 0 pwl(0 0 4.95n 0 5.05n {vdd} 9.95n {vdd} 10.05n 0 14.95n 0 15.05n {vdd} 19.95n {vdd} 20.05n 0)
vsrc_high src_high 0 {vdd}
xbuf_clk src_clk 0 0 vddio vddio clk sky130_fd_sc_hd__buf_2
xbuf_a0 src_high 0 0 vddio vddio a0 sky130_fd_sc_hd__buf_2
xbuf_a1 src_high 0 0 vddio vddio a1 sky130_fd_sc_hd__buf_2
xbuf_a2 src_high 0 0 vddio vddio a2 sky130_fd_sc_hd__buf_2
xbuf_a3 src_high 0 0 vddio vddio a3 sky130_fd_sc_hd__buf_2
xbuf_rden src_high 0 0 vddio vddio rden sky130_fd_sc_hd__buf_2
xbuf_wren 0 0 0 vddio vddio wren sky130_fd_sc_hd__buf_2
xbuf_ret 0 0 0 vddio vddio ret sky130_fd_sc_hd__buf_2

* the controller, held in reset, loads CLK with its clock pins as in the macro; its outputs are left open
xctrl clk 0 0 0 0 ctrl_rden ctrl_wren ctrl_ret ctrl_ready vdd 0 controller

* the word line is loaded by the extracted array, the clock lines by the columns and their wires
xcore clk a0 a1 a2 a3
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vref iref rden wren ret vdd vddr 0 vanrow_core

xloads dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vddio 0 dout_loads

.control
set wr_singlescale
set wr_vecnames
save clk xcore.rwl15 xcore.sae
tran 0.02n 20n 0 0.02n
wrdata model_clk_rwl.dat v(clk) v(xcore.rwl15) v(xcore.sae)
.endc
.end
