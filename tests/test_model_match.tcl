source scripts/model_match.tcl

set cases tests/cases/model_match
set macro_columns {v(clk)}
for {set bit 0} {$bit < 16} {incr bit} { lappend macro_columns v(dout$bit) }
set macro_reads {{45e-9 5555} {55e-9 aaaa}}
set column_columns {v(pre_n) v(rwl0) v(rbl0) v(xsense0.so) v(dout0) v(sae) v(rbl1) v(dout1)}

proc refuses {script} {
    expr {[catch {uplevel 1 $script}] == 1}
}

# CLK 50% at 15.0 ns, word line 50% at 15.4 ns; the first edge gives 0.3 ns
check model_match_stage_known {
    set rows [model_match::read_table $cases/stage_known.dat {v(clk) v(xcore.rwl15)}]
    near [model_match::stage $rows {1 1} {2 1} 0.9 14.5e-9 20e-9] 0.4e-9 1e-12
}
check model_match_stage_first_edge {
    set rows [model_match::read_table $cases/stage_known.dat {v(clk) v(xcore.rwl15)}]
    near [model_match::stage $rows {1 1} {2 1} 0.9 4.5e-9 10e-9] 0.3e-9 1e-12
}

# from the falling clock at 10 ns to the falling word line at 10.6 ns, not the rising ones
check model_match_stage_falling_edges {
    set rows [model_match::read_table $cases/stage_known.dat {v(clk) v(xcore.rwl15)}]
    near [model_match::stage $rows {1 -1} {2 -1} 0.9 9e-9 14e-9] 0.6e-9 1e-12
}

# a word line that does not rise in its cycle, or rises before the clock, is no stage time
check model_match_stage_late {
    set rows [model_match::read_table $cases/stage_late.dat {v(clk) v(xcore.rwl15)}]
    refuses { model_match::stage $rows {1 1} {2 1} 0.9 14.5e-9 20e-9 }
}
check model_match_stage_target_before_trigger {
    set rows [model_match::read_table $cases/stage_late.dat {v(clk) v(xcore.rwl15)}]
    refuses { model_match::stage $rows {1 1} {2 1} 0.9 5.1e-9 20e-9 }
}
check model_match_stage_swapped {
    set rows [model_match::read_table $cases/stage_known.dat {v(clk) v(xcore.rwl15)}]
    refuses { model_match::stage $rows {2 1} {1 1} 0.9 15.1e-9 20e-9 }
}

# refused data files
check model_match_table_missing {
    refuses { model_match::read_table $cases/no_such.dat {v(clk) v(xcore.rwl15)} }
}
check model_match_table_garbled {
    refuses { model_match::read_table $cases/stage_garbled.dat {v(clk) v(xcore.rwl15)} }
}
check model_match_table_short_row {
    refuses { model_match::read_table $cases/stage_short_row.dat {v(clk) v(xcore.rwl15)} }
}
check model_match_table_columns {
    refuses { model_match::read_table $cases/stage_known.dat {v(clk) v(xcore.rwl14)} }
}

# sleep entry: 1.0 + 0.8 exp(-t / 5 us) from RET at 1 us, and a 1 ns rise from RET falling at 61 us
check model_match_settling_known {
    set rows [model_match::read_table $cases/sleep_known.dat {v(ret) v(vdda)}]
    set found [model_match::settling $rows 1 2 1.8]
    expr {[near [dict get $found sleep] 1.0 1e-4] && [near [dict get $found start] 1.8 1e-4]
          && [near [dict get $found tau_sleep] 5e-6 0.02e-6] && [near [dict get $found tau_wake] 1e-9 0.02e-9]}
}

# still falling at the wake (30 us), and no fall at all
check model_match_settling_unsettled {
    set rows [model_match::read_table $cases/sleep_slow.dat {v(ret) v(vdda)}]
    refuses { model_match::settling $rows 1 2 1.8 }
}
check model_match_settling_flat {
    set rows [model_match::read_table $cases/sleep_flat.dat {v(ret) v(vdda)}]
    refuses { model_match::settling $rows 1 2 1.8 }
}

