Vanrow model parameters: read word line to sense trip and trip to DOUT rising, sense enable to DOUT falling, columns of the extracted array

* supplies
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vddio vddio 0 {vdd}

* precharge released at 1 ns, the row driver clocked and SAE raised at 2 ns; RDEN is a level; all through kit buffers
vsrc_pre src_pre 0 pwl(0 0 0.95n 0 1.05n {vdd})
vsrc_clkl src_clkl 0 pwl(0 0 1.95n 0 2.05n {vdd})
vsrc_high src_high 0 {vdd}
xbuf_pre src_pre 0 0 vddio vddio pre_n sky130_fd_sc_hd__buf_2
xbuf_clkl src_clkl 0 0 vddio vddio clkl sky130_fd_sc_hd__buf_2
xbuf_rden src_high 0 0 vddio vddio rden sky130_fd_sc_hd__buf_2
xbuf_sae src_clkl 0 0 vddio vddio sae sky130_fd_sc_hd__buf_2
cw_sae sae 0 15f

* row 0 selected: both predecode lines low
xrow0 0 0 rden 0 clkl 0 rwl0 wwl0 vdd vdd 0 row_driver

* other word lines low and write bitlines high, as in a read
xarray_core rwl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ wwl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ pre_n vdda vdd 0 array_core

* every read bitline loaded by its sense column and every DOUT by a kit buffer input and 20 fF
xsense0 rbl0 sae 0 dout0 vdd vdd 0 sense
xsense1 rbl1 sae 0 dout1 vdd vdd 0 sense
xsense2 rbl2 sae 0 dout2 vdd vdd 0 sense
xsense3 rbl3 sae 0 dout3 vdd vdd 0 sense
xsense4 rbl4 sae 0 dout4 vdd vdd 0 sense
xsense5 rbl5 sae 0 dout5 vdd vdd 0 sense
xsense6 rbl6 sae 0 dout6 vdd vdd 0 sense
xsense7 rbl7 sae 0 dout7 vdd vdd 0 sense
xsense8 rbl8 sae 0 dout8 vdd vdd 0 sense
xsense9 rbl9 sae 0 dout9 vdd vdd 0 sense
xsense10 rbl10 sae 0 dout10 vdd vdd 0 sense
xsense11 rbl11 sae 0 dout11 vdd vdd 0 sense
xsense12 rbl12 sae 0 dout12 vdd vdd 0 sense
xsense13 rbl13 sae 0 dout13 vdd vdd 0 sense
xsense14 rbl14 sae 0 dout14 vdd vdd 0 sense
xsense15 rbl15 sae 0 dout15 vdd vdd 0 sense
xloads dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vddio 0 dout_loads

.control
set wr_singlescale
set wr_vecnames
save pre_n rwl0 rbl0 xsense0.so dout0 sae rbl1 dout1
* largest step 20 ps, as in array_read: against the 5 ps that the print step gives by default, at tt
* it moved RWL to trip by 0.4 ps and trip to DOUT by 1.0 ps (bench notes, Time steps)
tran 5p 6n 0 20p
wrdata model_column.dat v(pre_n) v(rwl0) v(rbl0) v(xsense0.so) v(dout0) v(sae) v(rbl1) v(dout1)
.endc
.end
