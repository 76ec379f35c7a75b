set stimulus build/tests/stimulus
file delete -force $stimulus
file mkdir $stimulus

proc stimulus {sequence args} {
    global stimulus
    run_tool scripts/stimulus.tcl $sequence $stimulus/$sequence {*}$args
}

# read lines as {time word data}
proc expected_reads {sequence} {
    global stimulus
    set channel [open $stimulus/$sequence.expect]
    set reads {}
    foreach line [split [read $channel] \n] {
        if {[lindex $line 0] eq "read"} { lappend reads [lrange $line 1 3] }
    }
    close $channel
    return $reads
}

# 50% points of a source as {time direction}, direction 1 rising and -1 falling
proc transitions {sequence source} {
    global stimulus
    set channel [open $stimulus/$sequence.inc]
    set text [read $channel]
    close $channel
    if {![regexp -line "^v$source $source 0 pwl\\((.*)\\)\$" $text -> body]} { error "no source $source" }
    set points {}
    foreach {time value} [regexp -all -inline {\S+} $body] {
        lappend points [expr {[string trimright $time n] + 0}] [expr {$value ne "0"}]
    }
    set found {}
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        if {$v0 != $v1} { lappend found [list [expr {($t0 + $t1) / 2}] [expr {$v1 ? 1 : -1}]] }
    }
    return $found
}

check stimulus_read_write_reads {
    lassign [stimulus read_write] code output
    set reads [expected_reads read_write]
    expr {$code == 0 && [lmap read $reads {lindex $read 1}] eq {0 1 14 15 0 1 14 15 0 1 13 14 15}
          && [lmap read $reads {lindex $read 2}] eq {aaaa 5555 aaaa 5555 5555 aaaa 5555 aaaa 0f0f 1e1e d2d2 e1e1 f0f0}}
}

# rising at 5 ns + k x 10 ns, falling half a period later, and every read on a rising edge
check stimulus_clock_edges {
    set edges [transitions read_write src_clk]
    set good [expr {[llength $edges] == 60}]
    set k 0
    foreach {rise fall} $edges {
        set good [expr {$good && [near [lindex $rise 0] [expr {5 + 10 * $k}] 1e-6] && [lindex $rise 1] == 1
                        && [near [lindex $fall 0] [expr {10 + 10 * $k}] 1e-6] && [lindex $fall 1] == -1}]
        incr k
    }
    foreach read [expected_reads read_write] {
        set good [expr {$good && [near [expr {fmod([lindex $read 0] - 5, 10)}] 0 1e-6]}]
    }
    set good
}

# inputs move 1 ns after a rising edge, in the high phase
check stimulus_inputs_in_high_phase {
    set good 1
    foreach source {src_rst_n src_en src_we src_a0 src_a3 src_din0 src_din15} {
        foreach transition [transitions read_write $source] {
            set good [expr {$good && [near [expr {fmod([lindex $transition 0] - 6, 10)}] 0 1e-6]}]
        }
    }
    set good
}

check stimulus_read_write_all_reads {
    lassign [stimulus read_write_all] code output
    set reads [expected_reads read_write_all]
    set last [lrange $reads 32 end]
    expr {$code == 0 && [llength $reads] == 48 && [llength [lsort -unique [lmap read $last {lindex $read 2}]]] == 16
          && [lmap read $last {lindex $read 1}] eq [lmap read [lrange $reads 0 15] {lindex $read 1}]}
}

check stimulus_refuses_unknown_sequence {
    lassign [stimulus no_such_sequence] code output
    expr {$code != 0 && ![file exists $stimulus/no_such_sequence.expect] && ![file exists $stimulus/no_such_sequence.inc]}
}

check stimulus_refuses_missing_prefix {
    expr {[lindex [run_tool scripts/stimulus.tcl read_write] 0] != 0}
}

check stimulus_setup_hold_reads {
    lassign [stimulus setup_hold] code output
    set reads [expected_reads setup_hold]
    expr {$code == 0 && $reads eq {{55.000 5 5555} {65.000 10 aaaa} {85.000 5 5555} {105.000 10 5555}}}
}

