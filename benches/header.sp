Vanrow power switch alone: the main header's on resistance with 50 mV across it, and the cell's off current with VDDP at VSS
.include drivers.sp

vdd vdd 0 {vdd}
vddio vddio 0 {vdd}

* RET low for 400 ns, so the weak header, the detector and the main header come on, then high
vsrc_ret src_ret 0 pwl(0 0 400n 0 400.1n {vdd})
xbuf_ret src_ret 0 0 vddio vddio ret sky130_fd_sc_hd__buf_2

* VDDP held 50 mV under VDD while the headers are on, then at VSS once RET is high
vsrc_vddp rail 0 pwl(0 {vdd-0.05} 420n {vdd-0.05} 430n 0)
vmeter rail vddp 0
xpower ret vddp iso reta vdd 0 power_switch

.control
save vdd vddp iso vmeter#branch vdd#branch
tran 0.1n 800n 0 2n
meas tran header_current avg i(vmeter) from=350n to=400n
let header_current = -header_current
meas tran iso_on max v(iso) from=350n to=400n
meas tran iso_off min v(iso) from=700n to=800n
meas tran off_current avg i(vdd) from=700n to=800n
let vdd_level = v(vdd)[0]
if (iso_on gt 0.1*vdd_level) + (iso_off lt 0.9*vdd_level) gt 0
  echo Error: ISO did not follow RET with the main header on
end
if header_current lt 1e-4
  echo Error: no current through the headers with RET low
end
let header_ohm = 0.05/header_current
let switch_off_na = -off_current*1e9
print header_ohm switch_off_na
.endc
.end
