#!/usr/bin/env tclsh
# usage: power_switch.tcl DATA WORD...
# a bench's post step: tclsh scripts/power_switch.tcl WORD... reads $SIGNOFF_DIR/power_switch.dat,
# with WORD the hex value expected from each read in turn

proc fail {message} {
    puts stderr "power_switch: $message"
    exit 1
}

# string is double also takes NaN, Inf, hex and exponents past the double range
proc finite {value} {
    expr {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value] && abs($value) < 1e300}
}

set columns {time v(vdd) v(clk) v(ret) v(iso) v(vddp) xswitch.gm i_supply i_sleep v(sleep_vddp)}
for {set bit 0} {$bit < 16} {incr bit} { lappend columns v(dout$bit) }
foreach name {vdd clk ret iso vddp gm supply sleep sleep_vddp} index {1 2 3 4 5 6 7 8 9} {
    set column($name) $index
}
set first_dout 10

proc load_data {path} {
    global columns
    if {![file readable $path]} { fail "no simulation data in $path" }
    set channel [open $path]
    set header [gets $channel]
    if {[regexp -all -inline {\S+} $header] ne $columns} { fail "unexpected columns in $path: $header" }
    set rows {}
    set previous ""
    while {[gets $channel line] >= 0} {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] == 0} continue
        if {[llength $values] != [llength $columns]} { fail "short row in $path: $line" }
        foreach value $values {
            if {![finite $value]} { fail "not a finite number in $path: $line" }
        }
        if {$previous ne "" && [lindex $values 0] < $previous} { fail "time runs backwards in $path: $line" }
        set previous [lindex $values 0]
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
    set t0 [lindex $rows [expr {$index - 1}] 0]
    set t1 [lindex $rows $index 0]
    set v0 [lindex $rows [expr {$index - 1}] $column]
    set v1 [lindex $rows $index $column]
    if {$t1 == $t0} { return $v1 }
    expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}
}

