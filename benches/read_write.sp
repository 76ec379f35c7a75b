Vanrow read and write of words 0, 1, 14 and 15: checkerboard, inverse and a distinct value in each word, and word 13's distinct value
.include ../spice/vanrow.sp
.include drivers.sp
.include ../build/stim/read_write.inc
.include ../build/ic/macro_inverse.ic

* macro and bench drivers on supplies of their own
vdd vdd 0 {vdd}
vddio vddio 0 {vdd}
vref_source vref_source 0 {vref}
rref vref_source vref 10k
iref vddio iref 100n
rref_shunt vddio iref 100meg

xdrivers src_clk src_rst_n src_en src_we src_sleep src_a0 src_a1 src_a2 src_a3
+ src_din0 src_din1 src_din2 src_din3 src_din4 src_din5 src_din6 src_din7 src_din8 src_din9 src_din10 src_din11 src_din12 src_din13 src_din14 src_din15
+ clk rst_n en we sleep a0 a1 a2 a3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ vddio 0 drivers

xmacro clk rst_n en we sleep ready a0 a1 a2 a3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vref iref vdd 0 vanrow

xloads dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vddio 0 dout_loads

.control
set wr_singlescale
set wr_vecnames
save vdd clk dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd#branch
+ xmacro.xcore.vddp xmacro.xcore.wwl0 xmacro.xcore.sae xmacro.xcore.pre_n xmacro.xcore.latch_n xmacro.xcore.wden xmacro.xcore.replica xmacro.xcore.xcolumns.xsense0.so xmacro.rden
+ xmacro.xcore.rwl0 xmacro.xcore.rwl1 xmacro.xcore.rwl2 xmacro.xcore.rwl3 xmacro.xcore.rwl4 xmacro.xcore.rwl5 xmacro.xcore.rwl6 xmacro.xcore.rwl7
+ xmacro.xcore.rwl8 xmacro.xcore.rwl9 xmacro.xcore.rwl10 xmacro.xcore.rwl11 xmacro.xcore.rwl12 xmacro.xcore.rwl13 xmacro.xcore.rwl14 xmacro.xcore.rwl15
* the largest step stays at the 0.1 ns print step: 0.5 ns gave the same figures at tt but an access
* 50 ps longer at ss_cold (bench notes, Time steps)
tran 0.1n 305n
let half = v(vdd)[0]/2
let supply_power = v(vdd)*(-i(vdd))
wrdata read_write.dat v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) supply_power

* read of word 15 in the first pass, bit 0 discharges its bitline
meas tran t_clk_rwl trig v(clk) val=$&half rise=1 td=104.5n targ v(xmacro.xcore.rwl15) val=$&half rise=1 td=104.5n
meas tran t_rwl_trip trig v(xmacro.xcore.rwl15) val=$&half rise=1 td=104.5n targ v(xmacro.xcore.xcolumns.xsense0.so) val=$&half rise=1 td=104.5n
meas tran t_trip_dout trig v(xmacro.xcore.xcolumns.xsense0.so) val=$&half rise=1 td=104.5n targ v(dout0) val=$&half rise=1 td=104.5n
* bit 1 falls at the same read, on SAE opening the latch to a bitline that holds
meas tran t_clk_sae trig v(clk) val=$&half rise=1 td=104.5n targ v(xmacro.xcore.sae) val=$&half rise=1 td=104.5n
meas tran t_sae_dout trig v(xmacro.xcore.sae) val=$&half rise=1 td=104.5n targ v(dout1) val=$&half fall=1 td=104.5n
meas tran t_sae_fall when v(xmacro.xcore.sae)=$&half fall=1 td=109n
meas tran t_rwl_fall when v(xmacro.xcore.rwl15)=$&half fall=1 td=109n
meas tran t_pre_on when v(xmacro.xcore.pre_n)=$&half fall=1 td=109n
let sep_sae_rwl_ns = (t_rwl_fall - t_sae_fall)*1e9
let sep_rwl_precharge_ns = (t_pre_on - t_rwl_fall)*1e9
* write of word 0 in the second pass, DIN changes 1 ns after the edge
meas tran t_wwl_fall when v(xmacro.xcore.wwl0)=$&half fall=1 td=119n
meas tran t_wden_fall when v(xmacro.xcore.wden)=$&half fall=1 td=119n
meas tran t_latch_open when v(xmacro.xcore.latch_n)=$&half fall=1 td=119n
let sep_wwl_wden_ns = (t_wden_fall - t_wwl_fall)*1e9
let sep_wwl_latch_ns = (t_latch_open - t_wwl_fall)*1e9
* an edge found in a later cycle would give a plausible but false figure, so void the run
let late = (t_clk_rwl gt 4e-9) + (t_rwl_trip gt 4e-9) + (t_trip_dout gt 4e-9)
let late = late + (t_clk_sae gt 4e-9) + (t_sae_dout gt 4e-9)
let late = late + (t_sae_fall gt 114e-9) + (t_rwl_fall gt 114e-9) + (t_pre_on gt 114e-9)
let late = late + (t_wwl_fall gt 124e-9) + (t_wden_fall gt 124e-9) + (t_latch_open gt 124e-9)
if late gt 0
  echo Error: an edge of the measured read or write fell outside its cycle
