Vanrow one sense column in sleep, its read bitline swept from VSS to VDD, with its own power switch
.include drivers.sp

* macro supply, and the bench's own for its drivers and the DOUT load
vdd vdd 0 {vdd}
vddio vddio 0 {vdd}

* RET high and SAE low, as in sleep, through kit buffers
vsrc_ret src_ret 0 {vdd}
xbuf_ret src_ret 0 0 vddio vddio ret sky130_fd_sc_hd__buf_2
xbuf_sae 0 0 0 vddio vddio sae sky130_fd_sc_hd__buf_2

* a floating bitline can sit anywhere between the rails in sleep: the sweep runs from 0 to 1 of VDD
vsweep sweep 0 0
erbl rbl 0 sweep 0 {vdd}

xpower ret vddp iso vdd 0 power_switch
xsense rbl sae iso dout vddp vdd 0 sense
xload dout 0 0 vddio vddio sink sky130_fd_sc_hd__buf_1
cload dout 0 20f

.control
save vdd vddp iso rbl vdd#branch
dc vsweep 0 1 0.0025
let vdd_level = v(vdd)[0]
let supply_current = -i(vdd)
meas dc i_peak max supply_current
meas dc i_low min supply_current
meas dc iso_min min v(iso)
let sense_sleep_na = i_peak*1e9
let sense_sleep_floor_na = i_low*1e9
if iso_min lt 0.9*vdd_level
  echo Error: ISO was not held high through the sweep
end
print sense_sleep_na sense_sleep_floor_na
.endc
.end
