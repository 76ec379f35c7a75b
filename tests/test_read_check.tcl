set scratch build/tests/read_check
file delete -force $scratch
file mkdir $scratch

proc file_lines {path} {
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    return $lines
}

proc write_lines {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# piecewise-linear value, times in ns
proc pwl_at {points time} {
    lassign $points t0 v0
    if {$time <= $t0} { return $v0 }
    foreach {t1 v1} [lrange $points 2 end] {
        if {$time <= $t1} { return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}] }
        set t0 $t1
        set v0 $v1
    }
    return $v0
}

# logic events {time level ...} as ramps centred on each event time
proc wave {events high ramp} {
    set level 0
    set points {0 0}
    foreach {time value} $events {
        if {$value == $level} continue
        lappend points [expr {$time - $ramp / 2}] [expr {$level * $high}] [expr {$time + $ramp / 2}] [expr {$value * $high}]
        set level $value
    }
    return $points
}

# rising edges at 5 ns + k x 10 ns, each one moved by skew
proc clock_events {end skew} {
    set events {}
    for {set k 0} {5 + 10 * $k < $end} {incr k} {
        lappend events [expr {5 + 10 * $k + $skew}] 1 [expr {10 + 10 * $k}] 0
    }
    return $events
}

# reads are {edge hex} pairs; a bit that changes does so 1.2 ns after the edge
# unless delays holds "read,bit" for it
proc dout_events {reads delays} {
    set levels [lrepeat 16 0]
    set events [lrepeat 16 {}]
    set index 0
    foreach read $reads {
        lassign $read edge data
        for {set bit 0} {$bit < 16} {incr bit} {
            set wanted [expr {("0x$data" >> $bit) & 1}]
            if {$wanted == [lindex $levels $bit]} continue
            set delay 1.2
            if {[dict exists $delays $index,$bit]} { set delay [dict get $delays $index,$bit] }
            lset events $bit [concat [lindex $events $bit] [expr {$edge + $delay}] $wanted]
            lset levels $bit $wanted
        }
        incr index
    }
    return $events
}

# a read may carry a third element, its group
proc expect_lines {reads} {
    set lines [list "# synthetic reads" "period 10" "stop [expr {[lindex $reads end 0] + 10}]"]
    set index 0
    foreach read $reads {
        lassign $read edge data group
        lappend lines [string trimright [format "read %.3f %d %s %s" $edge [expr {$index % 16}] $data $group]]
        incr index
    }
    return $lines
}

# rows on a 250 ps grid plus every breakpoint, in seconds and watts as wrdata writes them
proc data_lines {columns end} {
    set times [list $end]
    for {set step 0} {$step * 0.25 <= $end} {incr step} { lappend times [expr {$step * 0.25}] }
    foreach points $columns {
        foreach {time -} $points {
            if {$time > 0 && $time < $end} { lappend times $time }
        }
    }
    set times [lsort -real -unique [lmap time $times {format %.6f $time}]]
    set header {time v(clk)}
    for {set bit 0} {$bit < 16} {incr bit} { lappend header v(dout$bit) }
    lappend header supply_power
    set lines [list [join $header]]
    foreach time $times {
        set row [list [format %.9e [expr {$time * 1e-9}]]]
        foreach points $columns { lappend row [format %.9e [pwl_at $points $time]] }
        lappend lines [join $row]
    }
    return $lines
}

# options: -delays (see dout_events), -events {bit events ...} replacing a bit's own,
# -power PWL in watts, -skew of every clock edge, -end of the data in ns,
# -supply in volts, -ramp of DOUT in ns (the clock ramps in 100 ps),
# -writes edges, -holds {from to hex group} lines
proc write_case {name reads args} {
    global scratch
    set options [dict merge {-delays {} -events {} -power {0 1e-3} -skew 0 -end {} -supply 1.8 -ramp 0.1 -writes {} -holds {}} $args]
    set supply [dict get $options -supply]
    set end [dict get $options -end]
    if {$end eq ""} { set end [expr {[lindex $reads end 0] + 12}] }
    set events [dout_events $reads [dict get $options -delays]]
    dict for {bit list} [dict get $options -events] { lset events $bit $list }
    set columns [list [wave [clock_events $end [dict get $options -skew]] $supply 0.1]]
    foreach list $events { lappend columns [wave $list $supply [dict get $options -ramp]] }
    lappend columns [dict get $options -power]
    set lines [expect_lines $reads]
    foreach edge [dict get $options -writes] { lappend lines [format "write %.3f 3 a5a5" $edge] }
    foreach hold [dict get $options -holds] { lappend lines [format "hold %.3f %.3f %s %s" {*}$hold] }
    write_lines $scratch/$name.expect $lines
    write_lines $scratch/$name.dat [data_lines $columns $end]
}