end
let t_clk_rwl_ns = t_clk_rwl*1e9
let t_rwl_trip_ns = t_rwl_trip*1e9
let t_trip_dout_ns = t_trip_dout*1e9
let t_clk_sae_ns = t_clk_sae*1e9
let t_sae_dout_ns = t_sae_dout*1e9
* precharge off ahead of the word line on every read: the highest read word line at 10% against
* PRE_N at 90%, both rising within the high phase of the read's own cycle
let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]
let rwl_top = v(xmacro.xcore.rwl0)
foreach row 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let rwl_next = v(xmacro.xcore.rwl$row)
  let rwl_top = rwl_top + (rwl_next gt rwl_top)*(rwl_next - rwl_top)
end
let t_end = time[length(time)-1]
let sep_precharge_rwl = 1
let precharge_reads = 0
let misses = 0
let edge = 5e-9
while edge lt t_end - 5e-9
  let probe = edge + 1e-9
  meas tran rden_at find v(xmacro.rden) at=$&probe
  if rden_at gt half
    let until = edge + 5e-9
    * a failed measure keeps the value set here, which lies outside the cycle
    let pre_off = 0
    meas tran pre_off when v(xmacro.xcore.pre_n)=$&high rise=1 td=$&edge
    let rwl_on = 0
    meas tran rwl_on when rwl_top=$&low rise=1 td=$&edge
    let misses = misses + (pre_off lt edge) + (pre_off gt until) + (rwl_on lt edge) + (rwl_on gt until)
    if rwl_on - pre_off lt sep_precharge_rwl
      let sep_precharge_rwl = rwl_on - pre_off
    end
    let precharge_reads = precharge_reads + 1
  end
  let edge = edge + 10e-9
end
if (misses gt 0) or (precharge_reads lt 1)
  echo Error: a read had no precharge release or no word line edge within its cycle
end
let sep_precharge_rwl_ns = sep_precharge_rwl*1e9
* the periphery's switched supply through every access, behind the headers
meas tran vddp_min min v(xmacro.xcore.vddp) from=5n to=305n
let vddp_droop_mv = (v(vdd)[0] - vddp_min)*1000
print t_clk_rwl_ns t_rwl_trip_ns t_trip_dout_ns t_clk_sae_ns t_sae_dout_ns sep_precharge_rwl_ns precharge_reads sep_sae_rwl_ns sep_rwl_precharge_ns sep_wwl_wden_ns sep_wwl_latch_ns vddp_droop_mv
.endc
