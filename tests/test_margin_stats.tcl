proc margin_stats {case} {
    run_tool scripts/margin_stats.tcl tests/cases/margin_stats/$case snm_mv post.log
}

proc group_line {output group} {
    foreach line [split $output \n] {
        if {[lindex $line 0] eq $group} {
            set found {}
            foreach pair [lrange $line 1 end] {
                lassign [split $pair =] key value
                dict set found $key $value
            }
            return $found
        }
    }
    error "no line for $group in: $output"
}

# 100 to 140 mV in steps of 10 in shuffled order: mean 120, sample sigma 15.81
check margin_stats_known_answer {
    lassign [margin_stats known] code output
    set tt [group_line $output tt]
    expr {$code == 0 && [dict get $tt samples] == 5 && [near [dict get $tt mean] 120 0.01]
          && [near [dict get $tt sigma] 15.81 0.01] && [near [dict get $tt mean_minus_3sigma] 72.57 0.01]
          && [near [dict get $tt least] 100 0.01]}
}

# corners apart, the lower value second: 90 then 50
check margin_stats_groups_apart {
    lassign [margin_stats known] code output
    set slow [group_line $output ss_cold]
    expr {$code == 0 && [near [dict get $slow mean] 70 0.01] && [near [dict get $slow sigma] 28.28 0.01]
          && [near [dict get $slow least] 50 0.01]}
}

foreach case {garbled missing single twice none} {
    check margin_stats_refuses_$case [list expr {[lindex [margin_stats $case] 0] != 0}]
}
