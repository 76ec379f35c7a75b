#!/usr/bin/env tclsh
# usage: controller_spice.tcl NETLIST.v KIT.spice KIT.lib OUTPUT.spice ?ORDER.v?
# ORDER.v is a netlist whose module header sets the order of the subcircuit's ports

set supplies {VPWR VDD VPB VDD VGND VSS VNB VSS}

proc fail {message} {
    puts stderr "controller_spice: $message"
    exit 1
}

proc slurp {path} {
    if {[catch {open $path} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# kit subcircuit pin order
proc kit_pins {path} {
    set pins {}
    set text [string map [list "\n+" " "] [slurp $path]]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name rest]} {
            set ports {}
            foreach word $rest {
                if {[string first = $word] >= 0} break
                lappend ports $word
            }
            dict set pins $name $ports
        }
    }
    if {[dict size $pins] == 0} {
        fail "no subcircuits in $path"
    }
    return $pins
}

# liberty pin directions, as cell,pin -> direction
proc liberty_directions {path} {
    set directions {}
    set cell ""
    set pin ""
    foreach line [split [slurp $path] \n] {
        if {[regexp {^\s*cell\s*\(\s*"?([^")]+)"?\s*\)} $line -> cell]} {
            set pin ""
        } elseif {[regexp {^\s*pin\s*\(\s*"?([^")]+)"?\s*\)} $line -> pin]} {
        } elseif {$pin ne "" && [regexp {^\s*direction\s*:\s*"?(\w+)"?} $line -> direction]} {
            dict set directions $cell,$pin $direction
        }
    }
    if {[dict size $directions] == 0} {
        fail "no pins in $path"
    }
    return $directions
}

# one verilog net reference as a spice node name
proc node_name {reference} {
    set reference [string trim $reference]
    if {[regexp {^\\(\S+)$} $reference -> escaped]} {
        set reference $escaped
    } elseif {[regexp {^([A-Za-z_][\w$]*)\s*\[\s*(\d+)\s*\]$} $reference -> base index]} {
        set reference ${base}_$index
    } elseif {![regexp {^[A-Za-z_][\w$]*$} $reference]} {
        fail "cannot translate net reference '$reference'"
    }
    return [regsub -all {[^A-Za-z0-9_]} $reference _]
}

# module name, port list and body, without comments or attributes
proc module_text {path} {
    set text [slurp $path]
    regsub -all {/\*.*?\*/} $text {} text
    regsub -all {\(\*.*?\*\)} $text {} text
    regsub -all -line {//.*$} $text {} text
    if {![regexp {module\s+(\w+)\s*\(([^)]*)\)\s*;(.*)\mendmodule\M} $text -> module header body]} {
        fail "no module in $path"
    }
    return [list $module $header $body]
}

proc find {parent node} {
    while {[dict exists $parent $node]} {
        set node [dict get $parent $node]
    }
    return $node
}

if {[llength $argv] ni {4 5}} {
    fail "usage: controller_spice.tcl NETLIST.v KIT.spice KIT.lib OUTPUT.spice ?ORDER.v?"
}
lassign $argv verilog_path kit_path liberty_path output_path order_path

set pins [kit_pins $kit_path]
set directions [liberty_directions $liberty_path]

lassign [module_text $verilog_path] module header body
if {[regexp {\mmodule\M} $body]} {
    fail "more than one module in $verilog_path"
}
set ports [lmap port [split $header ,] {string trim $port}]

set directions_seen {}
set instances {}
set parent {}

