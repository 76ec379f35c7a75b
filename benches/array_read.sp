array_core read: one cell discharges its read bitline against fifteen cells holding zero
.include ../spice/array_core.sp
.include ../build/xschem/sense.spice
.include ../build/ic/array_lone.ic

vdd vdd 0 {vdd}
vdda vdda 0 {vdd}

* precharge released at 1 ns, then row 0 read from 2 ns, both through kit buffers
vsrc_pre src_pre 0 pwl(0 0 0.95n 0 1.05n {vdd})
vsrc_rwl src_rwl 0 pwl(0 0 1.95n 0 2.05n {vdd})
xbuf_pre src_pre 0 0 vdd vdd pre_n sky130_fd_sc_hd__buf_2
xbuf_rwl src_rwl 0 0 vdd vdd rwl0 sky130_fd_sc_hd__buf_4

* write word and bit lines idle; every read bitline loaded by its sense column, SAE high and ISO low (awake)
xarray_core rwl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ pre_n vdda vdd 0 array_core
xsense0 rbl0 vdd 0 dout0 vdd vdd 0 sense
xsense1 rbl1 vdd 0 dout1 vdd vdd 0 sense
xsense2 rbl2 vdd 0 dout2 vdd vdd 0 sense
xsense3 rbl3 vdd 0 dout3 vdd vdd 0 sense
xsense4 rbl4 vdd 0 dout4 vdd vdd 0 sense
xsense5 rbl5 vdd 0 dout5 vdd vdd 0 sense
xsense6 rbl6 vdd 0 dout6 vdd vdd 0 sense
xsense7 rbl7 vdd 0 dout7 vdd vdd 0 sense
xsense8 rbl8 vdd 0 dout8 vdd vdd 0 sense
xsense9 rbl9 vdd 0 dout9 vdd vdd 0 sense
xsense10 rbl10 vdd 0 dout10 vdd vdd 0 sense
xsense11 rbl11 vdd 0 dout11 vdd vdd 0 sense
xsense12 rbl12 vdd 0 dout12 vdd vdd 0 sense
xsense13 rbl13 vdd 0 dout13 vdd vdd 0 sense
xsense14 rbl14 vdd 0 dout14 vdd vdd 0 sense
xsense15 rbl15 vdd 0 dout15 vdd vdd 0 sense

.control
save vdd pre_n rwl0 rbl0 xsense0.so
* print step 5 ps, largest step 20 ps: against the 5 ps largest step that the print step gives by
* default, the run at ss_cold took 46% less time and moved RWL to trip by 0.1 ps
tran 5p 6n 0 20p
let half = v(vdd)[0] / 2

* the bitline must be precharged and released before the word line rises
meas tran rbl_start find v(rbl0) at=1.9n
meas tran t_pre_off when v(pre_n)=$&half rise=1
meas tran t_rwl_on when v(rwl0)=$&half rise=1
meas tran t_trip when v(xsense0.so)=$&half rise=1
if rbl_start < 0.95 * v(vdd)[0]
  echo "array_read: the read bitline was not precharged"
else
  if t_pre_off < t_rwl_on
    let t_rwl_trip_ns = (t_trip - t_rwl_on) * 1e9
    print t_rwl_trip_ns
  else
    echo "array_read: the precharge was still on when the word line rose"
  end
end
.endc
.end
