set cases tests/cases/ctrl_bench

proc ctrl_report {name} {
    global cases
    run_tool scripts/ctrl_bench.tcl report $cases/$name.log
}

# the simulations of these checks write to their own folder
proc ctrl_run {name} {
    global cases
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) build/tests/ctrl_bench/$name
    set result [run_tool scripts/ctrl_bench.tcl run $cases/$name.sv]
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    return $result
}

check ctrl_bench_report_known {
    lassign [ctrl_report known] code output
    set found [figures $output]
    expr {$code == 0 && [dict get $found failures] == 3 && [dict get $found checks] == 216
          && [dict get $found reset_x] == 2}
}

foreach name {missing garbled signed twice} {
    check ctrl_bench_report_refuses_$name {
        lassign [ctrl_report $name] code output
        expr {$code != 0 && ![dict exists [figures $output] checks]}
    }
}

check ctrl_bench_report_refuses_absent_log {
    lassign [run_tool scripts/ctrl_bench.tcl report $cases/absent.log] code output
    expr {$code != 0}
}

check ctrl_bench_run_known {
    lassign [ctrl_run known] code output
    set found [figures $output]
    expr {$code == 0 && [dict get $found failures] == 1 && [dict get $found checks] == 40
          && [dict get $found reset_x] == 5}
}

foreach name {broken fatal silent} {
    check ctrl_bench_run_refuses_$name {
        lassign [ctrl_run $name] code output
        expr {$code != 0 && ![dict exists [figures $output] checks]}
    }
}

check ctrl_bench_refuses_missing_tool {
    file mkdir build/tests/ctrl_bench/empty_path
    set saved $::env(PATH)
    set ::env(PATH) [file normalize build/tests/ctrl_bench/empty_path]
    set code [catch {exec [info nameofexecutable] scripts/ctrl_bench.tcl run $cases/known.sv 2>@1} output]
    set ::env(PATH) $saved
    expr {$code != 0 && ![dict exists [figures $output] checks]}
}