proc read_check {name} {
    global scratch
    run_tool scripts/read_check.tcl $scratch/$name.expect $scratch/$name.dat
}

proc read_figures {name reads args} {
    write_case $name $reads {*}$args
    lassign [read_check $name] code output
    if {$code != 0} { error "exit $code: $output" }
    return [figures $output]
}

proc refused {name} {
    lassign [read_check $name] code output
    expr {$code != 0 && [dict size [figures $output]] == 0}
}

# known answer: 1.2 ns everywhere but a rising bit at 2.5 ns and a falling one at 2.0 ns
check read_check_known_answer {
    set found [read_figures known {{15 00ff} {25 ff00} {35 0f0f}} -delays {1,15 2.5 2,12 2.0}]
    expr {[dict get $found errors] == 0 && [dict get $found bits_read] == 48
          && [near [dict get $found t_access_ns] 2.5 0.003] && [near [dict get $found e_read_pj] 10 0.01]}
}

# the delay runs from the measured clock crossing, not the nominal edge
check read_check_from_clock_crossing {
    set found [read_figures late_clock {{15 ffff} {25 0000}} -skew 0.4 -delays {0,3 2.9 1,3 1.6}]
    expr {[dict get $found errors] == 0 && [near [dict get $found t_access_ns] 2.5 0.003]}
}

# half levels from the clock's own high level: at 1.35 V with 1 ns DOUT ramps a
# 0.9 V threshold would move every crossing by about 150 ps
check read_check_low_supply {
    set found [read_figures low_supply {{15 00ff} {25 0000}} -supply 1.35 -ramp 1.0 -delays {1,2 2.5}]
    expr {[dict get $found errors] == 0 && [near [dict get $found t_access_ns] 2.5 0.003]}
}

# worst delay on the first read and bit, then on the last read and bit, falling
set alternate {{15 ffff} {25 0000} {35 ffff} {45 0000}}
check read_check_worst_first {
    set found [read_figures worst_first $alternate -delays {0,0 2.5}]
    expr {[dict get $found errors] == 0 && [dict get $found bits_read] == 64
          && [near [dict get $found t_access_ns] 2.5 0.003]}
}
check read_check_worst_last {
    set found [read_figures worst_last $alternate -delays {3,15 2.5}]
    expr {[dict get $found errors] == 0 && [near [dict get $found t_access_ns] 2.5 0.003]}
}

# sample point at 9 ns into the cycle
check read_check_in_time_before_sample {
    set found [read_figures before_sample {{15 00ff} {25 0000}} -delays {0,4 8.8}]
    expr {[dict get $found errors] == 0 && [near [dict get $found t_access_ns] 8.8 0.003]}
}
check read_check_late_after_sample {
    set found [read_figures after_sample {{15 00ff} {35 0000}} -delays {0,4 9.2}]
    expr {[dict get $found errors] == 1 && [dict get $found bits_read] == 32
          && [near [dict get $found t_access_ns] 1.2 0.003]}
}

# bit 2 must hold its 1 on the second read but falls
check read_check_wrong_way {
    set found [read_figures wrong_way {{15 00ff} {25 00ff}} -events {2 {16.2 1 26.2 0}}]
    expr {[dict get $found errors] == 1 && [dict get $found bits_read] == 32
          && [near [dict get $found t_access_ns] 1.2 0.003]}
}

check read_check_never_switches {
    set found [read_figures never_switches {{15 00ff} {25 ff00}} -events {9 {}}]
    expr {[dict get $found errors] == 1 && [near [dict get $found t_access_ns] 1.2 0.003]}
}

# bit 0 rises before the edge, falls 1.2 ns after it and rises for good at 2.5 ns,
# so only the rising crossing is an access
check read_check_swapped_edge {
    set found [read_figures swapped_edge {{15 0001}} -events {0 {14.8 1 16.2 0 17.5 1}}]
    expr {[dict get $found errors] == 0 && [near [dict get $found t_access_ns] 2.5 0.003]}
}

