#!/usr/bin/env tclsh
# usage: read_check.tcl EXPECT DATA
# a bench's post step: tclsh scripts/read_check.tcl NAME reads build/stim/NAME.expect and $SIGNOFF_DIR/NAME.dat

proc fail {message} {
    puts stderr "read_check: $message"
    exit 1
}

# string is double also takes NaN, Inf, hex and exponents past the double range
proc finite {value} {
    expr {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value] && abs($value) < 1e300}
}

proc load_expect {path} {
    if {![file readable $path]} { fail "no expected reads in $path" }
    set reads {}
    set writes {}
    set holds {}
    set period ""
    foreach line [split [read [set channel [open $path]]] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} continue
        switch -- [lindex $line 0] {
            period { set period [lindex $line 1] }
            stop {}
            read {
                lassign $line - time word data group
                if {![finite $time] || ![string is integer -strict $word] || ![regexp {^[0-9a-fA-F]{4}$} $data]
                    || [llength $line] > 5 || ($group ne "" && ![regexp {^[a-z]+$} $group])} {
                    fail "bad read line in $path: $line"
                }
                lappend reads [list $time $word [expr {"0x$data"}] $group]
            }
            write {
                lassign $line - time word data
                if {![finite $time] || ![string is integer -strict $word] || ![regexp {^[0-9a-fA-F]{4}$} $data]
                    || [llength $line] != 4} {
                    fail "bad write line in $path: $line"
                }
                lappend writes $time
            }
            hold {
                lassign $line - from to data group
                if {![finite $from] || ![finite $to] || ![regexp {^[0-9a-fA-F]{4}$} $data]
                    || [llength $line] != 5 || ![regexp {^[a-z]+$} $group]} {
                    fail "bad hold line in $path: $line"
                }
                if {$from >= $to} { fail "reversed or empty hold window in $path: $line" }
                lappend holds [list $from $to [expr {"0x$data"}] $group]
            }
            default { fail "unknown line in $path: $line" }
        }
    }
    close $channel
    if {![finite $period] || $period <= 0} { fail "no period in $path" }
    if {[llength $reads] == 0} { fail "no reads in $path" }
    return [list $period $reads $writes $holds]
}

# columns: time, v(clk), v(dout0) to v(dout15), supply_power
proc load_data {path} {
    if {![file readable $path]} { fail "no simulation data in $path" }
    set channel [open $path]
    set header [gets $channel]
    set names [regexp -all -inline {\S+} $header]
    set wanted [list time v(clk)]
    for {set bit 0} {$bit < 16} {incr bit} { lappend wanted v(dout$bit) }
    lappend wanted supply_power
    if {$names ne $wanted} { fail "unexpected columns in $path: $header" }
    set rows {}
    while {[gets $channel line] >= 0} {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] == 0} continue
        if {[llength $values] != 19} { fail "short row in $path: $line" }
        foreach value $values {
            if {![finite $value]} { fail "not a finite number in $path: $line" }
        }
        lappend rows $values
    }
    close $channel
    if {[llength $rows] < 2} { fail "no rows in $path" }
    return $rows
}

# first index whose time is at or after t
proc index_at {rows time} {
    set low 0
    set high [expr {[llength $rows] - 1}]
    if {[lindex $rows $high 0] < $time} { return -1 }
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $rows $middle 0] < $time} { set low [expr {$middle + 1}] } else { set high $middle }
    }
    return $low
}

proc value_at {rows column time} {
    set index [index_at $rows $time]
    if {$index < 0} { return "" }
    if {$index == 0} { return [lindex $rows 0 $column] }
    lassign [lindex $rows [expr {$index - 1}]] t0
    lassign [lindex $rows $index] t1
    set v0 [lindex $rows [expr {$index - 1}] $column]
    set v1 [lindex $rows $index $column]
    if {$t1 == $t0} { return $v1 }
    expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}
}

