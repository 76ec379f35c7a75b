#!/usr/bin/env tclsh
# usage: model_match.tcl, as the command of the model_match bench (signoff sets SIGNOFF_DIR,
# SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD); tests source it for its procedures alone

namespace eval model_match {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable period 10e-9

    # model parameters from the block runs, in the model's units
    variable parameters {T_CLK_RWL T_RWL_TRIP T_TRIP_DOUT T_CLK_SAE T_SAE_DOUT TAU_SLEEP TAU_WAKE VDDA_SLEEP T_WAKE}

    # the schematic array would stand in for the extracted one that the netlist brings
    variable schematic_array {array_core.sp array.sp}
}

# string is double also takes NaN, Inf, hex and exponents past the double range
proc model_match::finite {value} {
    expr {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value] && abs($value) < 1e300}
}

# wrdata output with a header line of vector names; names are the columns after time
proc model_match::read_table {path names} {
    if {![file readable $path]} { error "no simulation data in $path" }
    set channel [open $path]
    set header [regexp -all -inline {\S+} [gets $channel]]
    if {$header ne [list time {*}$names]} {
        close $channel
        error "unexpected columns in $path: $header"
    }
    set rows {}
    set count [llength $header]
    set last ""
    while {[gets $channel line] >= 0} {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] == 0} continue
        if {[llength $values] != $count} {
            close $channel
            error "row of [llength $values] values under $count names in $path: $line"
        }
        foreach value $values {
            if {![finite $value]} {
                close $channel
                error "not a finite number in $path: $line"
            }
        }
        if {$last ne "" && [lindex $values 0] < $last} {
            close $channel
            error "time runs backwards in $path: $line"
        }
        set last [lindex $values 0]
        lappend rows $values
    }
    close $channel
    if {[llength $rows] < 2} { error "no rows in $path" }
    return $rows
}

# first index whose time is at or after the given time, or -1
proc model_match::index_at {rows time} {
    set low 0
    set high [expr {[llength $rows] - 1}]
    if {[lindex $rows $high 0] < $time} { return -1 }
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $rows $middle 0] < $time} { set low [expr {$middle + 1}] } else { set high $middle }
    }
    return $low
}

proc model_match::value_at {rows column time} {
    set index [index_at $rows $time]
    if {$index < 0} { error "no data at [format %.4g $time] s" }
    if {$index == 0} { return [lindex $rows 0 $column] }
    lassign [lindex $rows [expr {$index - 1}]] t0
    lassign [lindex $rows $index] t1
    set v0 [lindex $rows [expr {$index - 1}] $column]
    set v1 [lindex $rows $index $column]
    if {$t1 == $t0} { return $v1 }
    expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}
}

