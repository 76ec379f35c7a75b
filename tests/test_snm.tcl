proc snm_of {case} {
    lassign [run_tool scripts/snm.tcl tests/cases/$case] code output
    if {$code != 0} {
        error "exit $code: $output"
    }
    return [dict get [figures $output] snm_mv]
}

# ideal inverters, vdd = 1 V
check snm_step_even {near [snm_of snm_step_even] 500 1}
check snm_linear {near [snm_of snm_linear] 400 1}

# lobes of 300 and 500 mV, the smaller one on either side
check snm_step_left {near [snm_of snm_step_left] 300 1}
check snm_step_right {near [snm_of snm_step_right] 300 1}

check snm_columns_by_name {near [snm_of snm_columns] 300 1}
check snm_one_state {near [snm_of snm_one_state] 0 0.1}

# refused inputs
foreach case {snm_garbled snm_missing snm_short snm_no_header} {
    check $case [list expr {[lindex [run_tool scripts/snm.tcl tests/cases/$case] 0] != 0}]
}
check snm_no_folder {
    set saved [array get env SIGNOFF_DIR]
    unset -nocomplain env(SIGNOFF_DIR)
    set code [lindex [run_tool scripts/snm.tcl] 0]
    array set env $saved
    expr {$code != 0}
}
check snm_from_signoff_dir {
    set env(SIGNOFF_DIR) tests/cases/snm_step_left
    set output [lindex [run_tool scripts/snm.tcl] 1]
    unset env(SIGNOFF_DIR)
    near [dict get [figures $output] snm_mv] 300 1
}