# the same on a falling bit
check read_check_swapped_edge_falling {
    set found [read_figures swapped_falling {{15 0001} {25 0000}} -events {0 {16.2 1 24.8 0 26.2 1 27.5 0}}]
    expr {[dict get $found errors] == 0 && [near [dict get $found t_access_ns] 2.5 0.003]}
}

# bit 0 rises before the edge and falls for good 1.2 ns after it, an error;
# bit 1 at 1.0 ns sets the access
check read_check_swapped_edge_stays_wrong {
    set found [read_figures swapped_wrong {{15 0003}} -events {0 {14.8 1 16.2 0} 1 {16.0 1}}]
    expr {[dict get $found errors] == 1 && [near [dict get $found t_access_ns] 1.0 0.003]}
}

# bit 0 reaches its new value 0.2 ns ahead of the clock crossing, an error with no access time;
# bit 1 at 1.0 ns sets the access
check read_check_changed_ahead_of_clock {
    set found [read_figures ahead_of_clock {{15 0003}} -events {0 {14.8 1} 1 {16.0 1}}]
    expr {[dict get $found errors] == 1 && [near [dict get $found t_access_ns] 1.0 0.003]}
}

# energy over each read cycle, mean over the reads
check read_check_energy_constant {
    set found [read_figures energy_constant {{15 ffff} {25 0000}} -power {0 1e-3}]
    near [dict get $found e_read_pj] 10 0.01
}

# 0.5 mW when idle; the read at 15 ns draws 3 mW then 1 mW (20 pJ), the read at 35 ns 1 mW (10 pJ)
check read_check_energy_read_cycles {
    set power {0 0.5e-3 14.95 0.5e-3 15.05 3e-3 19.95 3e-3 20.05 1e-3 24.95 1e-3 25.05 0.5e-3
               34.95 0.5e-3 35.05 1e-3 44.95 1e-3 45.05 0.5e-3}
    set found [read_figures energy_cycles {{15 ffff} {35 0000}} -power $power]
    near [dict get $found e_read_pj] 15 0.05
}

# a write at 25 ns draws 4 mW for 5 ns then 1 mW (25 pJ), the reads around it 10 pJ each
check read_check_energy_write_cycle {
    set power {0 1e-3 24.95 1e-3 25.05 4e-3 29.95 4e-3 30.05 1e-3}
    set found [read_figures energy_write {{15 ffff} {35 0000}} -power $power -writes {25}]
    expr {[near [dict get $found e_write_pj] 25 0.05] && [near [dict get $found e_read_pj] 10 0.05]}
}

# no write lines, no write energy
check read_check_no_writes {
    set found [read_figures no_writes {{15 ffff} {25 0000}}]
    expr {![dict exists $found e_write_pj]}
}

check read_check_refuses_bad_write_line {
    write_case bad_write {{15 ffff} {25 0000}}
    global scratch
    set channel [open $scratch/bad_write.expect a]
    puts $channel "write 20.000 3 a5a5 extra"
    close $channel
    refused bad_write
}

# the last read's sample point at 44 ns lies past the end of the data
check read_check_data_ends_before_sample {
    set found [read_figures ends_early {{15 ffff} {25 0000} {35 ffff}} -delays {2,7 2.5} -end 42]
    expr {[dict get $found errors] == 16 && [dict get $found bits_read] == 32
          && [near [dict get $found t_access_ns] 1.2 0.003] && [near [dict get $found e_read_pj] 10 0.01]}
}

# past the sample point the read counts, but its cut energy window does not
check read_check_data_ends_after_sample {
    set found [read_figures ends_late {{15 ffff} {25 0000} {35 ffff}} -end 44.5]
    expr {[dict get $found errors] == 0 && [dict get $found bits_read] == 48
          && [near [dict get $found e_read_pj] 10 0.01]}
}

# errors of a group count in the total as well: bit 8 falls back before the grouped read's sample,
# bit 0 rises again in the last read
check read_check_group_counted_apart {
    set found [read_figures group_apart {{15 00ff} {25 ff00 held} {35 ff00}} -events {8 {26.2 1 30 0 36.2 1} 0 {16.2 1 26.2 0 36.2 1}}]
    expr {[dict get $found errors] == 2 && [dict get $found held_errors] == 1 && [dict get $found bits_read] == 48}
}

