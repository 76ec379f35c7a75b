set switch_scratch build/tests/power_switch
file delete -force $switch_scratch
file mkdir $switch_scratch

# piecewise-linear value, times in ns
proc switch_pwl {points time} {
    lassign $points t0 v0
    if {$time <= $t0} { return $v0 }
    foreach {t1 v1} [lrange $points 2 end] {
        if {$time <= $t1} { return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}] }
        set t0 $t1
        set v0 $v1
    }
    return $v0
}

# a wake at 1.8 V: RET falls at 10 ns, VDDP rises from 11 ns to 1.79 V at 15 ns and to 1.8 V
# at 25 ns, the header's gate crosses half at 14 ns, ISO falls at 20 ns, reads at 55 and 65 ns
# (ffff, then 0000) with a 30 mV dip, RET rises at 100 ns and ISO 0.5 ns later; supply current
# peaks of 1 mA at 12 ns, 2 mA at 21 ns and 3 mA at 56 ns; the sleeping switch draws 5, 3 and
# 1 nA with its VDDP at 0, 0.9 and 1.8 V
proc switch_default {} {
    set clk {0 0 54.95 0 55.05 1.8 59.95 1.8 60.05 0 64.95 0 65.05 1.8 69.95 1.8 70.05 0}
    set dout {0 0 56.9 0 57.1 1.8 66.9 1.8 67.1 0}
    set columns [dict create \
        vdd {0 1.8} clk $clk ret {0 1.8 9.95 1.8 10.05 0 99.95 0 100.05 1.8} \
        iso {0 1.8 19.95 1.8 20.05 0 100.45 0 100.55 1.8} \
        vddp {0 0 11 0 15 1.79 25 1.8 55.5 1.8 56 1.77 56.5 1.8} \
        gm {0 1.8 13 1.8 15 0} \
        supply {0 0 11.5 0 12 1e-3 12.5 1e-4 20.5 1e-4 21 2e-3 21.5 1e-4 55.5 1e-4 56 3e-3 56.5 1e-4} \
        sleep {0 5e-9 35.5 5e-9 35.6 3e-9 70.5 3e-9 70.6 1e-9} \
        sleep_vddp {0 0 35 0 36 0.9 70 0.9 71 1.8}]
    for {set bit 0} {$bit < 16} {incr bit} { dict set columns dout$bit $dout }
    return $columns
}

# rows on a 100 ps grid plus every breakpoint, in seconds as wrdata writes them
proc switch_write {name columns {end 110}} {
    global switch_scratch
    set order {vdd clk ret iso vddp gm supply sleep sleep_vddp}
    for {set bit 0} {$bit < 16} {incr bit} { lappend order dout$bit }
    set times [list $end]
    for {set step 0} {$step * 0.1 <= $end} {incr step} { lappend times [expr {$step * 0.1}] }
    foreach key $order {
        foreach {time -} [dict get $columns $key] {
            if {$time > 0 && $time < $end} { lappend times $time }
        }
    }
    set times [lsort -real -unique [lmap time $times {format %.6f $time}]]
    set header {time v(vdd) v(clk) v(ret) v(iso) v(vddp) xswitch.gm i_supply i_sleep v(sleep_vddp)}
    for {set bit 0} {$bit < 16} {incr bit} { lappend header v(dout$bit) }
    set channel [open $switch_scratch/$name.dat w]
    puts $channel [join $header]
    foreach time $times {
        set row [list [format %.9e [expr {$time * 1e-9}]]]
        foreach key $order { lappend row [format %.9e [switch_pwl [dict get $columns $key] $time]] }
        puts $channel [join $row]
    }
    close $channel
}

proc switch_run {name args} {
    global switch_scratch
    run_tool scripts/power_switch.tcl $switch_scratch/$name.dat {*}$args
}

proc switch_figures {name columns {words {ffff 0000}}} {
    switch_write $name $columns
    lassign [switch_run $name {*}$words] code output
    if {$code != 0} { error "exit $code: $output" }
    return [figures $output]
}

proc switch_refused {name args} {
    lassign [switch_run $name {*}$args] code output
    expr {$code != 0 && [dict size [figures $output]] == 0}
}