# time of the first crossing of level in the given direction (1 rising, -1 falling) within
# from and to, or "" when there is none
proc model_match::crossing {rows column level direction from to} {
    set index [index_at $rows $from]
    if {$index < 0} { return "" }
    if {$index == 0} { set index 1 }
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

# delay from one edge to the next one after it, each given as {column direction}, both
# crossing level within the window from to
proc model_match::stage {rows trigger target level from to} {
    lassign $trigger trigger_column trigger_direction
    lassign $target target_column target_direction
    set start [crossing $rows $trigger_column $level $trigger_direction $from $to]
    if {$start eq ""} { error "no trigger edge in column $trigger_column between $from and $to s" }
    set end [crossing $rows $target_column $level $target_direction $start $to]
    if {$end eq ""} { error "no target edge in column $target_column between $start and $to s" }
    expr {$end - $start}
}

proc model_match::mean {rows column from to} {
    set sum 0.0
    set count 0
    foreach row $rows {
        set time [lindex $row 0]
        if {$time >= $from && $time <= $to} {
            set sum [expr {$sum + [lindex $row $column]}]
            incr count
        }
    }
    if {$count < 3} { error "too few points between $from and $to s" }
    expr {$sum / $count}
}

# sleep entry and wake: the array supply's end value and the 63% points of its fall after RET
# rises and of its rise after RET falls, as first-order time constants
proc model_match::settling {rows ret_column supply_column supply {window 5e-6} {tolerance 2e-3}} {
    set half [expr {$supply / 2.0}]
    set end [lindex $rows end 0]
    set ret_rise [crossing $rows $ret_column $half 1 0 $end]
    if {$ret_rise eq ""} { error "RET never rises" }
    set ret_fall [crossing $rows $ret_column $half -1 $ret_rise $end]
    if {$ret_fall eq ""} { error "RET never falls" }
    if {$ret_fall - $ret_rise < 2 * $window} { error "the sleep is shorter than two settling windows" }

    set start [value_at $rows $supply_column $ret_rise]
    set sleep [mean $rows $supply_column [expr {$ret_fall - $window}] $ret_fall]
    set before [mean $rows $supply_column [expr {$ret_fall - 2 * $window}] [expr {$ret_fall - $window}]]
    if {abs($sleep - $before) > $tolerance} {
        error [format "the array supply has not settled in sleep: %.4f then %.4f V" $before $sleep]
    }
    if {$start - $sleep < 10 * $tolerance} {
        error [format "the array supply does not fall in sleep: %.4f to %.4f V" $start $sleep]
    }
    set level [expr {$sleep + ($start - $sleep) * exp(-1.0)}]
    set fall [crossing $rows $supply_column $level -1 $ret_rise $ret_fall]
    if {$fall eq ""} { error "no 63% point of the fall" }

    set awake [value_at $rows $supply_column $end]
    if {$awake - $sleep < 10 * $tolerance} {
        error [format "the array supply does not recover at wake: %.4f to %.4f V" $sleep $awake]
    }
    set level [expr {$awake - ($awake - $sleep) * exp(-1.0)}]
    set rise [crossing $rows $supply_column $level 1 $ret_fall $end]
    if {$rise eq ""} { error "no 63% point of the rise" }
    if {$end - $rise < 3 * ($rise - $ret_fall)} { error "the run ends before the array supply settles at wake" }

    dict create start $start sleep $sleep tau_sleep [expr {$fall - $ret_rise}] awake $awake tau_wake [expr {$rise - $ret_fall}]
}

# column run: rows hold time, PRE_N, RWL0, RBL0, SO of column 0, DOUT0, SAE, RBL1 and DOUT1;
# DOUT0 rises on the trip of its bitline and DOUT1 falls on SAE, with its bitline held
proc model_match::column_stages {rows supply} {
    set half [expr {$supply / 2.0}]
    set end [lindex $rows end 0]
    set word_line [crossing $rows 2 $half 1 1.5e-9 4e-9]
    if {$word_line eq ""} { error "no word line edge" }
    if {[value_at $rows 1 $word_line] < 0.95 * $supply} { error "the precharge was still on when the word line rose" }
    if {[value_at $rows 3 $word_line] < 0.95 * $supply} { error "the read bitline was not precharged" }

    set trip [crossing $rows 4 $half 1 1.5e-9 $end]
    set enable [crossing $rows 6 $half 1 1.5e-9 $end]
    if {$trip eq "" || $enable eq ""} { error "no sense trip or no SAE edge" }
    if {$enable > $trip} { error "SAE rose after the sense trip, so the latch was not open for it" }
    if {[crossing $rows 7 $half -1 1.5e-9 $end] ne ""} { error "the bitline of column 1 discharged" }
    if {[value_at $rows 8 $enable] < 0.95 * $supply} { error "DOUT1 did not hold a one before SAE" }
    if {[value_at $rows 8 $end] > 0.05 * $supply} { error "DOUT1 does not settle at zero" }
    if {[value_at $rows 5 $end] < 0.95 * $supply} { error "DOUT0 does not settle at one" }

    dict create \
        rwl_trip [stage $rows {2 1} {4 1} $half 1.5e-9 $end] \
        trip_dout [stage $rows {4 1} {5 1} $half $word_line $end] \
        sae_dout [stage $rows {6 1} {8 -1} $half 1.5e-9 $end]
}

# worst clock-to-data delay of the rising and of the falling bits over every read; reads are
# {edge_s hex} pairs, rows hold time, the clock and DOUT[15:0]; every bit must change on every
# listed read
proc model_match::edge_access {rows reads level period} {
    set worst [dict create rise "" fall ""]
    foreach read $reads {
        lassign $read edge data
        if {![regexp {^[0-9a-fA-F]{4}$} $data]} { error "bad expected word $data" }
        set data [expr {"0x$data"}]
        set clock [crossing $rows 1 $level 1 [expr {$edge - $period / 4}] [expr {$edge + $period / 4}]]
        if {$clock eq ""} { error "no clock edge near [format %.4g $edge] s" }
        set before [expr {$clock - 0.05 * $period}]
        set sample [expr {$edge + 0.9 * $period}]
        for {set bit 0} {$bit < 16} {incr bit} {
            set column [expr {$bit + 2}]
            set wanted [expr {($data >> $bit) & 1}]
            if {([value_at $rows $column $before] > $level) == $wanted} {
                error "DOUT$bit held $wanted before the read at [format %.4g $edge] s, so it cannot change"
            }
            if {([value_at $rows $column $sample] > $level) != $wanted} {
                error "DOUT$bit is not $wanted at the end of the read at [format %.4g $edge] s"
            }
            set at [crossing $rows $column $level [expr {$wanted ? 1 : -1}] $clock $sample]
            if {$at eq ""} { error "DOUT$bit changed before the clock edge at [format %.4g $edge] s" }
            set delay [expr {$at - $clock}]
            set direction [expr {$wanted ? "rise" : "fall"}]
            if {[dict get $worst $direction] eq "" || $delay > [dict get $worst $direction]} {
                dict set worst $direction $delay
            }
        }
    }
    if {[dict get $worst rise] eq ""} { error "no bit rises in the reads" }
    if {[dict get $worst fall] eq ""} { error "no bit falls in the reads" }
    return $worst
}

proc model_match::worst_access {rows reads level period} {
    set worst [edge_access $rows $reads $level $period]
    expr {max([dict get $worst rise], [dict get $worst fall])}
}

proc model_match::err_pct {model transistor} {
    if {![finite $model] || ![finite $transistor] || $transistor <= 0 || $model <= 0} {
        error "no access to compare: model $model, transistors $transistor"
    }
    expr {100.0 * abs($model - $transistor) / $transistor}
}

# the one value printed under a name, as "name = number"
proc model_match::figure {output name} {
    set values [regexp -all -line -inline "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $output]
    if {[llength $values] != 2} { error "[expr {[llength $values] / 2}] values of $name" }
    set value [lindex $values 1]
    if {![finite $value]} { error "$name is not a number: $value" }
    return $value
}

proc model_match::defparams {values supply} {
    variable parameters
    set lines {}
    foreach name $parameters {
        if {![dict exists $values $name] || ![finite [dict get $values $name]]} { error "no value of $name" }
        lappend lines [format "defparam dut.%s = %.6g;" $name [dict get $values $name]]
    }
    lappend lines [format "defparam SUPPLY = %.6g;" $supply]
    return [join $lines \n]\n
}

# cell states of the column run: row 0 holds ones in the even columns, and every other row the
# opposite value, so each even bitline discharges against fifteen cells holding zero beside
# odd bitlines that hold, as in a read of 5555 in the macro; the output latches hold aaaa from
# the read before, so the even DOUTs rise on the trip and the odd ones fall on SAE
proc model_match::column_states {prefix} {
    set lines [list "* cell states of the column run in $prefix"]
    for {set row 0} {$row < 16} {incr row} {
        set line ".ic"
        for {set column 0} {$column < 16} {incr column} {
            set bit [expr {($row == 0) == ($column % 2 == 0)}]
            set cell $prefix.xarray_xr${row}c${column}
            append line " v(${cell}_q)=[expr {$bit ? "{vdd}" : 0}] v(${cell}_qb)=[expr {$bit ? 0 : "{vdd}"}]"
        }
        lappend lines $line
    }
    lappend lines "* output latches"
    set line ".ic"
    for {set column 0} {$column < 16} {incr column} {
        set high [expr {$column % 2 == 1}]
        append line " v(xsense$column.x)=[expr {$high ? "{vdd}" : 0}] v(xsense$column.xb)=[expr {$high ? 0 : "{vdd}"}]"
        append line " v(dout$column)=[expr {$high ? "{vdd}" : 0}]"
    }
    lappend lines $line
    join $lines \n
}

proc model_match::read_text {path} {
    if {![file readable $path]} { error "cannot read $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc model_match::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# one file with its .include lines replaced by their text, leaving out the schematic array
proc model_match::flatten {path} {
    variable schematic_array
    set lines {}
    foreach line [split [read_text $path] \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> name]} {
            if {[file tail $name] in $schematic_array} {
                lappend lines "* $name left out: the netlist holds the extracted array_core"
                continue
            }
            lappend lines "* $name" [string trimright [flatten [file join [file dirname $path] $name]] \n]
            continue
        }
        lappend lines $line
    }
    join $lines \n
}

# the kit's subcircuits that the deck instantiates and the netlist lacks
proc model_match::kit_cells {library text} {
    set defined [regexp -all -inline -nocase {\n\s*\.subckt\s+(sky130_fd_sc_hd__\w+)} \n$text]
    set defined [lmap {- name} $defined {string tolower $name}]
    set used [lsort -unique [lmap name [regexp -all -inline -nocase {sky130_fd_sc_hd__\w+} $text] {string tolower $name}]]
    set wanted [lmap name $used {expr {$name in $defined ? [continue] : $name}}]
    if {[llength $wanted] == 0} { return "" }

    set cells {}
    set name ""
    foreach line [split [read_text $library] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> found]} {
            set name [string tolower $found]
            set body {}
        }
        if {$name eq ""} continue
        lappend body $line
        if {[regexp -nocase {^\s*\.ends} $line]} {
            if {$name in $wanted} { dict set cells $name [join $body \n] }
            set name ""
        }
    }
    foreach name $wanted {
        if {![dict exists $cells $name]} { error "$name is not in $library" }
    }
    join [dict values $cells] \n
}