check read_check_group_without_errors {
    set found [read_figures group_clean {{15 00ff} {25 ff00 held}} -delays {1,8 2.5}]
    expr {[dict get $found errors] == 0 && [dict get $found held_errors] == 0
          && [near [dict get $found t_access_ns] 2.5 0.003]}
}

# a grouped read whose sample lies past the end of the data counts all 16 bits in its group
check read_check_group_read_missing {
    set found [read_figures group_missing {{15 00ff} {25 ff00} {35 f0f0 held}} -end 42]
    expr {[dict get $found errors] == 16 && [dict get $found held_errors] == 16 && [dict get $found bits_read] == 32}
}

check read_check_no_group_no_figure {
    set found [read_figures no_group {{15 00ff} {25 ff00}}]
    expr {![dict exists $found held_errors]}
}

# word a5a5 read at 25 ns and held from 45 to 60 ns; bits 0 and 2 are high in both reads, bit 9 low
set kept {{15 00ff held} {25 a5a5 kept}}
set kept_window {{45 60 a5a5 kept}}

check read_check_hold_constant {
    set found [read_figures hold_constant $kept -holds $kept_window -end 72]
    expr {[dict get $found errors] == 0 && [dict get $found bits_read] == 32
          && [dict get $found kept_errors] == 0 && [dict get $found held_errors] == 0}
}

# a dip of bit 0 just inside either end of the window, or a rise of bit 9 across all of it, counts once
foreach {name bit events} {
    dip_at_start 0 {16.2 1 45.3 0 45.7 1}
    dip_at_end 0 {16.2 1 59.5 0}
    wrong_throughout 9 {40 1 62 0}
} {
    check read_check_hold_$name {
        global kept kept_window
        set found [read_figures hold_$name $kept -holds $kept_window -end 72 -events [list $bit $events]]
        expr {[dict get $found errors] == 0 && [dict get $found kept_errors] == 1 && [dict get $found held_errors] == 0}
    }
}

# the same dips half a nanosecond outside the window, after the read's sample at 34 ns
foreach {name events} {dip_before {16.2 1 40 0 44.5 1} dip_after {16.2 1 60.5 0}} {
    check read_check_hold_$name {
        global kept kept_window
        set found [read_figures hold_$name $kept -holds $kept_window -end 72 -events [list 0 $events]]
        expr {[dict get $found errors] == 0 && [dict get $found kept_errors] == 0}
    }
}

# bit 2 falls in the first hold window and bit 9 rises in the second, both counted in kept alone
check read_check_hold_two_windows {
    global kept
    set found [read_figures hold_two_windows $kept -holds {{45 55 a5a5 kept} {58 70 a5a5 kept}} -end 72 \
                   -events {2 {16.2 1 50 0 51 1} 9 {65 1}}]
    expr {[dict get $found errors] == 0 && [dict get $found bits_read] == 32
          && [dict get $found kept_errors] == 2 && [dict get $found held_errors] == 0}
}

# a hold line alone makes its group's figure
check read_check_hold_without_read {
    set found [read_figures hold_alone {{15 00ff}} -holds {{30 40 00ff kept}} -end 45]
    expr {[dict get $found errors] == 0 && [dict get $found kept_errors] == 0}
}

# garbled hold lines, a reversed window, windows past the data or between two rows (46.05 to 46.2 ns)
foreach {name line} {hold_hex {hold 45.000 60.000 a5g5 kept} hold_no_group {hold 45.000 60.000 a5a5}
                     hold_extra {hold 45.000 60.000 a5a5 kept more} hold_time {hold 45.000 nan a5a5 kept}
                     hold_group {hold 45.000 60.000 a5a5 Kept!} hold_reversed {hold 60.000 45.000 a5a5 kept}
                     hold_empty {hold 45.000 45.000 a5a5 kept} hold_past_end {hold 45.000 80.000 a5a5 kept}
                     hold_outside {hold 100.000 120.000 a5a5 kept} hold_before_start {hold -5.000 10.000 a5a5 kept}
                     hold_no_rows {hold 46.050 46.200 a5a5 kept}} {
    check read_check_refuses_$name {
        global kept scratch
        write_case $name $kept -end 72
        set channel [open $scratch/$name.expect a]
        puts $channel $line
        close $channel
        refused $name
    }
}