check power_switch_known_answer {
    set found [switch_figures known [switch_default]]
    expr {[near [dict get $found settle_ns] [expr {11 + 4 * 1.75 / 1.79 - 10}] 0.002]
          && [near [dict get $found iso_fall_ns] 10 0.002]
          && [near [dict get $found vddp_gap_at_iso_mv] 5 0.01]
          && [near [dict get $found vddp_share_at_turn_on] [expr {1.79 * 3 / 4 / 1.8}] 0.0005]
          && [near [dict get $found i_charge_peak_ma] 1 0.001]
          && [near [dict get $found i_wake_peak_ma] 2 0.001]
          && [near [dict get $found i_read_peak_ma] 3 0.001]
          && [near [dict get $found wake_over_read] [expr {2.0 / 3}] 0.001]
          && [near [dict get $found i_read_least_peak_ma] 0.1 0.001]
          && [near [dict get $found charge_over_least_read] 10 0.01]
          && [near [dict get $found vddp_droop_mv] 30 0.01]
          && [dict get $found read_errors] == 0 && [dict get $found bits_read] == 32
          && [near [dict get $found iso_rise_ns] 0.5 0.002]
          && [near [dict get $found i_sleep_collapsed_na] 5 0.001]
          && [near [dict get $found i_sleep_mid_na] 3 0.001]
          && [near [dict get $found i_sleep_full_na] 1 0.001]}
}

# the wake's peak above the reads', the reverse of the known answer
check power_switch_wake_above_read {
    set columns [switch_default]
    dict set columns supply {0 0 11.5 0 12 1e-3 12.5 1e-4 20.5 1e-4 21 3e-3 21.5 1e-4 55.5 1e-4 56 2e-3 56.5 1e-4}
    set found [switch_figures wake_above $columns]
    expr {[near [dict get $found wake_over_read] 1.5 0.001] && [near [dict get $found i_read_peak_ma] 2 0.001]
          && [near [dict get $found i_wake_peak_ma] 3 0.001]}
}

# the larger read second: 1 mA at 56 ns and 4 mA at 66 ns
check power_switch_read_peaks_swapped {
    set columns [switch_default]
    dict set columns supply {0 0 11.5 0 12 1e-3 12.5 1e-4 20.5 1e-4 21 2e-3 21.5 1e-4 55.5 1e-4 56 1e-3 56.5 1e-4
                             65.5 1e-4 66 4e-3 66.5 1e-4}
    set found [switch_figures read_swapped $columns]
    expr {[near [dict get $found i_read_peak_ma] 4 0.001] && [near [dict get $found i_read_least_peak_ma] 1 0.001]
          && [near [dict get $found charge_over_least_read] 1 0.001]}
}

# the header's own inrush, ahead of ISO, is the largest of the wake
check power_switch_charge_is_wake_peak {
    set columns [switch_default]
    dict set columns supply {0 0 11.5 0 12 2.5e-3 12.5 1e-4 20.5 1e-4 21 2e-3 21.5 1e-4 55.5 1e-4 56 3e-3 56.5 1e-4}
    set found [switch_figures charge_peak $columns]
    expr {[near [dict get $found i_charge_peak_ma] 2.5 0.001] && [near [dict get $found i_wake_peak_ma] 2.5 0.001]}
}

# VDDP leaves the band at 30 ns and comes back at 30.5 ns, so it settles there
check power_switch_dip_after_settling {
    set columns [switch_default]
    dict set columns vddp {0 0 11 0 15 1.79 25 1.8 29.5 1.8 30 1.7 30.5 1.8 55.5 1.8 56 1.77 56.5 1.8}
    set found [switch_figures dip $columns]
    near [dict get $found settle_ns] [expr {30 + 0.5 * 0.05 / 0.1 - 10}] 0.002
}

# an overshoot past VDD + 50 mV also counts as unsettled
check power_switch_overshoot {
    set columns [switch_default]
    dict set columns vddp {0 0 11 0 15 1.9 17 1.8 55.5 1.8 56 1.77 56.5 1.8}
    set found [switch_figures overshoot $columns]
    near [dict get $found settle_ns] [expr {15 + 2 * 0.05 / 0.1 - 10}] 0.002
}

