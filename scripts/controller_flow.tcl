#!/usr/bin/env tclsh
# usage: controller_flow.tcl            run the stock flow on the controller, then report
#        controller_flow.tcl report DIR read the reports of a finished run in DIR

package require json

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "controller_flow: $message"
    exit 1
}

proc metrics {path} {
    if {![file readable $path]} {
        fail "missing report $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[catch {json::json2dict $text} found] || [catch {dict size $found}]} {
        fail "unreadable report $path"
    }
    return $found
}

proc number {found key path} {
    if {![dict exists $found $key]} {
        fail "no $key in $path"
    }
    set value [dict get $found $key]
    if {![string is double -strict $value]} {
        fail "$key in $path is not a number: $value"
    }
    return $value
}

# the flow loads both corners at once, so its worst slack covers both
proc report {work} {
    set logs $work/logs/sky130hd/controller/base
    set final [metrics $logs/6_report.json]
    set route [metrics $logs/5_2_route.json]

    set setup [number $final finish__timing__setup__ws $logs/6_report.json]
    set hold [number $final finish__timing__hold__ws $logs/6_report.json]

    set violations 0
    foreach key {detailedroute__route__drc_errors detailedroute__antenna__violating__nets} {
        set violations [expr {$violations + [number $route $key $logs/5_2_route.json]}]
    }
    foreach key {finish__timing__drv__max_slew finish__timing__drv__max_cap finish__timing__drv__max_fanout} {
        set violations [expr {$violations + [number $final $key $logs/6_report.json]}]
    }

    puts "setup_slack_ns = [format %.3f $setup]"
    puts "hold_slack_ns = [format %.3f $hold]"
    puts "violations = [format %d [expr {int($violations)}]]"
}

if {[lindex $argv 0] eq "report"} {
    if {[llength $argv] != 2} {
        fail "usage: controller_flow.tcl report DIR"
    }
    report [lindex $argv 1]
    exit 0
}
if {[llength $argv] != 0} {
    fail "usage: controller_flow.tcl \[report DIR\]"
}

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)]} {
        fail "$name is not set"
    }
}

# a fresh run, so that no report of an earlier one can be read
set work $root/build/controller/flow
file delete -force $work
file mkdir $work
set started [clock milliseconds]
set code [catch {
    exec make -C $work -f $::env(FLOW_HOME)/Makefile DESIGN_CONFIG=$root/flow/config.mk \
        NUM_CORES=2 finish > $work/flow.log 2>@1
} message]
set minutes [expr {([clock milliseconds] - $started) / 60000.0}]
puts "flow_minutes = [format %.1f $minutes]"
if {$code} {
    fail "the flow failed, see $work/flow.log"
}
report $work
