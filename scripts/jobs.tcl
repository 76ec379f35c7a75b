#!/usr/bin/env tclsh
# usage: jobs.tcl PEAK_MB [MEMINFO] [CORES]
# prints how many simulations may run at once: a tenth of the memory stays free
# and each run may hold PEAK_MB (in MiB: /proc/meminfo's kB over 1024), with never more runs than cores

proc fail {message} {
    puts stderr "jobs.tcl: $message"
    exit 1
}

if {[llength $argv] < 1 || [llength $argv] > 3} {
    fail "usage: jobs.tcl PEAK_MB \[MEMINFO\] \[CORES\]"
}
lassign $argv peak_mb meminfo cores
if {$meminfo eq ""} { set meminfo /proc/meminfo }
if {$cores eq ""} {
    if {[catch {exec nproc} cores]} { fail "nproc: $cores" }
}
foreach {name value} [list PEAK_MB $peak_mb CORES $cores] {
    if {![string is integer -strict $value] || $value < 1} { fail "$name is not a positive whole number: $value" }
}

if {[catch {open $meminfo} channel]} { fail "cannot read $meminfo" }
set text [read $channel]
close $channel
foreach key {MemTotal MemAvailable} {
    if {![regexp -line "^$key:\\s+(\\d+) kB\\s*\$" $text -> kb($key)]} {
        fail "no $key line in $meminfo"
    }
}

set spare_mb [expr {($kb(MemAvailable) - $kb(MemTotal) / 10) / 1024}]
set jobs [expr {$spare_mb / $peak_mb}]
if {$jobs > $cores} { set jobs $cores }
if {$jobs < 1} { set jobs 1 }
puts $jobs
