set cases tests/cases/controller_flow

proc flow_report {name} {
    global cases
    run_tool scripts/controller_flow.tcl report $cases/$name
}

# setup and hold kept apart and signed; violations summed over routing, antennas and electrical checks
check controller_flow_met {
    lassign [flow_report met] code output
    set found [figures $output]
    expr {$code == 0 && [dict get $found setup_slack_ns] == 0.413
          && [dict get $found hold_slack_ns] == 0.123 && [dict get $found violations] == 0}
}

check controller_flow_violated {
    lassign [flow_report violated] code output
    set found [figures $output]
    expr {$code == 0 && [near [dict get $found setup_slack_ns] -0.849 0.0005]
          && [near [dict get $found hold_slack_ns] -0.031 0.0005] && [dict get $found violations] == 10}
}

foreach name {missing_route garbled no_key text_value absent} {
    check controller_flow_refuses_$name {
        lassign [flow_report $name] code output
        expr {$code != 0 && ![dict exists [figures $output] setup_slack_ns]}
    }
}

check controller_flow_refuses_extra_arguments {
    lassign [run_tool scripts/controller_flow.tcl report $cases/met extra] code output
    expr {$code != 0}
}
