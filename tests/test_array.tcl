proc array_tool {args} {
    run_tool scripts/array.tcl {*}$args
}

check array_netlist_counts {
    lassign [array_tool netlist] code output
    expr {$code == 0 && [regexp -all -line {^xr\d+c\d+ } $output] == 256 && [regexp -all -line {^cw_\w+ } $output] == 0}
}

# the committed netlists are this generator's output
check array_netlists_current {
    set same 1
    foreach kind {netlist core} file {spice/array.sp spice/array_core.sp} {
        set channel [open $file]
        set committed [string trimright [read $channel] \n]
        close $channel
        set same [expr {$same && [lindex [array_tool $kind] 1] eq $committed}]
    }
    set same
}

check array_checkerboard_states {
    lassign [array_tool ic xcore.xarray_core checkerboard vdd] code output
    expr {$code == 0 && [string match "* v(xcore.xarray_core.xarray_xr0c0_q)=0 v(xcore.xarray_core.xarray_xr0c0_qb)={vdd} *" $output]
          && [string match "* v(xcore.xarray_core.xarray_xr0c1_q)={vdd} v(xcore.xarray_core.xarray_xr0c1_qb)=0 *" $output]
          && [string match "* v(xcore.xarray_core.xarray_xr1c0_q)={vdd} *" $output]}
}

check array_lone_states {
    lassign [array_tool ic xarray_core lone vdd] code output
    expr {$code == 0 && [string match "* v(xarray_core.xarray_xr0c0_q)={vdd} v(xarray_core.xarray_xr0c0_qb)=0 *" $output]
          && [string match "* v(xarray_core.xarray_xr1c0_q)=0 v(xarray_core.xarray_xr1c0_qb)={vdd} *" $output]
          && [string match "* v(xarray_core.xarray_xr15c15_q)=0 *" $output]
          && [regexp -all {_q\)=\{vdd\}} $output] == 16}
}

check array_refuses_unknown_pattern {
    expr {[lindex [array_tool ic xcore.xarray diagonal vdd] 0] != 0}
}

check array_refuses_argument_count {
    expr {[lindex [array_tool ic xcore.xarray checkerboard] 0] != 0 && [lindex [array_tool ic xcore.xarray checkerboard vdd extra] 0] != 0}
}

check array_refuses_unknown_command {
    expr {[lindex [array_tool layout] 0] != 0}
}
