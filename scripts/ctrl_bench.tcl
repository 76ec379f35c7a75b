#!/usr/bin/env tclsh
# usage: ctrl_bench.tcl               compile and run the controller bench around the macro model
#        ctrl_bench.tcl run FILE...   compile and run these sources in place of the bench's own
#        ctrl_bench.tcl report LOG    read the figures of a finished run

set root [file dirname [file dirname [file normalize [info script]]]]
set names {failures checks reset_x}

proc fail {message} {
    puts stderr "ctrl_bench: $message"
    exit 1
}

proc report {text} {
    global names
    set found {}
    foreach line [split $text \n] {
        if {[string match FAIL* $line]} {
            puts stderr $line
        }
        if {![regexp {^\s*(\w+)\s*=(.*)$} $line -> name value] || $name ni $names} {
            continue
        }
        set value [string trim $value]
        if {[dict exists $found $name]} {
            fail "$name printed twice"
        }
        if {![regexp {^[0-9]+$} $value]} {
            fail "$name is not a count: '$value'"
        }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            fail "the bench printed no $name line"
        }
    }
    foreach name $names {
        puts "$name = [dict get $found $name]"
    }
}

proc simulate {sources} {
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            fail "$tool is not on the PATH"
        }
    }
    foreach source $sources {
        if {![file readable $source]} {
            fail "missing source $source"
        }
    }

    if {[info exists ::env(SIGNOFF_DIR)]} {
        set work $::env(SIGNOFF_DIR)
    } else {
        set work $::root/build/ctrl_bench
    }
    file mkdir $work
    set image $work/ctrl_bench.vvp
    set log $work/ctrl_bench.log
    file delete -force $image $log

    if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
        puts stderr $message
        fail "compiling failed"
    }
    set code [catch {exec vvp -n $image > $log 2>@1} message]
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {$code} {
        foreach line [split [string trimright $text \n] \n] {
            puts stderr "vvp: $line"
        }
        fail "the simulation failed, see $log"
    }
    report $text
}

switch -- [lindex $argv 0] {
    report {
        if {[llength $argv] != 2} {
            fail "usage: ctrl_bench.tcl report LOG"
        }
        set path [lindex $argv 1]
        if {![file readable $path]} {
            fail "missing log $path"
        }
        set channel [open $path]
        set text [read $channel]
        close $channel
        report $text
    }
    run {
        if {[llength $argv] < 2} {
            fail "usage: ctrl_bench.tcl run FILE..."
        }
        simulate [lrange $argv 1 end]
    }
    default {
        if {[llength $argv] != 0} {
            fail "usage: ctrl_bench.tcl \[run FILE... | report LOG\]"
        }
        simulate [lmap path {rtl/controller.sv model/vanrow.sv tb/ctrl_bench.sv} {file join $root $path}]
    }
}
