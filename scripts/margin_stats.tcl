#!/usr/bin/env tclsh
# usage: margin_stats.tcl BENCH_DIR FIGURE LOG
# mismatch statistics of one figure over the sample runs of a bench, for each corner: reads
# FIGURE = value from LOG in every BENCH_DIR/<corner>_sample_<n> folder

proc fail {message} {
    puts stderr "margin_stats: $message"
    exit 1
}

proc finite {value} {
    expr {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value] && abs($value) < 1e300}
}

proc figure_in {path name} {
    if {![file readable $path]} { fail "missing $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set found {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*$name\\s*=\\s*(\\S+)" $line -> value]} { lappend found $value }
    }
    if {[llength $found] != 1} { fail "[llength $found] values of $name in $path" }
    set value [lindex $found 0]
    if {![finite $value]} { fail "$name in $path is not a number: $value" }
    return $value
}

# sample standard deviation, n - 1 in the denominator
proc statistics {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set squares 0.0
    foreach value $values { set squares [expr {$squares + ($value - $mean) ** 2}] }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    list $count $mean $sigma [expr {$mean - 3 * $sigma}] [tcl::mathfunc::min {*}$values]
}

if {[llength $argv] != 3} { fail "usage: margin_stats.tcl BENCH_DIR FIGURE LOG" }
lassign $argv folder name log
if {![file isdirectory $folder]} { fail "no runs in $folder" }

set groups {}
foreach run [lsort [glob -nocomplain -directory $folder -types d *]] {
    if {![regexp {^(.+)_sample_([0-9]+)$} [file tail $run] -> group sample]} continue
    dict lappend groups $group [figure_in [file join $run $log] $name]
}
if {[dict size $groups] == 0} { fail "no sample runs in $folder" }

dict for {group values} $groups {
    if {[llength $values] < 2} { fail "one sample only in $group" }
    lassign [statistics $values] count mean sigma low least
    puts [format "%s samples=%d mean=%.2f sigma=%.2f mean_minus_3sigma=%.2f least=%.2f" \
        $group $count $mean $sigma $low $least]
}