# 0.8 ns on every bit, but 1.9 ns on bit 0 of the first timed read or bit 15 of the last
check model_match_worst_first {
    set rows [model_match::read_table $cases/macro_first.dat $macro_columns]
    near [model_match::worst_access $rows $macro_reads 0.9 10e-9] 1.9e-9 1e-12
}
check model_match_worst_last {
    set rows [model_match::read_table $cases/macro_last.dat $macro_columns]
    near [model_match::worst_access $rows $macro_reads 0.9 10e-9] 1.9e-9 1e-12
}

# the same reads split by direction, and a slow fall of bit 1 (1.3 ns) in the first timed read
check model_match_edge_first {
    set rows [model_match::read_table $cases/macro_first.dat $macro_columns]
    set worst [model_match::edge_access $rows $macro_reads 0.9 10e-9]
    expr {[near [dict get $worst rise] 1.9e-9 1e-12] && [near [dict get $worst fall] 0.8e-9 1e-12]}
}
check model_match_edge_fall {
    set rows [model_match::read_table $cases/macro_fall.dat $macro_columns]
    set worst [model_match::edge_access $rows $macro_reads 0.9 10e-9]
    expr {[near [dict get $worst rise] 0.8e-9 1e-12] && [near [dict get $worst fall] 1.3e-9 1e-12]
          && [near [model_match::worst_access $rows $macro_reads 0.9 10e-9] 1.3e-9 1e-12]}
}
check model_match_edge_stuck_bit {
    set rows [model_match::read_table $cases/macro_stuck.dat $macro_columns]
    refuses { model_match::edge_access $rows $macro_reads 0.9 10e-9 }
}

# bit 7 keeps its value through the last read
check model_match_worst_stuck_bit {
    set rows [model_match::read_table $cases/macro_stuck.dat $macro_columns]
    refuses { model_match::worst_access $rows $macro_reads 0.9 10e-9 }
}

# a read whose data was already on DOUT cannot be timed
check model_match_worst_unchanged_read {
    set rows [model_match::read_table $cases/macro_repeat.dat $macro_columns]
    refuses { model_match::worst_access $rows {{45e-9 5555} {55e-9 5555}} 0.9 10e-9 }
}

# bit 0 already holds its 1 and only glitches through zero, so it did not change
check model_match_worst_glitch {
    set rows [model_match::read_table $cases/macro_glitch.dat $macro_columns]
    refuses { model_match::worst_access $rows {{45e-9 5555} {55e-9 aaab}} 0.9 10e-9 }
}

# column run: word line at 2.2 ns, trip at 2.5 ns, DOUT0 up at 2.7 ns; SAE at 2.1 ns and DOUT1
# down at 2.5 ns
check model_match_column_known {
    set rows [model_match::read_table $cases/column_known.dat $column_columns]
    set found [model_match::column_stages $rows 1.8]
    expr {[near [dict get $found rwl_trip] 0.3e-9 1e-12] && [near [dict get $found trip_dout] 0.2e-9 1e-12]
          && [near [dict get $found sae_dout] 0.4e-9 1e-12]}
}

# DOUT1 rising in place of falling, never falling, SAE after the trip, and the bitline of
# column 1 discharging
foreach name {swapped no_fall late_sae odd_bitline} {
    check model_match_column_$name [string map [list @name@ $name] {
        set rows [model_match::read_table $cases/column_@name@.dat $column_columns]
        refuses { model_match::column_stages $rows 1.8 }
    }]
}
check model_match_column_garbled {
    refuses { model_match::read_table $cases/column_garbled.dat $column_columns }
}
check model_match_column_old_layout {
    refuses { model_match::read_table $cases/column_known.dat {v(pre_n) v(rwl0) v(rbl0) v(xsense0.so) v(dout0)} }
}

# against the transistors, in both orders, and nothing to compare
check model_match_err_pct {
    expr {[near [model_match::err_pct 1.1 1.0] 10.0 1e-9] && [near [model_match::err_pct 0.9 1.0] 10.0 1e-9]
          && [near [model_match::err_pct 1.0 1.1] 9.0909 1e-4]}
}
check model_match_err_pct_refused {
    expr {[refuses { model_match::err_pct 1.0 0 }] && [refuses { model_match::err_pct nan 1.0 }]
          && [refuses { model_match::err_pct 1.0 "" }]}
}

