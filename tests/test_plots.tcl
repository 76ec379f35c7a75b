# the plot script refuses bench output that it cannot read, before it draws anything
set scratch build/tests/plots
file delete -force $scratch
file mkdir $scratch

check plots_no_run {
    expr {[lindex [run_tool scripts/plots.tcl $scratch/none $scratch/doc] 0] != 0}
}

check plots_missing_file {
    file mkdir $scratch/missing/spec
    expr {[lindex [run_tool scripts/plots.tcl $scratch/missing $scratch/doc] 0] != 0}
}

# a read_write file with its columns out of order
check plots_garbled_columns {
    file mkdir $scratch/garbled/spec/read_write/ss_cold
    set channel [open $scratch/garbled/spec/read_write/ss_cold/read_write.dat w]
    puts $channel " v(clk) time"
    puts $channel " 0.0 0.0"
    close $channel
    lassign [run_tool scripts/plots.tcl $scratch/garbled $scratch/doc] code output
    expr {$code != 0 && [string match "*unexpected columns*" $output]}
}
