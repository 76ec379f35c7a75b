#!/usr/bin/env tclsh
# usage: stimulus.tcl SEQUENCE OUTPUT_PREFIX ?-data NS? ?-control NS? ?-reset-low NS?
# writes OUTPUT_PREFIX.inc (PWL sources) and OUTPUT_PREFIX.expect (reads and their data)

set period 10.0
set start 5.0
set hold 1.0
set edge 0.1

# ns after a rising edge at which ADDR and DIN (data) and RST_N, EN and WE (control) move to the next cycle's value
set change(data) $hold
set change(control) $hold

# t_RSTL: RST_N low through a reset in sleep
set reset_low 35.0

proc checkerboard {word} {
    expr {$word % 2 ? 0x5555 : 0xaaaa}
}

# distinct in every word, so a decoder that merges rows fails
proc unique_word {word} {
    expr {($word * 0x1111) ^ 0x0f0f}
}

# a word of ones discharges every read bitline, the heaviest read, against which a wake's peak current is judged
proc sleep_word {word} {
    expr {$word == 15 ? 0xffff : [unique_word $word]}
}

proc sequence {name} {
    set cycles {{reset} {reset} {idle}}
    switch -- $name {
        sleep_entry {
            set written {0 5 10 15}
            foreach word $written { lappend cycles [list write $word [sleep_word $word]] }

            # word 10 is read at the edge that samples SLEEP, and DOUT keeps it until the first read after wake;
            # with the clock running under RET, a write of inverted data to word 6 and reads must be ignored
            set inverted [expr {[checkerboard 6] ^ 0xffff}]
            lappend cycles [list last_read 10 [sleep_word 10]]
            lappend cycles [list sleep_write 6 $inverted] {sleep_read 9} [list sleep_write 6 $inverted] {sleep_read 9} {sleep}
            lappend cycles {pause 50000}

            # READY rises at the fifth edge after wake; words not written keep the checkerboard of the .ic lines
            lappend cycles {idle} {idle} {idle} {idle} {idle}
            for {set word 0} {$word < 16} {incr word} {
                set data [expr {$word in $written ? [sleep_word $word] : [checkerboard $word]}]
                lappend cycles [list read $word $data [expr {$word == 6 ? "held" : ""}]]
            }
            return $cycles
        }
        sleep_pins_high {
            # as sleep_entry up to the sleep, then ADDR, DIN, EN and WE held at VDD through the pause
            set cycles [sequence sleep_entry]
            set pause [lsearch -index 0 $cycles pause]
            return [lreplace $cycles $pause $pause {pause 50000 high}]
        }
        wake_reset {
            # the word of ones is read first after the reset, so the reads' peak is the heaviest read's
            set cycles {{reset} {write 0 0xffff} {sleep} {sleep} {sleep}}

            # a reset with the clock running: RST_N falls in the pause, and SLEEP falls with it
            lappend cycles {pause 26000 reset} {reset} {reset} {reset} {read 0 0xffff}
            for {set word 1} {$word < 15} {incr word} { lappend cycles [list read $word [checkerboard $word]] }

            # sleep again at the last read, then a reset with SLEEP high and the clock stopped, after which
            # the controller returns to sleep, and a reset with the clock stopped and SLEEP low at its release;
            # DOUT keeps word 15 until the read after that
            lappend cycles [list last_read 15 [checkerboard 15]] {sleep} {pause 2500 reset} {sleep} {sleep}
            lappend cycles {pause 50 reset} [list read 10 [checkerboard 10] abort]
            return $cycles
        }
        setup_hold {
            # from the inverse pattern, every address, data and enable bit moves between neighbouring accesses
            lappend cycles {write 5 0x5555} {write 10 0xaaaa} {read 5 0x5555} {read 10 0xaaaa}
            lappend cycles {idle} {read 5 0x5555} {write 10 0x5555} {read 10 0x5555} {idle}
            return $cycles
        }
        read_write {
            set words {0 1 14 15}

            # word 14's distinct value read after word 13's was the slowest read of read_write_all at ss_cold
            set distinct {0 1 13 14 15}
        }
        read_write_all {
            set words {}
            for {set word 0} {$word < 16} {incr word} { lappend words $word }
        }
        default { error "unknown sequence $name" }
    }
    foreach invert {0 1} {
        foreach word $words {
            lappend cycles [list write $word [expr {[checkerboard $word] ^ ($invert ? 0xffff : 0)}]]
        }
        foreach word $words {
            lappend cycles [list read $word [expr {[checkerboard $word] ^ ($invert ? 0xffff : 0)}]]
        }
    }
    if {![info exists distinct]} { set distinct $words }
    foreach word $distinct { lappend cycles [list write $word [unique_word $word]] }
    foreach word $distinct { lappend cycles [list read $word [unique_word $word]] }
    lappend cycles {idle}
    return $cycles
}

