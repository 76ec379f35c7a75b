* wake_reset's run and measures, which tests/test_wake_reset.tcl also runs on synthetic waveforms
.control
set wr_singlescale
set wr_vecnames
save vdd vddr vddc clk rst_n ret ready xcore.vddp xcore.vdda xcore.iso xcore.xregulator.gate vdd#branch vddr#branch vddc#branch
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ xcore.rwl0 xcore.rwl1 xcore.rwl2 xcore.rwl3 xcore.rwl4 xcore.rwl5 xcore.rwl6 xcore.rwl7 xcore.rwl8 xcore.rwl9 xcore.rwl10 xcore.rwl11 xcore.rwl12 xcore.rwl13 xcore.rwl14 xcore.rwl15
+ xcore.wwl0 xcore.wwl1 xcore.wwl2 xcore.wwl3 xcore.wwl4 xcore.wwl5 xcore.wwl6 xcore.wwl7 xcore.wwl8 xcore.wwl9 xcore.wwl10 xcore.wwl11 xcore.wwl12 xcore.wwl13 xcore.wwl14 xcore.wwl15
+ xcore.rbl0 xcore.rbl1 xcore.rbl2 xcore.rbl3 xcore.rbl4 xcore.rbl5 xcore.rbl6 xcore.rbl7 xcore.rbl8 xcore.rbl9 xcore.rbl10 xcore.rbl11 xcore.rbl12 xcore.rbl13 xcore.rbl14 xcore.rbl15
* at most 100 ns a step: with 500 ns steps Newton flipped every cell and latch at once as VDDA fell
tran 50n 28.835u 0 100n
let half = v(vdd)[0]/2
let near_vdd = v(vdd)[0] - 0.05
let supply_current = -(i(vdd) + i(vddr) + i(vddc))
let supply_power = v(vdd)*supply_current
wrdata wake_reset.dat v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) supply_power
wrdata wake_supplies.dat v(rst_n) v(ret) v(xcore.iso) v(xcore.vddp) v(xcore.vdda) v(xcore.xregulator.gate) supply_current

* edges of the stimulus: SLEEP sampled at 25 ns and RET raised at 35 ns, the clock stopped low from
* 50 ns; RST_N low from 26.0455 to 26.0805 us with the clock back at 26.055 us, the reads from
* 26.085 us, the last of them at 26.235 us with SLEEP high again; RST_N low from 28.7155 to 28.7505 us
* with the clock stopped, the clock back at 28.755 us with SLEEP high, stopped again from 28.77 us,
* RST_N low from 28.7855 to 28.8205 us with SLEEP low at its release, and a read at 28.825 us
let first_read = 26.085u
let reads_end = 26.245u
let restart = 28.755u
let abort_read = 28.825u
let run_end = 28.835u
let before_first_read = first_read - 2n
let before_restart = reads_end + 2u
let before_abort_read = abort_read - 2n

* each edge that a measure needs, where the stimulus puts it
foreach name t_ret_rise t_reset t_ret_fall t_first_read t_sleep_again t_reset_sleep t_ret_fall_sleep t_restart t_ret_back t_reset_wake t_rewake t_abort_read
  let $name = -1
end
meas tran t_ret_rise when v(ret)=$&half rise=1
meas tran t_reset when v(rst_n)=$&half fall=1 td=1u
meas tran t_ret_fall when v(ret)=$&half fall=1 td=1u
meas tran t_first_read when v(clk)=$&half rise=1 td=$&before_first_read
meas tran t_sleep_again when v(ret)=$&half rise=1 td=$&first_read
meas tran t_reset_sleep when v(rst_n)=$&half fall=1 td=$&reads_end
meas tran t_ret_fall_sleep when v(ret)=$&half fall=1 td=$&reads_end
meas tran t_restart when v(clk)=$&half rise=1 td=$&before_restart
meas tran t_ret_back when v(ret)=$&half rise=1 td=$&restart
meas tran t_reset_wake when v(rst_n)=$&half fall=1 td=$&restart
meas tran t_rewake when v(ret)=$&half fall=1 td=$&restart
meas tran t_abort_read when v(clk)=$&half rise=1 td=$&before_abort_read
let misplaced = (t_ret_rise lt 35n) + (t_ret_rise gt 40n) + (t_reset lt 26.0450u) + (t_reset gt 26.0460u)
let misplaced = misplaced + (t_ret_fall lt t_reset) + (t_ret_fall gt t_reset + 5n)
let misplaced = misplaced + (t_first_read lt first_read) + (t_first_read gt first_read + 0.5n)
let misplaced = misplaced + (t_sleep_again lt reads_end) + (t_sleep_again gt reads_end + 5n)
let misplaced = misplaced + (t_reset_sleep lt 28.7150u) + (t_reset_sleep gt 28.7160u)
let misplaced = misplaced + (t_ret_fall_sleep lt t_reset_sleep) + (t_ret_fall_sleep gt t_reset_sleep + 5n)
let misplaced = misplaced + (t_restart lt restart) + (t_restart gt restart + 0.5n)
let misplaced = misplaced + (t_reset_wake lt 28.7850u) + (t_reset_wake gt 28.7860u)
let misplaced = misplaced + (t_abort_read lt abort_read) + (t_abort_read gt abort_read + 0.5n)
if misplaced gt 0
  echo Error: an edge of RST_N or RET or of the clock is missing or out of place
