regulator stability and output in sleep, Tian double injection at the pass-device gate

.include ../spice/regulator.sp
.include ../spice/array_core.sp
.include ../build/ic/array_core.nodeset
.include ../build/ic/array_core.ic

.param iload=1u

* supplies and references
vvdd vdd 0 {vdd}
vvddr vddr 0 {vdd}
vref vref_source 0 {vref}
rref vref_source vref 10k
vret ret_source 0 {vdd}
rret ret_source ret 1k

* bias current: 100 nA with 1 Gohm of output resistance
iref vdd iref 100n
riref vdd iref 1g

* regulator, broken at the gate for the probe
xreg vref iref ret vdda vddr 0 out gate regulator_open
vprobe gate out dc 0 ac 0
iprobe 0 out dc 0 ac 0

iload vdda 0 {iload}

* start of the loop, replaced by its settled values before the operating point
.param start_vdda={vref} start_gate={vref}
.nodeset v(vdda)={start_vdda} v(gate)={start_gate} v(out)={start_gate}
.option noinit

* array in sleep: word lines low, precharge off, bitlines left floating
xarray_core 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wbl0 wbl1 wbl2 wbl3 
+ wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 wblb0 wblb1 wblb2 wblb3 wblb4 
+ wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11 wblb12 wblb13 wblb14 wblb15 rbl0 rbl1 rbl2 rbl3 rbl4 
+ rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 vdd vdda vdd 0 array_core

.control
save v(vref) v(vdda) v(gate) v(out) i(vprobe) @m.xreg.xpass.xmp.msky130_fd_pr__pfet_01v8[id]
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save v(xarray_core.xarray_xr{$row}c{$column}_q) v(xarray_core.xarray_xr{$row}c{$column}_qb)
  end
end

* the .ic lines hold the stored states through the transient's operating point,
* so gmin and source stepping are safe there, and the loop then settles with the
* cells released
optran 1 1 1 0 1u 0
tran 20n 20u 0 100n
let last = length(v(vdda)) - 1
let settled_vdda = v(vdda)[last]
let settled_gate = v(gate)[last]
* VDDA's swing over the last 5 us and its distance from VREF at the end; a
* loop that oscillates has no settled point, and Newton then starts from the
* deck's own start, VDDA and the gate at VREF, as a loop that settled never does
meas tran vdda_late_min min v(vdda) from=15u to=20u
meas tran vdda_late_max max v(vdda) from=15u to=20u
let late_swing_mv = (vdda_late_max - vdda_late_min) * 1e3
let late_error_mv = abs(v(vdda)[last] - v(vref)[last]) * 1e3
print late_swing_mv late_error_mv
if (late_swing_mv gt 5) or (late_error_mv gt 100)
  let settled_vdda = v(vref)[last]
  let settled_gate = v(vref)[last]
end
alterparam start_vdda = $&settled_vdda
alterparam start_gate = $&settled_gate
reset

* newton alone from the settled loop and the cells' .nodeset lines, for this and
* both ac runs; gmin and source stepping restart every node from zero and let a
* cell settle at Q = QB
optran 1 0 0 0 1u 0
op
let vout_v = v(vdda)
let i_pass_ua = abs(@m.xreg.xpass.xmp.msky130_fd_pr__pfet_01v8[id]) * 1e6
let cell_split_min_v = 10
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let split = abs(v(xarray_core.xarray_xr{$row}c{$column}_q) - v(xarray_core.xarray_xr{$row}c{$column}_qb))
    if split < cell_split_min_v
      let cell_split_min_v = split
    end
  end
end
print vout_v i_pass_ua cell_split_min_v

* voltage injection, then current injection
alter @vprobe[acmag] = 1
ac dec 20 10 1g
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 10 1g

* Middlebrook's double-injection result, exact with Tian's two runs
let tv = -ac1.v(out) / ac1.v(gate)
let ip = -ac2.i(vprobe)
let ti = (1 - ip) / ip
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase = 180 / pi * cph(loop)
let loop_db = db(loop_mag)
set wr_singlescale
set wr_vecnames
wrdata regulator_loop.dat loop_db loop_phase
meas ac ugf_hz when loop_mag=1 fall=1
meas ac phase_at_ugf find loop_phase at=ugf_hz
let pm_deg = 180 + phase_at_ugf

* the margin stands only for a loop that starts in phase and crosses unity once;
* with no crossing the measure above already finds nothing
let phase_dc_deg = loop_phase[0]
let crossings = 0
let k = 1
while k < length(loop_mag)
  let crossings = crossings + ((loop_mag[k] gt 1) ne (loop_mag[k - 1] gt 1))
  let k = k + 1
end
if crossings gt 1
  echo Error: the loop gain crosses unity more than once
end
if crossings eq 1
  if abs(phase_dc_deg) gt 30
    echo Error: the loop phase at 10 Hz is not near 0 degrees
  end
  if (pm_deg lt -180) or (pm_deg gt 180)
    echo Error: the phase margin lies outside one turn
  end
end
let dc_gain_db = db(loop_mag[0])
print pm_deg dc_gain_db phase_dc_deg crossings
.endc
.end