# time of the first crossing of level in the given direction between from and to
proc crossing {rows column level direction from to} {
    set index [index_at $rows $from]
    if {$index < 1} { return "" }
    set count [llength $rows]
    for {} {$index < $count} {incr index} {
        set previous [lindex $rows [expr {$index - 1}]]
        set current [lindex $rows $index]
        if {[lindex $previous 0] > $to} { return "" }
        set v0 [lindex $previous $column]
        set v1 [lindex $current $column]
        if {($direction > 0 && $v0 < $level && $v1 >= $level) || ($direction < 0 && $v0 > $level && $v1 <= $level)} {
            set t0 [lindex $previous 0]
            set t1 [lindex $current 0]
            set time [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            if {$time < $from} continue
            return [expr {$time <= $to ? $time : ""}]
        }
    }
    return ""
}

proc energy {rows from to} {
    set total 0.0
    set index [index_at $rows $from]
    if {$index < 1} { return "" }
    set count [llength $rows]
    for {} {$index < $count} {incr index} {
        set previous [lindex $rows [expr {$index - 1}]]
        set current [lindex $rows $index]
        set t0 [expr {max([lindex $previous 0], $from)}]
        set t1 [expr {min([lindex $current 0], $to)}]
        if {$t1 > $t0} {
            set total [expr {$total + 0.5 * ([lindex $previous 18] + [lindex $current 18]) * ($t1 - $t0)}]
        }
        if {[lindex $current 0] >= $to} { return $total }
    }
    return ""
}

if {[llength $argv] == 1} {
    if {![info exists env(SIGNOFF_DIR)]} { fail "SIGNOFF_DIR is not set" }
    set argv [list build/stim/[lindex $argv 0].expect [file join $env(SIGNOFF_DIR) [lindex $argv 0].dat]]
}
if {[llength $argv] != 2} { fail "usage: read_check.tcl NAME | EXPECT DATA" }
lassign [load_expect [lindex $argv 0]] period reads writes holds
set rows [load_data [lindex $argv 1]]
set period [expr {$period * 1e-9}]

# supply from the clock's high level before the first edge is unsafe, so take the peak
set supply 0.0
foreach row $rows { set supply [expr {max($supply, [lindex $row 1])}] }
if {$supply <= 0.5} { fail "the clock never rises" }
set half [expr {$supply / 2}]

# a read may belong to a group, whose errors are also counted apart
set errors 0
set bits_read 0
set worst ""
set energies {}
set group_errors {}
foreach read $reads {
    lassign $read time word data group
    if {$group ne ""} { dict incr group_errors $group 0 }
    set edge [expr {$time * 1e-9}]
    set clock [crossing $rows 1 $half 1 [expr {$edge - $period / 4}] [expr {$edge + $period / 4}]]
    set sample [expr {$edge + 0.9 * $period}]
    if {$clock eq "" || [value_at $rows 1 $sample] eq ""} {
        incr errors 16
        if {$group ne ""} { dict incr group_errors $group 16 }
        continue
    }
    for {set bit 0} {$bit < 16} {incr bit} {
        set column [expr {$bit + 2}]
        set wanted [expr {($data >> $bit) & 1}]
        set before [expr {[value_at $rows $column [expr {$edge - 0.05 * $period}]] > $half}]
        set after [expr {[value_at $rows $column $sample] > $half}]
        incr bits_read
        if {$after != $wanted} {
            incr errors
            if {$group ne ""} { dict incr group_errors $group }
            continue
        }
        if {$before != $wanted} {
            set at [crossing $rows $column $half [expr {$wanted ? 1 : -1}] $clock $sample]

            # a bit that changed ahead of its clock crossing was not held, and has no access time
            if {$at eq ""} {
                incr errors
                if {$group ne ""} { dict incr group_errors $group }
                continue
            }
            set delay [expr {$at - $clock}]
            if {$worst eq "" || $delay > $worst} { set worst $delay }
        }
    }
    set spent [energy $rows $edge [expr {$edge + $period}]]
    if {$spent ne ""} { lappend energies $spent }
}

# hold windows, each wrong bit once and in its group alone; rows within 1 fs of either end
# count as inside, because the printed times round the edge times
set slack 1e-15
foreach hold $holds {
    lassign $hold from to data group
    set from [expr {$from * 1e-9}]
    set to [expr {$to * 1e-9}]
    if {$from < [lindex $rows 0 0] - $slack || $to > [lindex $rows end 0] + $slack} {
        fail [format "hold window %.3f to %.3f ns lies outside the data" [expr {$from * 1e9}] [expr {$to * 1e9}]]
    }
    set wrong [lrepeat 16 0]
    set count 0
    for {set index [index_at $rows [expr {$from - $slack}]]} {$index < [llength $rows]} {incr index} {
        set row [lindex $rows $index]
        if {[lindex $row 0] > $to + $slack} break
        incr count
        for {set bit 0} {$bit < 16} {incr bit} {
            if {([lindex $row [expr {$bit + 2}]] > $half) != (($data >> $bit) & 1)} { lset wrong $bit 1 }
        }
    }
    if {$count == 0} {
        fail [format "no data rows in the hold window %.3f to %.3f ns" [expr {$from * 1e9}] [expr {$to * 1e9}]]
    }
    dict incr group_errors $group [tcl::mathop::+ {*}$wrong]
}

# writes are judged by the reads that follow them; only their energy is taken here
set write_energies {}
foreach time $writes {
    set edge [expr {$time * 1e-9}]
    set spent [energy $rows $edge [expr {$edge + $period}]]
    if {$spent ne ""} { lappend write_energies $spent }
}

puts "errors = $errors"
puts "bits_read = $bits_read"
foreach group [lsort [dict keys $group_errors]] { puts "${group}_errors = [dict get $group_errors $group]" }
if {$worst ne ""} { puts [format "t_access_ns = %.4f" [expr {$worst * 1e9}]] }
if {[llength $energies]} {
    puts [format "e_read_pj = %.4f" [expr {[tcl::mathop::+ {*}$energies] / [llength $energies] * 1e12}]]
}
if {[llength $write_energies]} {
    puts [format "e_write_pj = %.4f" [expr {[tcl::mathop::+ {*}$write_energies] / [llength $write_energies] * 1e12}]]
}
