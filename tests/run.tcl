#!/usr/bin/env tclsh
# runs every tests/test_*.tcl, which call check, run_tool, figures and near

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set passed 0
set failed 0
set misses {}

proc check {name script} {
    global passed failed misses
    if {[catch {uplevel 1 $script} result] || ![string is true -strict $result]} {
        puts "FAIL $name: $result"
        incr failed
        lappend misses $name
    } else {
        incr passed
    }
}

# a tool that must refuse its input: non-zero exit
proc run_tool {args} {
    set code [catch {exec tclsh {*}$args 2>@1} output]
    return [list $code $output]
}

# name = number lines of a tool's output, as a dict
proc figures {output} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set found $name $value
        }
    }
    return $found
}

proc near {value wanted tolerance} {
    expr {abs($value - $wanted) <= $tolerance}
}

foreach file [lsort [glob -nocomplain tests/test_*.tcl]] {
    source $file
}

# cases that are known to fail stay in, listed in tests/known_misses
set known {}
if {[file exists tests/known_misses]} {
    foreach line [split [read [open tests/known_misses]] \n] {
        if {[string trim $line] ne "" && ![string match #* $line]} {
            lappend known [lindex $line 0]
        }
    }
}
set unexpected [lmap name $misses {expr {$name in $known ? [continue] : $name}}]
foreach name $misses {
    if {$name in $known} { puts "known miss: $name" }
}
puts "$passed passed, $failed failed"
exit [expr {[llength $unexpected] > 0}]