proc model_match::fail {message} {
    puts stderr "model_match: $message"
    exit 1
}

# a block deck: its title, the corner's header and netlist, the kit cells, the project's
# levels above the leaves and the cell states, then the template's circuit and control
proc model_match::deck {name sources states} {
    variable root
    global env
    set template [read_text [file join $root benches $name.sp]]
    set title [lindex [split $template \n] 0]
    set body [join [lrange [split $template \n] 1 end] \n]

    set project {}
    foreach source $sources { lappend project "* $source" [flatten [file join $root $source]] }
    set project [join $project \n]
    write_text $env(SIGNOFF_DIR)/$name.project.spice $project\n
    write_text $env(SIGNOFF_DIR)/$name.ic $states\n

    set library [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set kit [kit_cells $library [read_text $env(SIGNOFF_NETLIST)]\n$project\n$body]
    write_text $env(SIGNOFF_DIR)/$name.kit.spice $kit\n

    set lines [list $title ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]
    lappend lines ".include $name.kit.spice" ".include $name.project.spice" ".include $name.ic" $body
    write_text $env(SIGNOFF_DIR)/$name.sp [join $lines \n]
}

# one ngspice run in the run folder; a non-zero exit, an error line or a short data file voids it
proc model_match::simulate {name columns stop} {
    global env
    set log $env(SIGNOFF_DIR)/$name.log
    file delete -force $env(SIGNOFF_DIR)/$name.dat
    if {[catch {exec -ignorestderr ngspice -b $name.sp > $log 2>@1} message]} {
        fail "$name: ngspice failed ($message), see $log"
    }
    foreach line [split [read_text $log] \n] {
        if {[regexp -nocase {error|aborted|timestep too small|singular matrix} $line]} {
            fail "$name: $line"
        }
    }
    if {[catch {read_table $env(SIGNOFF_DIR)/$name.dat $columns} rows]} { fail "$name: $rows" }
    if {[lindex $rows end 0] < $stop * (1 - 1e-6)} {
        fail "$name: the run stopped at [lindex $rows end 0] s of $stop s"
    }
    return $rows
}

proc model_match::states {prefix pattern} {
    variable root
    if {[catch {exec tclsh [file join $root scripts array.tcl] ic $prefix $pattern vdd} text]} {
        fail "array.tcl: $text"
    }
    return $text
}

proc model_match::main {} {
    variable root
    variable period
    global env

    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD PDK_ROOT} {
        if {![info exists env($name)] || $env($name) eq ""} { fail "$name is not set" }
    }
    foreach tool {ngspice iverilog vvp} {
        if {[auto_execok $tool] eq ""} { fail "$tool is not on the PATH" }
    }

    # one thread a run: signoff's init file must say so
    if {![info exists env(SPICE_USERINIT_DIR)]
        || [catch {read_text [file join $env(SPICE_USERINIT_DIR) .spiceinit]} init]
        || ![regexp -line {^\s*set\s+num_threads\s*=\s*1\s*$} $init]} {
        fail "no ngspice init file setting num_threads=1"
    }
    set supply $env(SIGNOFF_VDD)
    if {![finite $supply] || $supply <= 0} { fail "SIGNOFF_VDD is not a supply: $supply" }
    set half [expr {$supply / 2.0}]
    cd $env(SIGNOFF_DIR)

    # CLK pin to read word line 15 and to SAE, second rising edge at 15 ns
    deck model_clk_rwl {spice/vanrow_core.sp build/controller/controller.spice benches/drivers.sp} [states xcore.xarray_core checkerboard]
    set rows [simulate model_clk_rwl {v(clk) v(xcore.rwl15) v(xcore.sae)} 20e-9]
    if {[catch {
        dict set values T_CLK_RWL [expr {[stage $rows {1 1} {2 1} $half 14.5e-9 20e-9] * 1e9}]
        dict set values T_CLK_SAE [expr {[stage $rows {1 1} {3 1} $half 14.5e-9 20e-9] * 1e9}]
    } message]} {
        fail "model_clk_rwl: $message"
    }

    # rising DOUT: read word line to sense trip, and trip to DOUT; falling DOUT: SAE to DOUT
    deck model_column {benches/drivers.sp} [column_states xarray_core]
    set rows [simulate model_column {v(pre_n) v(rwl0) v(rbl0) v(xsense0.so) v(dout0) v(sae) v(rbl1) v(dout1)} 6e-9]
    if {[catch {column_stages $rows $supply} stages]} { fail "model_column: $stages" }
    dict set values T_RWL_TRIP [expr {[dict get $stages rwl_trip] * 1e9}]
    dict set values T_TRIP_DOUT [expr {[dict get $stages trip_dout] * 1e9}]
    dict set values T_SAE_DOUT [expr {[dict get $stages sae_dout] * 1e9}]

    # sleep entry at 1 us and wake at 61 us
    deck model_sleep {spice/regulator.sp} [states xarray_core checkerboard]
    set rows [simulate model_sleep {v(ret) v(vdda)} 62e-6]
    if {[catch {settling $rows 1 2 $supply} settled]} { fail "model_sleep: $settled" }
    dict set values VDDA_SLEEP [dict get $settled sleep]
    dict set values TAU_SLEEP [expr {[dict get $settled tau_sleep] * 1e9}]
    dict set values TAU_WAKE [expr {[dict get $settled tau_wake] * 1e9}]

    # wake of the periphery from a collapsed VDDP, RET falling at 2 ns to ISO falling
    deck model_wake {spice/vanrow_core.sp benches/drivers.sp} [states xcore.xarray_core checkerboard]
    set rows [simulate model_wake {v(ret) v(xcore.iso) v(xcore.vddp)} 60e-9]
    if {[catch {
        if {[value_at $rows 3 1.9e-9] > 0.1 * $supply} { error "VDDP was not collapsed before the wake" }
        dict set values T_WAKE [expr {[stage $rows {1 -1} {2 -1} $half 1e-9 60e-9] * 1e9}]
    } message]} {
        fail "model_wake: $message"
    }

    write_text model_match_params.svh [defparams $values $supply]
    puts [format "t_clk_rwl_ns = %.4f" [dict get $values T_CLK_RWL]]
    puts [format "t_rwl_trip_ns = %.4f" [dict get $values T_RWL_TRIP]]
    puts [format "t_trip_dout_ns = %.4f" [dict get $values T_TRIP_DOUT]]
    puts [format "t_clk_sae_ns = %.4f" [dict get $values T_CLK_SAE]]
    puts [format "t_sae_dout_ns = %.4f" [dict get $values T_SAE_DOUT]]
    puts [format "vdda_start_v = %.4f" [dict get $settled start]]
    puts [format "vdda_sleep_v = %.4f" [dict get $values VDDA_SLEEP]]
    puts [format "tau_sleep_ns = %.1f" [dict get $values TAU_SLEEP]]
    puts [format "tau_wake_ns = %.3f" [dict get $values TAU_WAKE]]
    puts [format "t_wake_ns = %.3f" [dict get $values T_WAKE]]

    # the model in Icarus, with the controller's RTL
    set sources [lmap file {rtl/controller.sv model/vanrow.sv tb/model_read.sv} {file join $root $file}]
    if {[catch {exec iverilog -g2012 -I $env(SIGNOFF_DIR) -o model_read.vvp {*}$sources 2>@1} message]} {
        fail "iverilog: $message"
    }
    if {[catch {exec vvp -n model_read.vvp 2>@1} output]} { fail "vvp: $output" }
    write_text model_read.log $output\n
    if {[catch {
        if {[figure $output model_read_errors] != 0} { error "the model read wrong data" }
        if {[figure $output model_reads] != 2} { error "the model made [figure $output model_reads] timed reads of 2" }
        set model_rise [figure $output model_rise_ns]
        set model_fall [figure $output model_fall_ns]
    } message]} {
        fail "model_read: $message, see model_read.log"
    }
    puts [format "model_rise_ns = %.4f" $model_rise]
    puts [format "model_fall_ns = %.4f" $model_fall]

    # the whole macro on transistors: reads of words 14, 15 and 14 from the checkerboard,
    # the last two timed
    deck model_macro_read {spice/vanrow.sp benches/drivers.sp} [states xmacro.xcore.xarray_core checkerboard]
    set columns {v(clk)}
    for {set bit 0} {$bit < 16} {incr bit} { lappend columns v(dout$bit) }
    set rows [simulate model_macro_read $columns 65e-9]
    if {[catch {edge_access $rows {{45e-9 5555} {55e-9 aaaa}} $half $period} worst]} {
        fail "model_macro_read: $worst"
    }
    set transistor_rise [expr {[dict get $worst rise] * 1e9}]
    set transistor_fall [expr {[dict get $worst fall] * 1e9}]
    set err_rise [err_pct $model_rise $transistor_rise]
    set err_fall [err_pct $model_fall $transistor_fall]
    puts [format "transistor_rise_ns = %.4f" $transistor_rise]
    puts [format "transistor_fall_ns = %.4f" $transistor_fall]
    puts [format "err_rise_pct = %.3f" $err_rise]
    puts [format "err_fall_pct = %.3f" $err_fall]
    puts [format "err_pct = %.3f" [expr {max($err_rise, $err_fall)}]]
}

if {[info script] eq $::argv0} {
    if {[catch {model_match::main} message]} { model_match::fail $message }
}