# a level that changes at the given times; 50% points fall on those times
proc pwl {name points} {
    global edge
    set text "v$name $name 0 pwl(0 [expr {[lindex $points 1] ? "{vdd}" : 0}]"
    set level [lindex $points 1]
    foreach {time value} [lrange $points 2 end] {
        if {$value == $level} continue
        set from [expr {$level ? "{vdd}" : 0}]
        set to [expr {$value ? "{vdd}" : 0}]
        append text " [format %.4fn [expr {$time - $edge / 2}]] $from [format %.4fn [expr {$time + $edge / 2}]] $to"
        set level $value
    }
    return "$text)"
}

proc usage {} {
    puts stderr "usage: stimulus.tcl SEQUENCE OUTPUT_PREFIX ?-data NS? ?-control NS? ?-reset-low NS?"
    exit 1
}

if {[llength $argv] < 2 || [llength $argv] % 2} usage
lassign $argv name prefix
foreach {option value} [lrange $argv 2 end] {
    if {$option eq "-reset-low"} {
        if {![regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)$} $value] || $value <= 0 || $value > 10000} {
            puts stderr "stimulus.tcl: -reset-low $value is not a time in ns"
            exit 1
        }
        set reset_low [expr {double($value)}]
        continue
    }
    if {$option ni {-data -control}} usage

    # a change later than one period after the edge is a negative set-up, and must
    # still come before the next cycle's change and within the high phase
    if {![regexp {^-?([0-9]+\.?[0-9]*|\.[0-9]+)$} $value]
        || $value - $edge / 2 <= -$period / 2 || $value + $edge / 2 >= 1.5 * $period} {
        puts stderr "stimulus.tcl: $option $value is not a time in ns within the cycle"
        exit 1
    }
    set change([string range $option 1 end]) [expr {double($value)}]
}
set cycles [sequence $name]
set count [llength $cycles]

# a pause holds the clock low for its length in ns in place of a cycle
set edges {}
set time $start
foreach cycle $cycles {
    lappend edges $time
    lassign $cycle op length mark
    if {$op eq "pause" && (![string is double -strict $length] || $length < $period)} {
        error "pause of $length ns is shorter than a period"
    }
    if {$op eq "pause" && $mark ni {"" high reset}} { error "unknown pause mark $mark" }
    set time [expr {$time + ($op eq "pause" ? $length : $period)}]
}

# clock: low for the first half period, rising edge k at the start of cycle k
set clock {0 0}
for {set k 0} {$k < $count} {incr k} {
    if {[lindex $cycles $k 0] eq "pause"} continue
    set rise [lindex $edges $k]
    lappend clock $rise 1 [expr {$rise + $period / 2}] 0
}