# the lowest VDDP in the reads, in the second read this time
check power_switch_droop_second_read {
    set columns [switch_default]
    dict set columns vddp {0 0 11 0 15 1.79 25 1.8 55.5 1.8 56 1.78 56.5 1.8 65.5 1.8 66 1.74 66.5 1.8}
    set found [switch_figures droop_second $columns]
    near [dict get $found vddp_droop_mv] 60 0.01
}

# bit 7 stays low in the read of ffff, bit 3 stays high in the read of 0000
check power_switch_read_errors {
    set columns [switch_default]
    dict set columns dout7 {0 0}
    dict set columns dout3 {0 0 56.9 0 57.1 1.8}
    set found [switch_figures read_errors $columns]
    expr {[dict get $found read_errors] == 2 && [dict get $found bits_read] == 32}
}

# expected words swapped: every bit of both reads is wrong
check power_switch_words_swapped {
    set found [switch_figures words_swapped [switch_default] {0000 ffff}]
    expr {[dict get $found read_errors] == 32}
}

# refusals
check power_switch_refuses_missing_data {
    switch_refused nothing_here ffff 0000
}

check power_switch_refuses_bad_word {
    switch_write bad_word [switch_default]
    switch_refused bad_word ffff 00g0
}

check power_switch_refuses_one_word {
    switch_write one_word [switch_default]
    switch_refused one_word ffff
}

check power_switch_refuses_edge_count {
    switch_write edge_count [switch_default]
    switch_refused edge_count ffff 0000 0000
}

proc switch_garble {name row column value} {
    global switch_scratch
    set channel [open $switch_scratch/$name.dat]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set line [lindex $lines $row]
    if {$column eq ""} {
        lset lines $row $value
    } elseif {$value eq ""} {
        lset lines $row [lreplace $line $column $column]
    } else {
        lset lines $row [lreplace $line $column $column $value]
    }
    set channel [open $switch_scratch/$name.dat w]
    puts $channel [join $lines \n]
    close $channel
}

check power_switch_refuses_column_order {
    switch_write column_order [switch_default]
    switch_garble column_order 0 "" [concat {time v(vdd) v(clk) v(iso) v(ret) v(vddp) xswitch.gm i_supply i_sleep v(sleep_vddp)} [lmap bit {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {format v(dout%d) $bit}]]
    switch_refused column_order ffff 0000
}

check power_switch_refuses_nan {
    switch_write nan [switch_default]
    switch_garble nan 200 5 nan
    switch_refused nan ffff 0000
}

check power_switch_refuses_short_row {
    switch_write short_row [switch_default]
    switch_garble short_row 300 8 ""
    switch_refused short_row ffff 0000
}

# a supply current of the wrong sign leaves the reads without current
check power_switch_refuses_negated_current {
    set columns [switch_default]
    dict set columns supply [lmap {time value} [dict get $columns supply] {list $time [expr {-$value}]}]
    dict set columns supply [concat {*}[dict get $columns supply]]
    switch_write negated $columns
    switch_refused negated ffff 0000
}

check power_switch_refuses_no_wake {
    set columns [switch_default]
    dict set columns ret {0 1.8}
    switch_write no_wake $columns
    switch_refused no_wake ffff 0000
}

check power_switch_refuses_iso_held {
    set columns [switch_default]
    dict set columns iso {0 1.8}
    switch_write iso_held $columns
    switch_refused iso_held ffff 0000
}

check power_switch_refuses_header_off {
    set columns [switch_default]
    dict set columns gm {0 1.8}
    switch_write header_off $columns
    switch_refused header_off ffff 0000
}

# VDDP still 100 mV short at the first read
check power_switch_refuses_unsettled {
    set columns [switch_default]
    dict set columns vddp {0 0 11 0 15 1.6 54 1.7 56 1.77 56.5 1.8}
    switch_write unsettled $columns
    switch_refused unsettled ffff 0000
}

check power_switch_refuses_iso_never_rises {
    set columns [switch_default]
    dict set columns iso {0 1.8 19.95 1.8 20.05 0}
    switch_write iso_low $columns
    switch_refused iso_low ffff 0000
}

# the sleeping switch's VDDP at 0.5 V where half the supply is wanted
check power_switch_refuses_sleep_level {
    set columns [switch_default]
    dict set columns sleep_vddp {0 0 35 0 36 0.5 70 0.5 71 1.8}
    switch_write sleep_level $columns
    switch_refused sleep_level ffff 0000
}
