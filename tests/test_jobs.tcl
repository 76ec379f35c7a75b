proc jobs_of {args} {
    lassign [run_tool scripts/jobs.tcl {*}$args] code output
    if {$code != 0} {
        error "exit $code: $output"
    }
    return [string trim $output]
}

# 23.0 GB available of 24.0 GB, 2.4 GB kept free: 20,117 MiB to share
check jobs_by_memory {expr {[jobs_of 3000 tests/cases/jobs/meminfo_large 8] == 6}}
check jobs_by_memory_double_peak {expr {[jobs_of 6000 tests/cases/jobs/meminfo_large 8] == 3}}
check jobs_by_cores {expr {[jobs_of 3000 tests/cases/jobs/meminfo_large 4] == 4}}
check jobs_small_runs {expr {[jobs_of 100 tests/cases/jobs/meminfo_large 8] == 8}}
check jobs_busy_machine {expr {[jobs_of 3000 tests/cases/jobs/meminfo_busy 8] == 1}}
check jobs_this_machine {string is integer -strict [jobs_of 3000]}

# refused inputs
foreach {name arguments} {
    jobs_no_available {3000 tests/cases/jobs/meminfo_no_available 8}
    jobs_garbled {3000 tests/cases/jobs/meminfo_garbled 8}
    jobs_missing_file {3000 tests/cases/jobs/meminfo_absent 8}
    jobs_zero_peak {0 tests/cases/jobs/meminfo_large 8}
    jobs_peak_not_number {3GB tests/cases/jobs/meminfo_large 8}
    jobs_no_arguments {}
} {
    check $name [list expr {[lindex [run_tool scripts/jobs.tcl {*}$arguments] 0] != 0}]
}