# garbled or missing input
set plain {{15 00ff} {25 ff00}}

proc data_row {name index} {
    global scratch
    lindex [file_lines $scratch/$name.dat] $index
}

# first data row at or after the time in ns
proc row_at {name time} {
    global scratch
    set index 0
    foreach line [lrange [file_lines $scratch/$name.dat] 1 end] {
        incr index
        if {[lindex $line 0] >= $time * 1e-9} { return $index }
    }
    error "no row at $time ns"
}

# a line of the written case replaced, or removed when line is empty
proc garble {name file index line} {
    global scratch
    set path $scratch/$name.$file
    set lines [file_lines $path]
    if {$line eq ""} {
        set lines [lreplace $lines $index $index]
    } else {
        lset lines $index $line
    }
    write_lines $path $lines
}

check read_check_refuses_missing_data {
    write_case no_data $plain
    file delete $scratch/no_data.dat
    refused no_data
}

check read_check_refuses_missing_expect {
    write_case no_expect $plain
    file delete $scratch/no_expect.expect
    refused no_expect
}

check read_check_refuses_missing_column {
    write_case missing_column $plain
    garble missing_column dat 0 [lreplace [data_row missing_column 0] 9 9]
    refused missing_column
}

check read_check_refuses_column_order {
    write_case column_order $plain
    garble column_order dat 0 [lreplace [data_row column_order 0] 2 3 v(dout1) v(dout0)]
    refused column_order
}

check read_check_refuses_power_first {
    write_case power_first $plain
    garble power_first dat 0 [concat supply_power [lrange [data_row power_first 0] 0 end-1]]
    refused power_first
}

# text in v(dout3) at 1 ns, a NaN there before any read looks, an infinite power inside a read
foreach {name value column time} {text abc 5 1 nan nan 5 1 inf inf 18 16} {
    check read_check_refuses_value_$name {
        write_case value_$name $plain
        set index [row_at value_$name $time]
        garble value_$name dat $index [lreplace [data_row value_$name $index] $column $column $value]
        refused value_$name
    }
}

check read_check_refuses_short_row {
    write_case short_row $plain
    garble short_row dat 10 [lrange [data_row short_row 10] 0 end-1]
    refused short_row
}

check read_check_refuses_header_only {
    write_case header_only $plain
    write_lines $scratch/header_only.dat [list [data_row header_only 0]]
    refused header_only
}

# line 3 of the expected reads is the first read
foreach {name line} {bad_hex {read 15.000 0 00fg} short_hex {read 15.000 0 0ff}
                     long_hex {read 15.000 0 000ff} bad_time {read inf 0 00ff}
                     bad_group {read 15.000 0 00ff Held!} extra_field {read 15.000 0 00ff held more}} {
    check read_check_refuses_$name {
        write_case $name $plain
        garble $name expect 3 $line
        refused $name
    }
}

check read_check_refuses_no_reads {
    write_case no_reads $plain
    write_lines $scratch/no_reads.expect [lrange [file_lines $scratch/no_reads.expect] 0 2]
    refused no_reads
}

check read_check_refuses_no_period {
    write_case no_period $plain
    garble no_period expect 1 ""
    refused no_period
}

check read_check_refuses_extra_argument {
    write_case extra $plain
    lassign [run_tool scripts/read_check.tcl $scratch/extra.expect $scratch/extra.dat extra] code output
    expr {$code != 0 && [dict size [figures $output]] == 0}
}

# bench form: build/stim/NAME.expect and $SIGNOFF_DIR/NAME.dat
check read_check_bench_name {
    write_case read_check_bench {{15 00ff} {25 ff00}} -delays {1,8 2.5}
    file mkdir build/stim
    file copy -force $scratch/read_check_bench.expect build/stim/read_check_bench.expect
    set env(SIGNOFF_DIR) $scratch
    lassign [run_tool scripts/read_check.tcl read_check_bench] code output
    unset env(SIGNOFF_DIR)
    file delete build/stim/read_check_bench.expect
    expr {$code == 0 && [near [dict get [figures $output] t_access_ns] 2.5 0.003]}
}

check read_check_bench_name_without_folder {
    set saved [array get env SIGNOFF_DIR]
    unset -nocomplain env(SIGNOFF_DIR)
    set code [lindex [run_tool scripts/read_check.tcl read_check_bench] 0]
    array set env $saved
    expr {$code != 0}
}