# the model's printed access: once, as a number
check model_match_figure {
    near [model_match::figure "model_read_errors = 0\nmodel_access_ns = 2.4310\n" model_access_ns] 2.431 1e-9
}
check model_match_figure_directions {
    set output "model_access_ns = 2.4310\nmodel_rise_ns = 2.4310\nmodel_fall_ns = 2.0870\n"
    expr {[near [model_match::figure $output model_rise_ns] 2.431 1e-9]
          && [near [model_match::figure $output model_fall_ns] 2.087 1e-9]}
}
check model_match_figure_refused {
    expr {[refuses { model_match::figure "model_read_errors = 0\n" model_access_ns }]
          && [refuses { model_match::figure "model_access_ns = 1.0\nmodel_access_ns = 2.0\n" model_access_ns }]
          && [refuses { model_match::figure "model_access_ns = x1.0\n" model_access_ns }]}
}

check model_match_defparams {
    set text [model_match::defparams {T_CLK_RWL 1.111 T_RWL_TRIP 0.699 T_TRIP_DOUT 0.622 T_CLK_SAE 1.02
                                      T_SAE_DOUT 0.81 TAU_SLEEP 12150 TAU_WAKE 0.79 VDDA_SLEEP 1.0058 T_WAKE 7.5} 1.35]
    expr {[string match "*defparam dut.T_RWL_TRIP = 0.699;*" $text] && [string match "*defparam dut.VDDA_SLEEP = 1.0058;*" $text]
          && [string match "*defparam dut.T_WAKE = 7.5;*" $text] && [string match "*defparam dut.T_CLK_SAE = 1.02;*" $text]
          && [string match "*defparam dut.T_SAE_DOUT = 0.81;*" $text]
          && [string match "*defparam SUPPLY = 1.35;*" $text] && [llength [regexp -all -inline {defparam} $text]] == 10}
}
check model_match_defparams_missing {
    refuses { model_match::defparams {T_CLK_RWL 1.1 T_RWL_TRIP 0.7 T_TRIP_DOUT 0.6 T_CLK_SAE 1.0 T_SAE_DOUT 0.8
                                      TAU_SLEEP 12150 TAU_WAKE 0.79} 1.35 }
}

check model_match_defparams_no_wake {
    refuses { model_match::defparams {T_CLK_RWL 1.1 T_RWL_TRIP 0.7 T_TRIP_DOUT 0.6 T_CLK_SAE 1.0 T_SAE_DOUT 0.8
                                      TAU_SLEEP 12150 TAU_WAKE 0.79 VDDA_SLEEP 1.0058} 1.35 }
}

# the falling path's two stages are as much required as the rising path's
check model_match_defparams_no_fall {
    refuses { model_match::defparams {T_CLK_RWL 1.1 T_RWL_TRIP 0.7 T_TRIP_DOUT 0.6 T_CLK_SAE 1.0
                                      TAU_SLEEP 12150 TAU_WAKE 0.79 VDDA_SLEEP 1.0058 T_WAKE 7.5} 1.35 }
}

# nested levels inlined with the schematic array left out
check model_match_flatten {
    set text [model_match::flatten $cases/flatten/top.sp]
    expr {[string match "*.subckt inner*" $text] && [string match "*.subckt core*" $text]
          && ![string match "*.subckt array_core*" $text] && ![regexp -line {^\s*\.include} $text]}
}
check model_match_flatten_missing {
    refuses { model_match::flatten $cases/flatten/none.sp }
}

# kit cells: only those used and not already in the netlist
check model_match_kit_cells {
    set text "xa a 0 0 vdd vdd y sky130_fd_sc_hd__buf_2\n.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X\n.ends"
    set cells [model_match::kit_cells $cases/kit.spice "$text\nxb y 0 0 vdd vdd z sky130_fd_sc_hd__buf_1"]
    expr {[string match "*.subckt sky130_fd_sc_hd__buf_2 *" $cells] && ![string match "*buf_1*" $cells]}
}
check model_match_kit_cells_unknown {
    refuses { model_match::kit_cells $cases/kit.spice "xa a 0 0 vdd vdd y sky130_fd_sc_hd__nokit_1" }
}