end

* RET held from 35 ns to the reset, and again from the last read to the second reset
let ret_sleep_min = -1
let ret_sleep_again_min = -1
let sleep_again = t_sleep_again + 1n
meas tran ret_sleep_min min v(ret) from=45n to=$&t_reset
meas tran ret_sleep_again_min min v(ret) from=$&sleep_again to=$&t_reset_sleep
if (ret_sleep_min lt half) + (ret_sleep_again_min lt half) gt 0
  echo Error: RET did not hold through a sleep
end

* the array supply at the reset, settled from the bench's own sleep entry
let vdda_reset_v = -1
let vdda_drift_max = -1
let vdda_drift_min = -1
let drift_start = t_reset - 5u
meas tran vdda_reset_v find v(xcore.vdda) at=$&t_reset
meas tran vdda_drift_max max v(xcore.vdda) from=$&drift_start to=$&t_reset
meas tran vdda_drift_min min v(xcore.vdda) from=$&drift_start to=$&t_reset
let vdda_drift_mv = (vdda_drift_max - vdda_drift_min)*1000
if (vdda_reset_v lt 0.93) + (vdda_reset_v gt 1.07) + (vdda_drift_mv gt 3) + (vdda_drift_min lt 0) gt 0
  echo Error: VDDA not settled within 0.93 to 1.07 V at the reset
end
let gate_reset_v = -1
meas tran gate_reset_v find v(xcore.xregulator.gate) at=$&t_reset

* VDDP collapsed at the reset, and ISO high from the reset until VDDP is back. Once the bench
* NMOS lets go, VDDP floats up towards the level at which the headers' leakage meets the
* periphery's (0.23 V at tt after 24.5 us), so collapsed is taken as below a fifth of VDD
let collapsed = v(vdd)[0]/5
let vddp_reset_v = -1
let iso_reset_v = -1
let t_vddp_back = -1
let t_iso_fall = -1
meas tran vddp_reset_v find v(xcore.vddp) at=$&t_reset
meas tran iso_reset_v find v(xcore.iso) at=$&t_reset
meas tran t_vddp_back when v(xcore.vddp)=$&near_vdd rise=1 td=$&t_reset
meas tran t_iso_fall when v(xcore.iso)=$&half fall=1 td=$&t_reset
if (vddp_reset_v lt 0) + (vddp_reset_v gt collapsed) gt 0
  echo Error: VDDP was not collapsed at the reset
end
if (t_vddp_back lt t_ret_fall) + (t_vddp_back gt first_read) gt 0
  echo Error: VDDP was not back before the first read
end
let iso_wake_min = -1
meas tran iso_wake_min min v(xcore.iso) from=$&t_reset to=$&t_vddp_back
if (iso_reset_v lt half) + (iso_wake_min lt half) + (t_iso_fall lt t_vddp_back) + (t_iso_fall gt first_read) gt 0
  echo Error: ISO did not hold from the reset until VDDP was back or was not released before the first read
end
let vddp_settle_ns = (t_vddp_back - t_ret_fall)*1e9
let iso_release_ns = (t_iso_fall - t_ret_fall)*1e9
let reset_to_ret_ns = (t_ret_fall - t_reset)*1e9

* read bitlines at the reset, which the collapse leaves where they float
let rbl_reset_min_v = 10
let rbl_reset_max_v = -10
foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bitline = -100
  meas tran bitline find v(xcore.rbl$column) at=$&t_reset
  if bitline lt -10
    echo Error: no read bitline level for column $column
  end
  if bitline lt rbl_reset_min_v
    let rbl_reset_min_v = bitline
  end
  if bitline gt rbl_reset_max_v
    let rbl_reset_max_v = bitline
  end
end

* the array's word lines from the reset to the first read edge; the replica row fires at every
* edge once RET is low, so it is left out
let wake_wl_max_v = -10
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach line rwl wwl
    let line_max = -100
    meas tran line_max max v(xcore.$line$row) from=$&t_reset to=$&t_first_read
    if line_max lt -10
      echo Error: no level for $line$row in the wake
    end
    if line_max gt wake_wl_max_v
      let wake_wl_max_v = line_max
    end
  end
end

* VDDP through the reads, and the peak current into the macro in the wake and in the reads
let vddp_min = -1
let wake_peak = -1
let read_peak = -1
meas tran vddp_min min v(xcore.vddp) from=$&t_first_read to=$&reads_end
meas tran wake_peak max supply_current from=$&t_reset to=$&t_first_read
meas tran read_peak max supply_current from=$&t_first_read to=$&reads_end
if (vddp_min lt 0) + (wake_peak lt 0) + (read_peak le 0) gt 0
  echo Error: no VDDP level or supply current in the wake or the reads
