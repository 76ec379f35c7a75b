set scratch build/tests/wake_reset
file delete -force $scratch
file mkdir $scratch

# piecewise-linear source text from {time level ...} pairs, times in ns
proc pwl_source {name node points} {
    set text "v$name $node 0 pwl("
    foreach {time level} $points { append text " ${time}n $level" }
    return "$text )"
}

# the edges of the wake_reset stimulus at 1.8 V, as the macro answers them; each entry of changes
# replaces one node's points, and pulses of {time mA} are drawn from vdd
proc synthetic_deck {name changes pulses} {
    global scratch
    set high 1.8
    set clock {0 0}
    set rises {5 15 25 35 45}
    for {set time 26055} {$time <= 26245} {incr time 10} { lappend rises $time }
    lappend rises 28755 28765 28825
    foreach rise $rises { lappend clock [expr {$rise - 0.05}] 0 [expr {$rise + 0.05}] $high [expr {$rise + 4.95}] $high [expr {$rise + 5.05}] 0 }
    dict set nodes clk $clock
    dict set nodes rst_n [list 0 0 10.4 0 10.6 $high 26045.4 $high 26045.6 0 26080.4 0 26080.6 $high 28715.4 $high 28715.6 0 \
                              28750.4 0 28750.6 $high 28785.4 $high 28785.6 0 28820.4 0 28820.6 $high]
    dict set nodes ret [list 0 0 35.4 0 35.6 $high 26046.2 $high 26046.4 0 26245.4 0 26245.6 $high 28716.2 $high 28716.4 0 \
                            28765.4 0 28765.6 $high 28786.2 $high 28786.4 0]
    dict set nodes ready [list 0 $high]
    dict set nodes xcore.vddp [list 0 $high 1000 $high 1100 0.05 26046.3 0.2 26049.3 1.8 26100 1.8 26100.5 1.78 26101 1.8 \
                                   27000 1.8 27100 0.05 28716.3 0.05 28719.3 1.8]
    dict set nodes xcore.iso [list 0 0 35.5 0 35.7 $high 26056 $high 26056.2 0 26245.6 0 26245.8 $high 28726 $high 28726.2 0 \
                                  28765.7 0 28765.9 $high 28800 $high 28800.2 0]
    dict set nodes xcore.vdda [list 0 $high 5000 $high 20000 1.0 26046.3 1.0 26066.3 $high]
    dict set nodes xcore.xregulator.gate [list 0 0 26046.3 1.28 26066.3 0]
    for {set row 0} {$row < 16} {incr row} {
        dict set nodes xcore.rwl$row {0 0}
        dict set nodes xcore.wwl$row {0 0}
        dict set nodes xcore.rbl$row {0 0.4}
    }

    # a small bump in each word-line window, and a full read word line between them
    dict set nodes xcore.rwl5 {0 0 26060 0 26061 0.03 26062 0}
    dict set nodes xcore.wwl9 {0 0 28740 0 28741 0.05 28742 0}
    dict set nodes xcore.rwl0 {0 0 26100 0 26100.2 1.8 26104 1.8 26104.2 0}
    foreach {node points} $changes { dict set nodes $node $points }

    set lines [list "wake_reset measures on synthetic waveforms" ".param vdd=$high"]
    lappend lines "vdd vdd 0 $high" "vddr vddr 0 $high" "vddc vddc 0 $high" "rload vdd 0 1meg"
    set current "ipulses vdd 0 pwl(0 0"
    foreach {time milliamps} $pulses {
        append current " [expr {$time - 0.2}]n 0 ${time}n ${milliamps}m [expr {$time + 0.2}]n 0"
    }
    lappend lines "$current )"
    set index 0
    dict for {node points} $nodes {
        lappend lines [pwl_source node[incr index] $node $points]
    }
    for {set bit 0} {$bit < 16} {incr bit} { lappend lines "vdout$bit dout$bit 0 0" }
    lappend lines ".include [file normalize benches/wake_reset_measure.sp]" ".end"
    set directory $scratch/$name
    file mkdir $directory
    set channel [open $directory/run.sp w]
    puts $channel [join $lines \n]
    close $channel
    catch {exec sh -c "cd $directory && ngspice -b run.sp" 2>@1} output
    return $output
}

# figures printed as name = number, and whether an error line was echoed
proc wake_figures {output} {
    set found [figures $output]
    dict set found voided [regexp -line {^Error:} $output]
    return $found
}

set good_pulses {26050 2 26110 4 28740 3}

# settles of 2.91 ns, ISO 9.8 ns after RET, a 20 mV droop, word lines at 30 and 50 mV, peaks of a half and 0.75
check wake_reset_known {
    set found [wake_figures [synthetic_deck known {} $good_pulses]]
    expr {![dict get $found voided]
          && [near [dict get $found vddp_settle_ns] 2.906 0.05] && [near [dict get $found iso_release_ns] 9.8 0.05]
          && [near [dict get $found vddp_droop_mv] 20 0.5] && [near [dict get $found wake_wl_max_v] 0.03 1e-4]
          && [near [dict get $found abort_wl_max_v] 0.05 1e-4] && [near [dict get $found wake_peak_share] 0.5 0.01]
          && [near [dict get $found abort_peak_share] 0.75 0.01] && [near [dict get $found abort_settle_ns] 2.914 0.05]
          && [near [dict get $found vddp_reset_v] 0.2 1e-3] && [near [dict get $found vdda_reset_v] 1.0 1e-3]}
}

# the peaks the other way round: a wake above the reads' peak reads above 1
check wake_reset_peak_order {
    set found [wake_figures [synthetic_deck peak_order {} {26050 5 26110 4 28740 2}]]
    expr {![dict get $found voided] && [near [dict get $found wake_peak_share] 1.25 0.01]
          && [near [dict get $found abort_peak_share] 0.5 0.01]}
}

# VDDP above a fifth of VDD at the first reset
check wake_reset_not_collapsed {
    set found [wake_figures [synthetic_deck not_collapsed {xcore.vddp {0 1.8 1000 1.8 1100 0.5 26046.3 0.5 26049.3 1.8 27000 1.8 27100 0.05 28716.3 0.05 28719.3 1.8}} $good_pulses]]
    dict get $found voided
}

# ISO released while VDDP is still low
check wake_reset_iso_early {
    set found [wake_figures [synthetic_deck iso_early {xcore.iso {0 0 35.5 0 35.7 1.8 26047 1.8 26047.2 0 26245.6 0 26245.8 1.8 28726 1.8 28726.2 0 28765.7 0 28765.9 1.8 28800 1.8 28800.2 0}} $good_pulses]]
    dict get $found voided
}

# the controller does not return to sleep after the reset with SLEEP high
check wake_reset_no_return {
    set found [wake_figures [synthetic_deck no_return {ret {0 0 35.4 0 35.6 1.8 26046.2 1.8 26046.4 0 26245.4 0 26245.6 1.8 28716.2 1.8 28716.4 0}} $good_pulses]]
    dict get $found voided
}

# VDDA still falling over the last microseconds before the reset
check wake_reset_vdda_moving {
    set found [wake_figures [synthetic_deck vdda_moving {xcore.vdda {0 1.8 5000 1.8 26046.3 1.0 26066.3 1.8}} $good_pulses]]
    dict get $found voided
}

# no clock edge for the first read
check wake_reset_edge_missing {
    set found [wake_figures [synthetic_deck edge_missing {clk {0 0}} $good_pulses]]
    dict get $found voided
}
