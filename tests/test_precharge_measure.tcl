# the precharge release against the word line, read_write's chain run in ngspice on PWL sources
# named as in the macro: reads at 15 and 35 ns, with a write at 25 ns between them

set cases tests/cases/precharge

# the chain from its opening comment to the figure, as the deck holds it
proc precharge_chain {} {
    set channel [open benches/read_write.sp]
    set text [read $channel]
    close $channel
    set start [string first "* precharge off ahead of the word line" $text]
    set end [string first "let sep_precharge_rwl_ns" $text]
    if {$start < 0 || $end < 0} { error "no precharge chain in benches/read_write.sp" }
    set end [string first \n $text $end]
    string range $text $start $end
}

# sources of PRE_N, RDEN and the word lines; each argument is a pwl list, rows holds the word lines
proc precharge_run {name pre_n rden rows} {
    set lines [list "precharge chain test" "vdd vdd 0 1.8" ".subckt core"]
    lappend lines "vpre pre_n 0 pwl($pre_n)"
    for {set row 0} {$row < 16} {incr row} {
        set wave [expr {[dict exists $rows $row] ? [dict get $rows $row] : "0 0"}]
        lappend lines "vrwl$row rwl$row 0 pwl($wave)"
    }
    lappend lines ".ends" ".subckt macro" "xcore core" "vrden rden 0 pwl($rden)" ".ends" "xmacro macro"
    lappend lines ".control" "tran 0.01n 50n" "let half = v(vdd)\[0\]/2" [precharge_chain]
    lappend lines "print sep_precharge_rwl_ns precharge_reads" ".endc" ".end"
    set deck [file join [pwd] build tests $name.sp]
    file mkdir [file dirname $deck]
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel
    catch {exec ngspice -b $deck 2>@1} output
    return $output
}

# RDEN high over the reads at 15 and 35 ns, low over the write at 25 ns
set rden {0 0 14n 0 14.1n 1.8 20n 1.8 20.1n 0 34n 0 34.1n 1.8 40n 1.8 40.1n 0}

# linear rises from and to the given ns after each edge, and falls 4 ns after it
proc edges {edges rises} {
    set wave {0 0}
    foreach edge $edges rise $rises {
        lassign $rise from to
        lappend wave [expr {$edge + $from}]n 0 [expr {$edge + $to}]n 1.8 [expr {$edge + 4}]n 1.8 [expr {$edge + 4.2}]n 0
    }
    return $wave
}

# PRE_N at 90% 0.29 ns after each edge; word line 7 at 10% 0.51 ns after the edge at 15 ns and
# word line 2 at 10% 0.11 ns after the edge at 35 ns, so -0.18 ns, whichever read comes first
check precharge_known_worst_second {
    set pre_n [edges {15 35} {{0.2 0.3} {0.2 0.3}}]
    set rows [dict create 7 [edges 15 {{0.5 0.6}}] 2 [edges 35 {{0.1 0.2}}]]
    set found [figures [precharge_run known_second $pre_n $rden $rows]]
    expr {[near [dict get $found sep_precharge_rwl_ns] -0.18 0.002] && [dict get $found precharge_reads] == 2}
}
check precharge_known_worst_first {
    set pre_n [edges {15 35} {{0.2 0.3} {0.2 0.3}}]
    set rows [dict create 7 [edges 15 {{0.1 0.2}}] 2 [edges 35 {{0.5 0.6}}]]
    set found [figures [precharge_run known_first $pre_n $rden $rows]]
    expr {[near [dict get $found sep_precharge_rwl_ns] -0.18 0.002] && [dict get $found precharge_reads] == 2}
}

# a lead at both reads, 0.51 - 0.29 and 0.61 - 0.29 ns
check precharge_known_lead {
    set pre_n [edges {15 35} {{0.2 0.3} {0.2 0.3}}]
    set rows [dict create 7 [edges 15 {{0.5 0.6}}] 2 [edges 35 {{0.6 0.7}}]]
    set found [figures [precharge_run known_lead $pre_n $rden $rows]]
    near [dict get $found sep_precharge_rwl_ns] 0.22 0.002
}

# a word line that does not rise at the second read, a precharge release found only in the
# next cycle, and a run with no read must each void the run
check precharge_missing_word_line {
    set pre_n [edges {15 35} {{0.2 0.3} {0.2 0.3}}]
    set rows [dict create 7 [edges 15 {{0.5 0.6}}]]
    regexp {Error: a read had no precharge release} [precharge_run missing_word_line $pre_n $rden $rows]
}
check precharge_release_late {
    set pre_n [edges {15 45} {{0.2 0.3} {0.2 0.3}}]
    set rows [dict create 7 [edges 15 {{0.5 0.6}}] 2 [edges 35 {{0.5 0.6}}]]
    regexp {Error: a read had no precharge release} [precharge_run release_late $pre_n $rden $rows]
}
check precharge_no_read {
    set pre_n [edges {15 35} {{0.2 0.3} {0.2 0.3}}]
    set rows [dict create 7 [edges 15 {{0.5 0.6}}] 2 [edges 35 {{0.5 0.6}}]]
    regexp {Error: a read had no precharge release} [precharge_run no_read $pre_n {0 0} $rows]
}