# inputs of cycle k change their change time after the edge one period before cycle k's
# (the edge of cycle k - 1, or within a pause, so that a wake keeps SLEEP high through it)
set signals {src_rst_n src_en src_we src_sleep src_a0 src_a1 src_a2 src_a3}
for {set bit 0} {$bit < 16} {incr bit} { lappend signals src_din$bit }
foreach signal $signals {
    set wave($signal) {0 0}
    switch -glob -- $signal {
        src_a* - src_din* { set after($signal) $change(data) }
        src_rst_n - src_en - src_we { set after($signal) $change(control) }
        default { set after($signal) $hold }
    }
}
set reads {}
set writes {}
set holds {}
for {set k 0} {$k < $count} {incr k} {
    lassign [lindex $cycles $k] op word data group
    # a pause marked high holds ADDR, DIN, EN and WE at VDD
    set high [expr {$op eq "pause" && $data eq "high"}]
    set level(src_rst_n) [expr {$op ne "reset"}]
    set level(src_en) [expr {$high || $op in {read write sleep_read sleep_write last_read}}]
    set level(src_we) [expr {$high || $op in {write sleep_write}}]
    set level(src_sleep) [expr {[string match sleep* $op] || $op in {pause last_read}}]
    if {$op in {read write sleep_read sleep_write last_read}} {
        for {set bit 0} {$bit < 4} {incr bit} { set level(src_a$bit) [expr {($word >> $bit) & 1}] }
    }
    if {$op in {write sleep_write}} {
        for {set bit 0} {$bit < 16} {incr bit} { set level(src_din$bit) [expr {($data >> $bit) & 1}] }
    }
    if {$high} {
        foreach signal $signals { if {[string match src_a* $signal] || [string match src_din* $signal]} { set level($signal) 1 } }
    }
    foreach signal $signals {
        if {![info exists level($signal)]} { set level($signal) 0 }
        lappend wave($signal) [expr {$k == 0 ? 0.0 : [lindex $edges $k] - $period + $after($signal)}] $level($signal)
    }

    # a pause marked reset ends in a reset in sleep: RST_N falls t_RSTL ahead of its release, which
    # the first cycle after the pause that is not a reset gives, and the fall must lie within the pause
    if {$op eq "pause" && $data eq "reset"} {
        set next [lsearch -start [expr {$k + 1}] -not -index 0 -exact $cycles reset]
        if {$next < 0} { error "no release of the reset in the pause at [lindex $edges $k] ns" }
        set fall [expr {[lindex $edges $next] - $period + $after(src_rst_n) - $reset_low}]
        if {$fall <= [lindex $edges $k] - $period + $after(src_rst_n) + $edge
            || $fall >= [lindex $edges [expr {$k + 1}]] - $edge} {
            error "a reset of $reset_low ns does not start within the pause at [lindex $edges $k] ns"
        }
        lappend wave(src_rst_n) $fall 0
    }
    if {$op eq "read"} {
        lappend reads [list [lindex $edges $k] $word $data $group]
    }

    # DOUT keeps the last read's word from the next edge to the first read that the controller accepts
    if {$op eq "last_read"} {
        set read_at [lindex $edges $k]
        lappend reads [list $read_at $word $data kept]
        set next [lsearch -start [expr {$k + 1}] -regexp $cycles {^(read|last_read) }]
        if {$next < 0} { error "no read after the last read at $read_at ns" }
        lappend holds [list [expr {$read_at + $period}] [lindex $edges $next] $data kept]
    }
    if {$op eq "write"} {
        lappend writes [list [lindex $edges $k] $word $data]
    }
}

set stop $time
set out [open $prefix.inc w]
puts $out "* generated by scripts/stimulus.tcl $name -data $change(data) -control $change(control) -reset-low $reset_low"
puts $out [pwl src_clk $clock]
foreach signal $signals { puts $out [pwl $signal $wave($signal)] }
puts $out ".param t_stop=[format %.1fn $stop]"
close $out

set out [open $prefix.expect w]
puts $out "# generated by scripts/stimulus.tcl $name"
puts $out "period $period"
puts $out "stop $stop"
foreach read $reads {
    lassign $read time word data group
    puts $out [string trimright [format "read %.3f %d %04x %s" $time $word $data $group]]
}
foreach write $writes {
    lassign $write time word data
    puts $out [format "write %.3f %d %04x" $time $word $data]
}
foreach hold $holds {
    lassign $hold from to data group
    puts $out [format "hold %.3f %.3f %04x %s" $from $to $data $group]
}
close $out
