Vanrow two sense columns in sleep, their read bitlines swept from VSS to VDD, with their own power switch
.include drivers.sp

* macro supply, and the bench's own for its drivers and the DOUT load
vdd vdd 0 {vdd}
vddio vddio 0 {vdd}

* RET high and SAE low, as in sleep, through kit buffers
vsrc_ret src_ret 0 {vdd}
xbuf_ret src_ret 0 0 vddio vddio ret sky130_fd_sc_hd__buf_2
xbuf_sae 0 0 0 vddio vddio sae sky130_fd_sc_hd__buf_2

* a floating bitline can sit anywhere between the rails in sleep: a slow ramp from 0 to VDD and back,
* in a transient, so that neither latch can jump to its other state as a DC sweep lets it
vsweep sweep 0 pwl(0 0 1u 0 11u 1 21u 0)
erbl rbl 0 sweep 0 {vdd}

* one column holds a 0 and one a 1 on DOUT, so the sweep starts from neither latch's metastable point
xpower ret vddp iso reta vdd 0 power_switch
xsense0 rbl sae iso dout0 vddp vdd 0 sense
xsense1 rbl sae iso dout1 vddp vdd 0 sense
xload0 dout0 0 0 vddio vddio sink0 sky130_fd_sc_hd__buf_1
cload0 dout0 0 20f
xload1 dout1 0 0 vddio vddio sink1 sky130_fd_sc_hd__buf_1
cload1 dout1 0 20f
.ic v(xsense0.x)=0 v(dout0)=0 v(xsense1.x)={vdd} v(dout1)={vdd}

.control
save vdd vddp iso rbl dout0 dout1 vdd#branch
tran 20n 21u 0 50n
let vdd_level = v(vdd)[0]
let supply_current = -i(vdd)
* from 1 us, once the operating point has settled
meas tran i_peak max supply_current from=1u to=21u
meas tran i_low min supply_current from=1u to=21u
meas tran iso_min min v(iso)
meas tran dout0_max max v(dout0)
meas tran dout1_min min v(dout1)
let sense_sleep_na = i_peak*1e9
let sense_sleep_floor_na = i_low*1e9
if iso_min lt 0.9*vdd_level
  echo Error: ISO was not held high through the sweep
end
if (dout0_max gt 0.1*vdd_level) + (dout1_min lt 0.9*vdd_level) gt 0
  echo Error: an output latch lost its word in the sweep
end
print sense_sleep_na sense_sleep_floor_na
.endc
.end
