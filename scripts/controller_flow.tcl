#!/usr/bin/env tclsh
# usage: controller_flow.tcl                    a fresh flow run, checked against the simulated netlist
#        controller_flow.tcl build              the flow run whose final netlist the benches simulate
#        controller_flow.tcl report DIR         read the reports of a finished run in DIR
#        controller_flow.tcl latch REPORT       the latch margin of one report
#        controller_flow.tcl compare FINAL.v SIMULATED.v

package require json

set root [file dirname [file dirname [file normalize [info script]]]]
set simulated $root/build/controller/controller.v
set outputs {RDEN WREN}
set corners {slow fast}

proc fail {message} {
    puts stderr "controller_flow: $message"
    exit 1
}

proc slurp {path} {
    if {![file readable $path]} {
        fail "missing report $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc metrics {path} {
    set text [slurp $path]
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

# run by the flow after its final report, with one section for each
# output and corner
proc write_latch_hook {path} {
    global outputs corners
    set channel [open $path w]
    puts $channel "set path \$::env(REPORTS_DIR)/latch_margin.rpt"
    puts $channel "close \[open \$path w\]"
    foreach output $outputs {
        foreach corner $corners {
            puts $channel "set channel \[open \$path a\]"
            puts $channel "puts \$channel \"latch_margin $output $corner\""
            puts $channel "close \$channel"
            puts $channel "report_checks -path_delay max -to \[get_ports $output\] -corner $corner\
                -format full_clock_expanded -digits 3 >> \$path"
        }
    }
    close $channel
}

# worst slack from the enable latches to RDEN and WREN over both corners
proc latch_margin {path} {
    global outputs corners
    set sections {}
    set current ""
    foreach line [split [slurp $path] \n] {
        if {[regexp {^latch_margin\s+(\S+)\s+(\S+)\s*$} $line -> output corner]} {
            set current "$output $corner"
            if {[dict exists $sections $current]} {
                fail "section $current twice in $path"
            }
            dict set sections $current {}
        } elseif {$current ne ""} {
            dict lappend sections $current $line
        }
    }

    foreach output $outputs {
        foreach corner $corners {
            if {![dict exists $sections "$output $corner"]} {
                fail "no section for $output at $corner in $path"
            }
        }
    }

    set worst ""
    foreach output $outputs {
        foreach corner $corners {
            set starts {}
            set ends {}
            set reported {}
            set slacks {}
            foreach line [dict get $sections "$output $corner"] {
                if {[regexp {^Startpoint:\s+\S+\s+\((.*)\)\s*$} $line -> start]} {
                    lappend starts $start
                }
                if {[regexp {^Endpoint:\s+(\S+)\s+\(} $line -> end]} {
                    lappend ends $end
                }
                if {[regexp {^Corner:\s+(\S+)\s*$} $line -> name]} {
                    lappend reported $name
                }
                if {[regexp {slack} $line]} {
                    if {![regexp {^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> value state]} {
                        fail "unparsed slack line '[string trim $line]' for $output at $corner in $path"
                    }
                    if {($state eq "MET") != ($value >= 0)} {
                        fail "slack $value is marked $state for $output at $corner in $path"
                    }
                    lappend slacks $value
                }
            }
            if {[llength $starts] != 1 || [llength $slacks] != 1} {
                fail "[llength $starts] paths and [llength $slacks] slack lines for $output at $corner in $path"
            }
            if {![string match "*level-sensitive latch*" [lindex $starts 0]]} {
                fail "the path to $output at $corner does not start at a latch in $path"
            }
            if {$ends ne $output || $reported ne $corner} {
                fail "the section for $output at $corner reports '$ends' at '$reported' in $path"
            }
            set slack [lindex $slacks 0]
            if {$worst eq "" || $slack < $worst} {
                set worst $slack
            }
        }
    }
    return $worst
}

# the flow loads both corners at once, so its worst slack covers both
proc report {work} {
    set logs $work/logs/sky130hd/controller/base
    set reports $work/reports/sky130hd/controller/base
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

    set margin [latch_margin $reports/latch_margin.rpt]

    puts "setup_slack_ns = [format %.3f $setup]"
    puts "hold_slack_ns = [format %.3f $hold]"
    puts "violations = [format %d [expr {int($violations)}]]"
    puts "latch_margin_ns = [format %.3f $margin]"
}

proc compare {final simulated} {
    foreach path [list $final $simulated] {
        if {![file readable $path]} {
            fail "missing netlist $path"
        }
    }
    if {[slurp $final] ne [slurp $simulated]} {
        fail "$final differs from the simulated netlist $simulated"
    }
    puts "final netlist matches $simulated"
}

# a fresh run, so that no report of an earlier one can be read
proc run_flow {work} {
    global root
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            fail "$name is not set"
        }
    }
    file delete -force $work
    file mkdir $work
    write_latch_hook $work/latch_margin.tcl
    set ::env(POST_FINAL_REPORT_TCL) $work/latch_margin.tcl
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
    return $work/results/sky130hd/controller/base/6_final.v
}

switch -- [lindex $argv 0] {
    report {
        if {[llength $argv] != 2} {
            fail "usage: controller_flow.tcl report DIR"
        }
        report [lindex $argv 1]
    }
    latch {
        if {[llength $argv] != 2} {
            fail "usage: controller_flow.tcl latch REPORT"
        }
        puts "latch_margin_ns = [format %.3f [latch_margin [lindex $argv 1]]]"
    }
    compare {
        if {[llength $argv] != 3} {
            fail "usage: controller_flow.tcl compare FINAL.v SIMULATED.v"
        }
        compare {*}[lrange $argv 1 end]
    }
    build {
        if {[llength $argv] != 1} {
            fail "usage: controller_flow.tcl build"
        }
        set work $root/build/controller/flow
        set final [run_flow $work]
        report $work
        file copy -force $final $simulated.tmp
        file rename -force $simulated.tmp $simulated
    }
    default {
        if {[llength $argv] != 0} {
            fail "usage: controller_flow.tcl \[build | report DIR | latch REPORT | compare FINAL.v SIMULATED.v\]"
        }
        if {![file readable $simulated]} {
            fail "missing simulated netlist $simulated; run make controller first"
        }
        set work $root/build/controller/flow_check
        set final [run_flow $work]
        report $work
        compare $final $simulated
    }
}