# 1.5 ns of set-up on ADDR and DIN, 4.5 ns on RST_N, EN and WE; SLEEP keeps its 1 ns after the edge
check stimulus_change_times {
    lassign [stimulus setup_hold -data 8.5 -control 5.5] code output
    set a0 [transitions setup_hold src_a0]
    set en [transitions setup_hold src_en]
    set good [expr {$code == 0 && [llength $a0] == 6 && [llength $en] == 4
                    && [near [lindex $a0 0 0] 33.5 1e-6] && [lindex $a0 0 1] == 1
                    && [near [lindex $en 0 0] 30.5 1e-6] && [lindex $en 0 1] == 1
                    && [near [lindex $en 1 0] 70.5 1e-6] && [lindex $en 1 1] == -1
                    && [transitions setup_hold src_rst_n] eq {{20.5 1}}}]
    foreach source {src_a0 src_a1 src_a2 src_a3 src_din0 src_din15} {
        foreach transition [transitions setup_hold $source] {
            set good [expr {$good && [near [expr {fmod([lindex $transition 0] - 5, 10)}] 8.5 1e-6]}]
        }
    }
    foreach source {src_rst_n src_en src_we} {
        foreach transition [transitions setup_hold $source] {
            set good [expr {$good && [near [expr {fmod([lindex $transition 0] - 5, 10)}] 5.5 1e-6]}]
        }
    }
    set good
}

# a change ahead of the edge is a negative hold, one after the next edge a negative set-up
check stimulus_negative_change_time {
    lassign [stimulus setup_hold -data -0.25 -control 0.25] code output
    set good [expr {$code == 0 && [near [lindex [transitions setup_hold src_a0] 0 0] 24.75 1e-6]
                    && [near [lindex [transitions setup_hold src_we] 0 0] 25.25 1e-6]}]
    lassign [stimulus setup_hold -data 10.3 -control 1.0] code output
    expr {$good && $code == 0 && [near [lindex [transitions setup_hold src_a0] 0 0] 35.3 1e-6]}
}

check stimulus_refuses_garbled_change_time {
    set refused 1
    foreach arguments {{-data 1.5ns} {-data abc} {-data nan} {-control 1e300} {-data 15} {-control -5} {-data} {-clock 1.0} {-data 1.0 -control}} {
        file delete -force $stimulus/setup_hold.inc $stimulus/setup_hold.expect
        lassign [stimulus setup_hold {*}$arguments] code output
        set refused [expr {$refused && $code != 0
                           && ![file exists $stimulus/setup_hold.inc] && ![file exists $stimulus/setup_hold.expect]}]
    }
    set refused
}

