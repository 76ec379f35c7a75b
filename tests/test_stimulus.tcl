set stimulus build/tests/stimulus
file delete -force $stimulus
file mkdir $stimulus

proc stimulus {sequence} {
    global stimulus
    run_tool scripts/stimulus.tcl $sequence $stimulus/$sequence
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
    expr {$code == 0 && [lmap read $reads {lindex $read 1}] eq {0 1 14 15 0 1 14 15}
          && [lmap read $reads {lindex $read 2}] eq {aaaa 5555 aaaa 5555 5555 aaaa 5555 aaaa}}
}

# rising at 5 ns + k x 10 ns, falling half a period later, and every read on a rising edge
check stimulus_clock_edges {
    set edges [transitions read_write src_clk]
    set good [expr {[llength $edges] == 40}]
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
