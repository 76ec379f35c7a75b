Vanrow model parameters: the periphery's wake, RET falling to ISO falling, from a collapsed VDDP

* supplies
vdd vdd 0 {vdd}
vddr vddr 0 {vdd}
vddio vddio 0 {vdd}
vref_source vref_source 0 {vref}
rref vref_source vref 10k
iref vddio iref 100n
rref_shunt vddio iref 100meg

* RET falls at 2 ns; the clock is stopped low and the inputs idle, all through kit buffers
vsrc_ret src_ret 0 pwl(0 {vdd} 1.95n {vdd} 2.05n 0)
xbuf_ret src_ret 0 0 vddio vddio ret sky130_fd_sc_hd__buf_2
xbuf_clk 0 0 0 vddio vddio clk sky130_fd_sc_hd__buf_2
xbuf_rden 0 0 0 vddio vddio rden sky130_fd_sc_hd__buf_2
xbuf_wren 0 0 0 vddio vddio wren sky130_fd_sc_hd__buf_2
xbuf_low 0 0 0 vddio vddio low sky130_fd_sc_hd__buf_2

xcore clk low low low low
+ low low low low low low low low low low low low low low low low
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vref iref rden wren ret vdd vddr 0 vanrow_core

xloads dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vddio 0 dout_loads

* a long sleep has left VDDP at 0 V
.ic v(xcore.vddp)=0

.control
set wr_singlescale
set wr_vecnames
save ret xcore.iso xcore.vddp
tran 0.02n 60n 0 0.05n
wrdata model_wake.dat v(ret) v(xcore.iso) v(xcore.vddp)
.endc
.end
