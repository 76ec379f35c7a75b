set cases tests/cases/controller_flow
set scratch build/tests/controller_flow
file mkdir $scratch

proc flow_report {name} {
    global cases
    run_tool scripts/controller_flow.tcl report $cases/$name
}

# a latch report made from met's by the substitutions that latch_variants.txt names
proc latch_variant {name} {
    global cases scratch
    set channel [open $cases/met/reports/sky130hd/controller/base/latch_margin.rpt]
    set text [read $channel]
    close $channel
    set channel [open $cases/latch_variants.txt]
    set table [read $channel]
    close $channel
    foreach entry [split $table \n] {
        if {[string match #* $entry] || [lindex $entry 0] ne $name} continue
        foreach {old new} [lrange $entry 1 end] {
            if {[string first $old $text] < 0} { error "$name: '$old' is not in the report" }
            set text [string map [list $old $new] $text]
        }
        set channel [open $scratch/$name.rpt w]
        puts -nonewline $channel $text
        close $channel
        return $scratch/$name.rpt
    }
    error "no latch variant $name"
}

proc latch_report {path} {
    run_tool scripts/controller_flow.tcl latch $path
}

# setup and hold kept apart and signed; violations summed over routing, antennas and electrical checks
check controller_flow_met {
    lassign [flow_report met] code output
    set found [figures $output]
    expr {$code == 0 && [dict get $found setup_slack_ns] == 0.413
          && [dict get $found hold_slack_ns] == 0.123 && [dict get $found violations] == 0
          && [dict get $found latch_margin_ns] == 1.088}
}

check controller_flow_violated {
    lassign [flow_report violated] code output
    set found [figures $output]
    expr {$code == 0 && [near [dict get $found setup_slack_ns] -0.849 0.0005]
          && [near [dict get $found hold_slack_ns] -0.031 0.0005] && [dict get $found violations] == 10
          && [dict get $found latch_margin_ns] == -0.312}
}

foreach name {missing_route garbled no_key text_value absent missing_latch} {
    check controller_flow_refuses_$name {
        lassign [flow_report $name] code output
        expr {$code != 0 && ![dict exists [figures $output] setup_slack_ns]}
    }
}

check controller_flow_refuses_extra_arguments {
    lassign [run_tool scripts/controller_flow.tcl report $cases/met extra] code output
    expr {$code != 0}
}

# the worst of RDEN and WREN at both corners, wherever it stands in the report
foreach {name margin} {rden_worst 0.412 wren_worst 0.398 fast_worst 0.205 violated_last -0.040} {
    check controller_flow_latch_$name {
        lassign [latch_report [latch_variant $name]] code output
        set found [figures $output]
        expr {$code == 0 && [dict get $found latch_margin_ns] == $margin}
    }
}

foreach name {missing_section repeated_section garbled_slack truncated_slack no_slack sign_mismatch
              not_latch wrong_corner wrong_output} {
    check controller_flow_latch_refuses_$name {
        lassign [latch_report [latch_variant $name]] code output
        expr {$code != 0 && ![dict exists [figures $output] latch_margin_ns]}
    }
}

check controller_flow_latch_refuses_empty {
    close [open $scratch/empty.rpt w]
    lassign [latch_report $scratch/empty.rpt] code output
    expr {$code != 0 && ![dict exists [figures $output] latch_margin_ns]}
}

# the fresh run's final netlist against the one that the benches simulate
check controller_flow_same_netlist {
    lassign [run_tool scripts/controller_flow.tcl compare $cases/final.v $cases/final.v] code output
    expr {$code == 0}
}

check controller_flow_refuses_resized_netlist {
    set channel [open $cases/final.v]
    set text [read $channel]
    close $channel
    set old {sky130_fd_sc_hd__clkbuf_2 clkbuf_1_0__f_CLK}
    if {[string first $old $text] < 0} { error "no $old in final.v" }
    set channel [open $scratch/resized.v w]
    puts -nonewline $channel [string map [list $old {sky130_fd_sc_hd__clkbuf_4 clkbuf_1_0__f_CLK}] $text]
    close $channel
    lassign [run_tool scripts/controller_flow.tcl compare $scratch/resized.v $cases/final.v] code output
    expr {$code != 0}
}

check controller_flow_refuses_missing_netlist {
    lassign [run_tool scripts/controller_flow.tcl compare $cases/final.v $cases/absent.v] code output
    expr {$code != 0}
}