# word 10 read at the edge that samples SLEEP, then all 16 words after the wake, word 6 in its own group
check stimulus_sleep_entry_reads {
    lassign [stimulus sleep_entry] code output
    set reads [expected_reads sleep_entry]
    set words {}
    set data {}
    foreach read [lrange $reads 1 end] {
        lappend words [lindex $read 1]
        lappend data [lindex $read 2]
    }
    set channel [open $stimulus/sleep_entry.expect]
    set held [regexp -all -line {^read \S+ 6 aaaa held$} [read $channel]]
    close $channel
    expr {$code == 0 && [lindex $reads 0] eq {75.000 10 a5a5} && $words eq {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
          && $data eq {0f0f 5555 aaaa 5555 aaaa 5a5a aaaa 5555 aaaa 5555 a5a5 5555 aaaa 5555 aaaa ffff}
          && $held == 1 && [near [lindex $reads 1 0] 50185 1e-6]}
}

# the clock runs to 130 ns, stays low through the 50 us pause, and restarts at 50.135 us
check stimulus_sleep_entry_pause {
    set edges [transitions sleep_entry src_clk]
    set rises [lmap edge $edges {expr {[lindex $edge 1] == 1 ? [lindex $edge 0] : [continue]}}]
    set falls [lmap edge $edges {expr {[lindex $edge 1] == -1 ? [lindex $edge 0] : [continue]}}]
    set before [lmap time $rises {expr {$time < 50000 ? $time : [continue]}}]
    set after [lmap time $rises {expr {$time > 50000 ? $time : [continue]}}]
    expr {[llength $before] == 13 && [near [lindex $before end] 125 1e-6] && [llength $after] == 21
          && [near [lindex $after 0] 50135 1e-6] && [near [lindex $after end] 50335 1e-6]
          && [llength $falls] == 34 && [near [lindex $falls 12] 130 1e-6] && [near [lindex $falls 13] 50140 1e-6]}
}

# SLEEP high from the edge at 75 ns through the pause, low again ahead of the wake edge;
# EN high from the first write through the reads presented under RET, WE at the writes alone
check stimulus_sleep_entry_controls {
    set sleep [transitions sleep_entry src_sleep]
    set we [transitions sleep_entry src_we]
    set en [transitions sleep_entry src_en]
    expr {[llength $sleep] == 2 && [near [lindex $sleep 0 0] 66 1e-6] && [lindex $sleep 0 1] == 1
          && [near [lindex $sleep 1 0] 50126 1e-6] && [lindex $sleep 1 1] == -1
          && [lrange $we 2 end] eq {{76.0 1} {86.0 -1} {96.0 1} {106.0 -1}}
          && $en eq {{26.0 1} {116.0 -1} {50176.0 1}}}
}

# level of a source at a time, from its transitions
proc level_at {sequence source time} {
    set level 0
    foreach transition [transitions $sequence $source] {
        if {[lindex $transition 0] > $time} break
        set level [expr {[lindex $transition 1] > 0}]
    }
    return $level
}

# the edge at 75 ns reads word 10 with SLEEP high, after a write of word 15 with SLEEP low
check stimulus_last_read_levels {
    set good 1
    foreach {time levels} {65 {0 1 1 1 1 1 1} 75 {1 1 0 0 1 0 1}} {
        set found [lmap source {src_sleep src_en src_we src_a0 src_a1 src_a2 src_a3} {level_at sleep_entry $source $time}]
        set good [expr {$good && $found eq $levels}]
    }
    set good
}

# DOUT keeps word 10 from the edge after its read to the first read after the wake
check stimulus_last_read_lines {
    set channel [open $stimulus/sleep_entry.expect]
    set lines [split [read $channel] \n]
    close $channel
    expr {[lsearch -all -inline $lines {read 75.000 *}] eq {{read 75.000 10 a5a5 kept}}
          && [lsearch -all -inline $lines {hold *}] eq {{hold 85.000 50185.000 a5a5 kept}}}
}

check stimulus_reset_release {
    set found {}
    foreach control {5.5 1.0} {
        lassign [stimulus setup_hold -control $control] code output
        lappend found $code [transitions setup_hold src_rst_n]
    }
    expr {$found eq {0 {{20.5 1}} 0 {{16.0 1}}}}
}

# the word of ones written at 15 ns; after the first pause word 0 read first, then the checkerboard, the last
# read with SLEEP high; word 10 read in its own group after the last reset, and word 15 held until then
check stimulus_wake_reset_reads {
    lassign [stimulus wake_reset -control 5.5] code output
    set channel [open $stimulus/wake_reset.expect]
    set lines [lmap line [split [read $channel] \n] {expr {[string match #* $line] || $line eq "" ? [continue] : $line}}]
    close $channel
    set wanted {{period 10.0} {stop 28835.0} {read 26085.000 0 ffff}}
    for {set word 1} {$word < 15} {incr word} {
        lappend wanted [format "read %.3f %d %s" [expr {26085 + 10 * $word}] $word [expr {$word % 2 ? "5555" : "aaaa"}]]
    }
    lappend wanted {read 26235.000 15 5555 kept} {read 28825.000 10 aaaa abort}
    lappend wanted {write 15.000 0 ffff} {hold 26245.000 28825.000 5555 kept}
    set channel [open $stimulus/wake_reset.inc]
    set text [read $channel]
    close $channel
    expr {$code == 0 && $lines eq $wanted && [regexp -line {^\.param t_stop=28835\.0n$} $text]
          && [transitions wake_reset src_we] eq {{10.5 1} {20.5 -1}}
          && [transitions wake_reset src_en] eq {{10.5 1} {20.5 -1} {26080.5 1} {26240.5 -1} {28820.5 1}}}
}

# RST_N low for t_RSTL (35 ns) and released t_REC (4.5 ns) ahead of the first read, with SLEEP falling
# just after it and the clock back 9.5 ns after it; then low again with SLEEP high and the clock stopped,
# which restarts 4.5 ns after the release and stops after two edges; then low again with the clock stopped
check stimulus_wake_reset_resets {
    lassign [stimulus wake_reset -control 5.5] code output
    set rises [lmap edge [transitions wake_reset src_clk] {expr {[lindex $edge 1] == 1 ? [lindex $edge 0] : [continue]}}]
    set gaps {}
    foreach previous [lrange $rises 0 end-1] next [lrange $rises 1 end] {
        if {$next - $previous > 10.5} { lappend gaps [list $previous $next] }
    }
    expr {$code == 0 && [transitions wake_reset src_rst_n]
              eq {{10.5 1} {26045.5 -1} {26080.5 1} {28715.5 -1} {28750.5 1} {28785.5 -1} {28820.5 1}}
          && [transitions wake_reset src_sleep] eq {{16.0 1} {26046.0 -1} {26226.0 1} {28816.0 -1}}
          && $gaps eq {{45.0 26055.0} {26245.0 28755.0} {28765.0 28825.0}}}
}

# the reset's width follows -reset-low, and its release stays where the next cycle puts it
check stimulus_reset_low {
    lassign [stimulus wake_reset -control 5.5 -reset-low 30] code output
    set good [expr {$code == 0 && [transitions wake_reset src_rst_n]
                    eq {{10.5 1} {26050.5 -1} {26080.5 1} {28720.5 -1} {28750.5 1} {28790.5 -1} {28820.5 1}}}]
    lassign [stimulus wake_reset -control 1.0 -reset-low 40] code output
    expr {$good && $code == 0 && [transitions wake_reset src_rst_n]
          eq {{6.0 1} {26036.0 -1} {26076.0 1} {28706.0 -1} {28746.0 1} {28776.0 -1} {28816.0 1}}}
}

# a reset that would start before the pause or after the clock is back is refused, as is a garbled width
check stimulus_refuses_reset_outside_pause {
    set refused 1
    foreach arguments {{-reset-low 51} {-reset-low 2600} {-reset-low 1} {-reset-low 0} {-reset-low -35} {-reset-low abc} {-reset-low 35ns} {-reset-low}} {
        file delete -force $stimulus/wake_reset.inc $stimulus/wake_reset.expect
        lassign [stimulus wake_reset -control 5.5 {*}$arguments] code output
        set refused [expr {$refused && $code != 0
                           && ![file exists $stimulus/wake_reset.inc] && ![file exists $stimulus/wake_reset.expect]}]
    }
    set refused
}

# sleep_pins_high: the pause that holds the clock low starts at 125 ns (the edge after SLEEP's cycle),
# and ADDR, DIN, EN and WE rise 1 ns after it and fall only at the wake; sleep_entry keeps them low there
check stimulus_sleep_pins_high {
    lassign [stimulus sleep_pins_high] code output
    lassign [stimulus sleep_entry] code_plain output_plain
    set good [expr {$code == 0 && $code_plain == 0}]
    foreach source {src_en src_we src_din3 src_a1} {
        set edges [transitions sleep_pins_high $source]
        set rise [lsearch -inline -index 0 -real -sorted -increasing -bisect $edges 1000]
        set level [expr {[lindex $rise 1] == 1}]
        set good [expr {$good && $level && [lindex $rise 0] > 120 && [lindex $rise 0] < 130}]
        foreach edge [transitions sleep_entry $source] {
            if {[lindex $edge 0] > 130 && [lindex $edge 0] < 50000} { set good 0 }
        }
    }
    set good
}
