Vanrow model parameters: array supply at sleep entry and wake, the regulator over the extracted array in sleep

* supplies and references
vdd vdd 0 {vdd}
vddr vddr 0 {vdd}
vddio vddio 0 {vdd}
vref_source vref_source 0 {vref}
rref vref_source vref 10k
iref vdd iref 100n
riref vdd iref 1g

* RET through a kit buffer: asserted at 1 us, released at 61 us
vsrc_ret src_ret 0 pwl(0 0 0.99995u 0 1.00005u {vdd} 60.99995u {vdd} 61.00005u 0)
xbuf_ret src_ret 0 0 vddio vddio ret sky130_fd_sc_hd__buf_2

xreg vref iref ret vdda vddr 0 regulator

* array in sleep: word lines low, precharge off, bitlines left floating
xarray_core 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11 wblb12 wblb13 wblb14 wblb15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ vdd vdda vdd 0 array_core

.control
set wr_singlescale
set wr_vecnames
save ret vdda
tran 10n 62u 0 100n
wrdata model_sleep.dat v(ret) v(vdda)
.endc
.end