foreach statement [split $body \;] {
    set statement [string trim [regsub -all {\s+} $statement " "]]
    if {$statement eq ""} continue

    if {[regexp {^(input|output|inout|wire)\s*(.*)$} $statement -> kind rest]} {
        if {[regexp {^\[} $rest] && $kind ne "wire"} {
            fail "vector port '$statement' is not supported"
        }
        if {$kind in {input output inout}} {
            foreach name [split $rest ,] {
                dict set directions_seen [string trim $name] $kind
            }
        }
        continue
    }

    if {[regexp {^assign (.+?) = (.+)$} $statement -> left right]} {
        if {[regexp {'} $right]} {
            fail "constant assignment '$statement' needs a tie cell"
        }
        set a [find $parent [node_name $left]]
        set b [find $parent [node_name $right]]
        if {$a eq $b} continue
        set a_port [expr {$a in $ports}]
        set b_port [expr {$b in $ports}]
        if {$a_port && $b_port} {
            fail "ports $a and $b are joined; a subcircuit cannot express that"
        }
        if {$a_port} {
            dict set parent $b $a
        } else {
            dict set parent $a $b
        }
        continue
    }

    if {[regexp {^(\S+) (\S+) \((.*)\)$} $statement -> cell name connections]} {
        if {![string match sky130_fd_sc_hd__* $cell]} {
            fail "cell $cell of instance $name is not a kit cell"
        }
        if {![dict exists $pins $cell]} {
            fail "cell $cell is not in $kit_path"
        }
        set pinmap {}
        foreach connection [split $connections ,] {
            set connection [string trim $connection]
            if {![regexp {^\.(\w+)\s*\((.*)\)$} $connection -> pin net]} {
                fail "cannot translate connection '$connection' of $name"
            }
            set net [string trim $net]
            if {$net eq ""} continue
            if {[regexp {'} $net]} {
                fail "constant on $name.$pin needs a tie cell"
            }
            dict set pinmap $pin [node_name $net]
        }
        lappend instances [list $cell $name $pinmap]
        continue
    }

    fail "cannot translate statement '$statement'"
}

# nets on kit supply pins are rails and carry nothing else
set rails {}
foreach instance $instances {
    lassign $instance cell name pinmap
    dict for {pin net} $pinmap {
        if {![dict exists $supplies $pin]} continue
        set node [find $parent $net]
        set rail [dict get $supplies $pin]
        if {[dict exists $rails $node] && [dict get $rails $node] ne $rail} {
            fail "net $node joins VDD and VSS pins"
        }
        dict set rails $node $rail
    }
}
foreach instance $instances {
    lassign $instance cell name pinmap
    dict for {pin net} $pinmap {
        set node [find $parent $net]
        if {![dict exists $supplies $pin] && [dict exists $rails $node]} {
            fail "supply net $node is on signal pin $name.$pin"
        }
    }
}

# supply ports become VDD and VSS
set signal_ports {}
foreach port $ports {
    if {![dict exists $directions_seen $port]} {
        fail "port $port has no direction"
    }
    if {[dict exists $rails [find $parent $port]]} continue
    if {$port in {VDD VSS}} {
        fail "port $port clashes with a supply"
    }
    lappend signal_ports $port
}

# the benches connect the subcircuit by position
if {$order_path ne ""} {
    lassign [module_text $order_path] order_module order_header
    set order [lmap port [split $order_header ,] {string trim $port}]
    if {$order_module ne $module || [lsort $order] ne [lsort $signal_ports]} {
        fail "$order_module ($order) in $order_path does not match $module ($signal_ports)"
    }
    set signal_ports $order
}

# instance lines
set lines {}
set used {}
set left_out 0
foreach instance $instances {
    lassign $instance cell name pinmap
    if {[dict exists $used $name]} {
        fail "instance name $name is used twice"
    }
    dict set used $name 1

    # fill and tap cells contain no devices
    if {[string match sky130_fd_sc_hd__fill_* $cell] || [string match sky130_fd_sc_hd__tap* $cell]} {
        foreach pin [dict keys $pinmap] {
            if {$pin ni [dict get $pins $cell]} {
                fail "pin $pin of $name is not a pin of $cell"
            }
        }
        incr left_out
        continue
    }

    set line "X[node_name $name]"
    foreach pin [dict get $pins $cell] {
        if {[dict exists $supplies $pin]} {
            append line " [dict get $supplies $pin]"
            dict unset pinmap $pin
            continue
        }
        if {[dict exists $pinmap $pin]} {
            set node [find $parent [dict get $pinmap $pin]]
            if {$node in {VDD VSS}} {
                fail "net $node on $name.$pin clashes with a supply"
            }
            append line " $node"
            dict unset pinmap $pin
        } elseif {[dict exists $directions $cell,$pin] && [dict get $directions $cell,$pin] eq "output"} {
            append line " [node_name $name]_${pin}_open"
        } else {
            fail "input $pin of $name ($cell) is not connected"
        }
    }
    if {[dict size $pinmap] > 0} {
        fail "pins [dict keys $pinmap] of $name are not pins of $cell"
    }
    lappend lines "$line $cell"
}
if {[llength $lines] == 0} {
    fail "no cells in $verilog_path"
}

set channel [open $output_path.tmp w]
puts $channel "* generated by scripts/controller_spice.tcl from [file tail $verilog_path], $left_out fill and tap cells left out"
puts $channel ".subckt $module $signal_ports VDD VSS"
puts $channel [join $lines \n]
puts $channel ".ends $module"
close $channel
file rename -force $output_path.tmp $output_path