# time of the first crossing of level in the given direction between from and to
proc crossing {rows column level direction from to} {
    set index [index_at $rows $from]
    if {$index < 0} { return "" }
    set index [expr {max($index, 1)}]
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

# largest (sign 1) or smallest (sign -1) value between from and to, the ends interpolated
proc extreme {rows column sign from to} {
    set first [value_at $rows $column $from]
    set last [value_at $rows $column $to]
    if {$first eq "" || $last eq ""} { return "" }
    set best [expr {$sign * max($sign * $first, $sign * $last)}]
    for {set index [index_at $rows $from]} {$index < [llength $rows]} {incr index} {
        set row [lindex $rows $index]
        if {[lindex $row 0] > $to} break
        set best [expr {$sign * max($sign * $best, $sign * [lindex $row $column])}]
    }
    return $best
}

# trapezoidal mean between from and to
proc average {rows column from to} {
    if {$to <= $from || [value_at $rows $column $from] eq "" || [value_at $rows $column $to] eq ""} { return "" }
    set total 0.0
    set t0 $from
    set v0 [value_at $rows $column $from]
    for {set index [index_at $rows $from]} {$index < [llength $rows]} {incr index} {
        set t1 [lindex $rows $index 0]
        if {$t1 >= $to} break
        if {$t1 > $t0} {
            set v1 [lindex $rows $index $column]
            set total [expr {$total + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
            set t0 $t1
            set v0 $v1
        }
    }
    set total [expr {$total + 0.5 * ($v0 + [value_at $rows $column $to]) * ($to - $t0)}]
    expr {$total / ($to - $from)}
}

# time at which VDDP last entered the band of VDD +- band before the edge
proc settled {rows supply band from to} {
    global column
    set last_out ""
    for {set index [index_at $rows $from]} {$index < [llength $rows]} {incr index} {
        set row [lindex $rows $index]
        if {[lindex $row 0] > $to} break
        if {abs([lindex $row $column(vddp)] - $supply) > $band} { set last_out $index }
    }
    if {$last_out eq ""} { return $from }
    if {$last_out + 1 >= [llength $rows] || [lindex $rows [expr {$last_out + 1}] 0] > $to} { return "" }
    set low [lindex $rows $last_out $column(vddp)]
    set level [expr {$low < $supply ? $supply - $band : $supply + $band}]
    crossing $rows $column(vddp) $level [expr {$low < $supply ? 1 : -1}] [lindex $rows $last_out 0] $to
}

if {[llength $argv] >= 1 && ![regexp {^[0-9a-fA-F]{4}$} [lindex $argv 0]]} {
    set path [lindex $argv 0]
    set words [lrange $argv 1 end]
} else {
    if {![info exists env(SIGNOFF_DIR)]} { fail "SIGNOFF_DIR is not set" }
    set path [file join $env(SIGNOFF_DIR) power_switch.dat]
    set words $argv
}
if {[llength $words] < 2} { fail "usage: power_switch.tcl \[DATA\] WORD WORD..." }
foreach word $words {
    if {![regexp {^[0-9a-fA-F]{4}$} $word]} { fail "not a 16-bit hex word: $word" }
}
set rows [load_data $path]

set supply [lindex $rows 0 $column(vdd)]
if {$supply <= 0.5} { fail "no supply in $path" }
set half [expr {$supply / 2}]
set end [lindex $rows end 0]

# RET falls for the wake, the reads follow with the clock's rising edges, and RET rises again
set ret_fall [crossing $rows $column(ret) $half -1 0 $end]
if {$ret_fall eq ""} { fail "RET never falls" }
set ret_rise [crossing $rows $column(ret) $half 1 $ret_fall $end]
if {$ret_rise eq ""} { fail "RET never rises again" }
set edges {}
set time $ret_fall
while {[set time [crossing $rows $column(clk) $half 1 $time $ret_rise]] ne ""} {
    lappend edges $time
    set time [expr {$time + 1e-12}]
}
if {[llength $edges] != [llength $words]} { fail "[llength $edges] clock edges for [llength $words] reads" }
set first_edge [lindex $edges 0]

# wake: ISO, the main header's gate and VDDP's settling
set iso_fall [crossing $rows $column(iso) $half -1 $ret_fall $first_edge]
if {$iso_fall eq ""} { fail "ISO did not fall before the first read" }
set turn_on [crossing $rows $column(gm) $half -1 $ret_fall $iso_fall]
if {$turn_on eq ""} { fail "the main header did not turn on before ISO fell" }
set settle [settled $rows $supply 0.05 $ret_fall $first_edge]
if {$settle eq ""} { fail "VDDP was not within 50 mV of VDD at the first read" }
set charge_peak [extreme $rows $column(supply) 1 $ret_fall $iso_fall]
set wake_peak [extreme $rows $column(supply) 1 $ret_fall $first_edge]

# reads
set read_peak [extreme $rows $column(supply) 1 $first_edge $ret_rise]
set read_min [extreme $rows $column(vddp) -1 $first_edge $ret_rise]
if {$read_peak <= 0} { fail "no supply current in the reads" }
set errors 0
set bits_read 0
set least ""
set index 0
foreach edge $edges word $words {
    incr index
    set next [lindex $edges $index]
    set peak [extreme $rows $column(supply) 1 $edge [expr {$next eq "" ? $ret_rise : $next}]]
    if {$least eq "" || $peak < $least} { set least $peak }
    if {$next eq ""} { set next [expr {2 * $edge - [lindex $edges end-1]}] }

    # the end of the read's cycle, as the next read or RET would find DOUT
    set sample [expr {$edge + 0.9 * ($next - $edge)}]
    if {$sample >= $ret_rise} { fail "the read at [format %.2f [expr {$edge * 1e9}]] ns has no sample before RET rises" }
    for {set bit 0} {$bit < 16} {incr bit} {
        set wanted [expr {("0x$word" >> $bit) & 1}]
        set level [value_at $rows [expr {$first_dout + $bit}] $sample]
        incr bits_read
        if {($level > $half) != $wanted} { incr errors }
    }
}

# sleep entry
set iso_rise [crossing $rows $column(iso) $half 1 $ret_rise $end]
if {$iso_rise eq ""} { fail "ISO did not rise after RET" }

# the second switch's VDDP steps from 0 to half the supply and then to the supply; each
# current is the mean over the last 10 ns at its level
set step_mid [crossing $rows $column(sleep_vddp) [expr {$supply / 4}] 1 0 $end]
set step_full [crossing $rows $column(sleep_vddp) [expr {0.75 * $supply}] 1 0 $end]
if {$step_mid eq "" || $step_full eq ""} { fail "the sleeping switch's VDDP does not step to half the supply and to the supply" }
set sleep {}
foreach name {collapsed mid full} to [list [expr {$step_mid - 1e-9}] [expr {$step_full - 1e-9}] $end] \
        low [list 0 0.45 0.95] high [list 0.05 0.55 1.05] {
    set from [expr {$to - 10e-9}]
    set lowest [extreme $rows $column(sleep_vddp) -1 $from $to]
    set highest [extreme $rows $column(sleep_vddp) 1 $from $to]
    if {$lowest eq "" || $lowest < ($low - 0.01) * $supply || $highest > $high * $supply} {
        fail "the sleeping switch's VDDP is not held $name from [format %.1f [expr {$from * 1e9}]] ns"
    }
    dict set sleep $name [average $rows $column(sleep) $from $to]
}

puts [format "settle_ns = %.4f" [expr {($settle - $ret_fall) * 1e9}]]
puts [format "iso_fall_ns = %.4f" [expr {($iso_fall - $ret_fall) * 1e9}]]
puts [format "vddp_gap_at_iso_mv = %.3f" [expr {($supply - [value_at $rows $column(vddp) $iso_fall]) * 1e3}]]
puts [format "vddp_share_at_turn_on = %.4f" [expr {[value_at $rows $column(vddp) $turn_on] / $supply}]]
puts [format "i_charge_peak_ma = %.4f" [expr {$charge_peak * 1e3}]]
puts [format "i_wake_peak_ma = %.4f" [expr {$wake_peak * 1e3}]]
puts [format "i_read_peak_ma = %.4f" [expr {$read_peak * 1e3}]]
puts [format "i_read_least_peak_ma = %.4f" [expr {$least * 1e3}]]
puts [format "wake_over_read = %.4f" [expr {$wake_peak / $read_peak}]]
puts [format "charge_over_least_read = %.4f" [expr {$charge_peak / $least}]]
puts [format "vddp_droop_mv = %.3f" [expr {($supply - $read_min) * 1e3}]]
puts "read_errors = $errors"
puts "bits_read = $bits_read"
puts [format "iso_rise_ns = %.4f" [expr {($iso_rise - $ret_rise) * 1e9}]]
foreach name {collapsed mid full} {
    puts [format "i_sleep_%s_na = %.4f" $name [expr {[dict get $sleep $name] * 1e9}]]
}
