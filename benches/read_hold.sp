Vanrow read bitline held through a 15 us clock high phase
.include ../spice/array_core.sp
.include ../build/ic/array_core_leak.ic
.include drivers.sp

vdd vdd 0 {vdd}
vddio vddio 0 {vdd}

* row 0 read for 15 us, as at a 32 kHz clock; the other rows hold ones
* row 0 holds zeros, but a one in column 15 that must reach DOUT15
vsrc_rwl src_rwl 0 pwl(0 0 99.95n 0 100.05n {vdd} 15.09995u {vdd} 15.10005u 0)
vsrc_pre_n src_pre_n 0 pwl(0 0 94.95n 0 95.05n {vdd} 15.14995u {vdd} 15.15005u 0)
vsrc_sae src_sae 0 pwl(0 0 99.95n 0 100.05n {vdd} 15.09995u {vdd} 15.10005u 0)
xbuf_rwl src_rwl 0 0 vddio vddio rwl0 sky130_fd_sc_hd__buf_4
xbuf_pre_n src_pre_n 0 0 vddio vddio pre_n sky130_fd_sc_hd__buf_4
xbuf_sae src_sae 0 0 vddio vddio sae sky130_fd_sc_hd__buf_4

* idle rows and write bitlines as the drivers leave them
vidle idle 0 0
vwbl_high wbl_high 0 {vdd}

xarray_core rwl0 idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle
+ idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle
+ wbl_high wbl_high wbl_high wbl_high wbl_high wbl_high wbl_high wbl_high wbl_high wbl_high wbl_high wbl_high wbl_high wbl_high wbl_high wbl_high
+ wbl_high wbl_high wbl_high wbl_high wbl_high wbl_high wbl_high wbl_high wbl_high wbl_high wbl_high wbl_high wbl_high wbl_high wbl_high wbl_high
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ pre_n vdd vdd 0 array_core

xsense0 rbl0 sae dout0 vdd 0 sense
xsense1 rbl1 sae dout1 vdd 0 sense
xsense2 rbl2 sae dout2 vdd 0 sense
xsense3 rbl3 sae dout3 vdd 0 sense
xsense4 rbl4 sae dout4 vdd 0 sense
xsense5 rbl5 sae dout5 vdd 0 sense
xsense6 rbl6 sae dout6 vdd 0 sense
xsense7 rbl7 sae dout7 vdd 0 sense
xsense8 rbl8 sae dout8 vdd 0 sense
xsense9 rbl9 sae dout9 vdd 0 sense
xsense10 rbl10 sae dout10 vdd 0 sense
xsense11 rbl11 sae dout11 vdd 0 sense
xsense12 rbl12 sae dout12 vdd 0 sense
xsense13 rbl13 sae dout13 vdd 0 sense
xsense14 rbl14 sae dout14 vdd 0 sense
xsense15 rbl15 sae dout15 vdd 0 sense
xloads dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vddio 0 dout_loads

.control
save vdd rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
tran 50n 15.2u
let half = v(vdd)[0]/2
let errors = 0
let rbl_min_v = v(vdd)[0]
foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  meas tran dout_end find v(dout$column) at=15.05u
  meas tran rbl_low min v(rbl$column) from=100n to=15.05u
  let errors = errors + (dout_end gt half)
  if rbl_low lt rbl_min_v
    let rbl_min_v = rbl_low
  end
end
meas tran dout_one find v(dout15) at=15.05u
let errors = errors + (dout_one lt half)
print errors rbl_min_v
.endc