end
let vddp_droop_mv = (v(vdd)[0] - vddp_min)*1000
let wake_peak_ma = wake_peak*1e3
let read_peak_ma = read_peak*1e3
let wake_peak_share = wake_peak/read_peak
let core_current = -i(vdd)
let regulator_current = -i(vddr)
let wake_core_peak = -1
let wake_regulator_peak = -1
meas tran wake_core_peak max core_current from=$&t_reset to=$&t_first_read
meas tran wake_regulator_peak max regulator_current from=$&t_reset to=$&t_first_read
let wake_core_peak_ma = wake_core_peak*1e3
let wake_regulator_peak_ma = wake_regulator_peak*1e3
let vdda_read_min = -1
meas tran vdda_read_min min v(xcore.vdda) from=$&t_first_read to=$&reads_end

* the reset with SLEEP high and the clock stopped: VDDP collapsed again, ISO high until VDDP is
* back, the controller back in sleep at the second edge after the restart, then the reset with SLEEP low
let vddp_sleep_reset_v = -1
let iso_sleep_reset_v = -1
let t_vddp_back_sleep = -1
let t_iso_fall_sleep = -1
let t_iso_back = -1
meas tran vddp_sleep_reset_v find v(xcore.vddp) at=$&t_reset_sleep
meas tran iso_sleep_reset_v find v(xcore.iso) at=$&t_reset_sleep
meas tran t_vddp_back_sleep when v(xcore.vddp)=$&near_vdd rise=1 td=$&t_reset_sleep
meas tran t_iso_fall_sleep when v(xcore.iso)=$&half fall=1 td=$&t_reset_sleep
meas tran t_iso_back when v(xcore.iso)=$&half rise=1 td=$&t_ret_back
if (vddp_sleep_reset_v lt 0) + (vddp_sleep_reset_v gt collapsed) gt 0
  echo Error: VDDP was not collapsed at the reset with SLEEP high
end
if (t_ret_back lt restart + 10n) + (t_ret_back gt restart + 15n) + (t_rewake lt t_reset_wake) + (t_rewake gt t_reset_wake + 5n) gt 0
  echo Error: the controller did not return to sleep at the second edge after the restart or RET did not fall at the next reset
end
if (t_vddp_back_sleep lt t_ret_fall_sleep) + (t_vddp_back_sleep gt t_ret_back) gt 0
  echo Error: VDDP was not back before RET rose again
end
let iso_sleep_min = -1
meas tran iso_sleep_min min v(xcore.iso) from=$&t_reset_sleep to=$&t_vddp_back_sleep
if (iso_sleep_reset_v lt half) + (iso_sleep_min lt half) + (t_iso_fall_sleep lt t_vddp_back_sleep) + (t_iso_back lt t_ret_back) + (t_iso_back gt t_rewake) gt 0
  echo Error: in the reset with SLEEP high ISO did not hold until VDDP was back or did not rise again with RET
end
let abort_settle_ns = (t_vddp_back_sleep - t_ret_fall_sleep)*1e9
let abort_iso_release_ns = (t_iso_fall_sleep - t_ret_fall_sleep)*1e9
let abort_iso_back_ns = (t_iso_back - t_ret_back)*1e9
let abort_ret_low_ns = (t_ret_back - t_ret_fall_sleep)*1e9

* the array's word lines from the reset with SLEEP high through both wakes to the read edge
let abort_wl_max_v = -10
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach line rwl wwl
    let line_max = -100
    meas tran line_max max v(xcore.$line$row) from=$&t_reset_sleep to=$&t_abort_read
    if line_max lt -10
      echo Error: no level for $line$row after the reset with SLEEP high
    end
    if line_max gt abort_wl_max_v
      let abort_wl_max_v = line_max
    end
  end
end

* VDDP at the last reset, ISO's release after it, the current of the aborted wake, and VDDA's highest level
let vddp_rewake_v = -1
let t_iso_fall_rewake = -1
let abort_peak = -1
let vdda_abort_max = -1
meas tran vddp_rewake_v find v(xcore.vddp) at=$&t_reset_wake
meas tran t_iso_fall_rewake when v(xcore.iso)=$&half fall=1 td=$&t_reset_wake
meas tran abort_peak max supply_current from=$&t_reset_sleep to=$&t_reset_wake
meas tran vdda_abort_max max v(xcore.vdda) from=$&t_reset_sleep to=$&run_end
if (t_iso_fall_rewake lt t_rewake) + (t_iso_fall_rewake gt abort_read) gt 0
  echo Error: ISO was not released between the last reset and the read
end
let rewake_iso_release_ns = (t_iso_fall_rewake - t_rewake)*1e9
let abort_peak_share = abort_peak/read_peak
print vdda_reset_v vdda_drift_mv gate_reset_v vddp_reset_v rbl_reset_min_v rbl_reset_max_v vdda_read_min
print reset_to_ret_ns vddp_settle_ns iso_release_ns wake_wl_max_v vddp_droop_mv wake_peak_ma read_peak_ma wake_peak_share wake_core_peak_ma wake_regulator_peak_ma
print vddp_sleep_reset_v abort_settle_ns abort_iso_release_ns abort_ret_low_ns abort_iso_back_ns abort_wl_max_v abort_peak_share vdda_abort_max vddp_rewake_v rewake_iso_release_ns
.endc
