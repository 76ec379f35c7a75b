Vanrow two sense columns in sleep, their read bitline held at levels from VSS to VDD, with their own power switch
.include drivers.sp

* each level is held this long; the settled figure must not move when it is ten times longer
.param hold=100u
.csparam hold_time={hold}

* macro supply, and the bench's own for its drivers and the DOUT load
vdd vdd 0 {vdd}
vddio vddio 0 {vdd}

* RET high and SAE low, as in sleep, through kit buffers
vsrc_ret src_ret 0 {vdd}
xbuf_ret src_ret 0 0 vddio vddio ret sky130_fd_sc_hd__buf_2
xbuf_sae 0 0 0 vddio vddio sae sky130_fd_sc_hd__buf_2

* a floating bitline can sit anywhere between the rails in sleep. It steps through eight
* levels (share of VDD) in a transient, 100 ns a step, so that neither latch can jump to its
* other state as a DC sweep lets it, and VDDP settles at each level before it is judged.
vsweep sweep 0 pwl(0 0 {hold} 0 {hold+100n} 0.2 {2*hold} 0.2 {2*hold+100n} 0.4 {3*hold} 0.4
+ {3*hold+100n} 0.5 {4*hold} 0.5 {4*hold+100n} 0.6 {5*hold} 0.6 {5*hold+100n} 0.7 {6*hold} 0.7
+ {6*hold+100n} 0.8 {7*hold} 0.8 {7*hold+100n} 1 {8*hold} 1)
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
save vdd vddp iso rbl dout0 dout1 xpower.x1 vdd#branch
let step_max = hold_time/50
let stop_time = 8*hold_time
tran $&step_max $&stop_time 0 $&step_max
let vdd_level = v(vdd)[0]
let supply_current = -i(vdd)

* the current at each level, averaged over the last fifth of its hold, once VDDP has settled
let sense_sleep_na = -1
let sense_sleep_floor_na = 1e9
let vddp_high_v = -1
let vddp_low_v = 10
let level = 1
while level le 8
  let window_start = (level - 0.2)*hold_time
  let window_end = level*hold_time
  let current_level = -1
  meas tran current_level avg supply_current from=$&window_start to=$&window_end
  let vddp_level = -1
  meas tran vddp_level avg v(vddp) from=$&window_start to=$&window_end
  let rbl_level = -1
  meas tran rbl_level avg v(rbl) from=$&window_start to=$&window_end
  if (current_level lt -1e-6) + (vddp_level lt -0.5) + (rbl_level lt -0.5) gt 0
    echo Error: no settled level $&level
  end
  echo level $&level: rbl $&rbl_level V, vddp $&vddp_level V, supply $&current_level A
  if current_level*1e9 gt sense_sleep_na
    let sense_sleep_na = current_level*1e9
  end
  if current_level*1e9 lt sense_sleep_floor_na
    let sense_sleep_floor_na = current_level*1e9
  end
  if vddp_level gt vddp_high_v
    let vddp_high_v = vddp_level
  end
  if vddp_level lt vddp_low_v
    let vddp_low_v = vddp_level
  end
  let level = level + 1
end

* the node between the switch's two off NMOS (MNS1, MNS2) floats in sleep and no gate sees it
meas tran switch_x1_v avg v(xpower.x1) from=$&window_start to=$&window_end
meas tran iso_min min v(iso)
meas tran dout0_max max v(dout0)
meas tran dout1_min min v(dout1)
if iso_min lt 0.9*vdd_level
  echo Error: ISO was not held high through the sweep
end
if (dout0_max gt 0.1*vdd_level) + (dout1_min lt 0.9*vdd_level) gt 0
  echo Error: an output latch lost its word in the sweep
end
print sense_sleep_na sense_sleep_floor_na vddp_high_v vddp_low_v switch_x1_v
.endc
.end
