#!/usr/bin/env tclsh
# usage: snm.tcl ?folder?  (default $SIGNOFF_DIR), reads vtc_q.dat and vtc_qb.dat

proc fail {message} {
    puts stderr "snm: $message"
    exit 1
}

proc read_curve {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    set names [lindex $lines 0]
    set q_column [lsearch -exact $names q]
    set qb_column [lsearch -exact $names qb]
    if {$q_column < 0 || $qb_column < 0} {
        fail "$path: header names no q and qb columns"
    }

    set points {}
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $names]} {
            fail "$path: row of [llength $line] fields under [llength $names] names"
        }
        foreach value $line {
            if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
                fail "$path: not a number: $value"
            }
        }
        lappend points [list [lindex $line $q_column] [lindex $line $qb_column]]
    }
    if {[llength $points] < 3} {
        fail "$path: [llength $points] points, too few for a transfer curve"
    }
    return $points
}

# rotate by 45 degrees: u runs along the anti-diagonal, v along the diagonal
proc rotate {path points} {
    set rotated {}
    foreach point $points {
        lassign $point q qb
        lappend rotated [list [expr {($q - $qb) / sqrt(2)}] [expr {($q + $qb) / sqrt(2)}]]
    }
    if {[lindex $rotated 0 0] > [lindex $rotated end 0]} {
        set rotated [lreverse $rotated]
    }
    for {set i 1} {$i < [llength $rotated]} {incr i} {
        if {[lindex $rotated $i 0] <= [lindex $rotated [expr {$i - 1}] 0]} {
            fail "$path: curve is not monotonic"
        }
    }
    return $rotated
}

proc interpolate {curve u} {
    set low 0
    set high [expr {[llength $curve] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $curve $middle 0] <= $u} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [lindex $curve $low] u0 v0
    lassign [lindex $curve $high] u1 v1
    return [expr {$v0 + ($v1 - $v0) * ($u - $u0) / ($u1 - $u0)}]
}

proc noise_margin {first second} {
    set low [expr {max([lindex $first 0 0], [lindex $second 0 0])}]
    set high [expr {min([lindex $first end 0], [lindex $second end 0])}]
    if {$high <= $low} {
        fail "the curves do not overlap"
    }

    # both curves are piecewise linear, so their gap is extreme at a vertex of either
    set grid [list $low $high]
    foreach point [concat $first $second] {
        set u [lindex $point 0]
        if {$u > $low && $u < $high} {
            lappend grid $u
        }
    }
    set grid [lsort -real -unique $grid]

    set gaps {}
    set crossings {}
    set last_sign 0
    foreach u $grid {
        set gap [expr {[interpolate $first $u] - [interpolate $second $u]}]
        set sign [expr {abs($gap) < 1e-12 ? 0 : ($gap > 0 ? 1 : -1)}]
        if {$sign != 0 && $last_sign != 0 && $sign != $last_sign} {
            lappend crossings [llength $gaps]
        }
        if {$sign != 0} {
            set last_sign $sign
        }
        lappend gaps $gap
    }

    # An even count means the sweep did not reach past both stable points, so no
    # figure is given. A single crossing is a cell with one stable state left, whose
    # margin is 0.
    set count [llength $crossings]
    if {$count % 2 == 0} {
        fail "the curves cross $count times, so the sweep missed a stable point"
    }
    if {$count == 1} {
        return 0.0
    }

    # the lobes lie between the outer crossings, one on each side of the gap's sign
    set above 0.0
    set below 0.0
    foreach gap [lrange $gaps [lindex $crossings 0] [expr {[lindex $crossings end] - 1}]] {
        set above [expr {max($above, $gap)}]
        set below [expr {max($below, -$gap)}]
    }
    return [expr {min($above, $below) / sqrt(2)}]
}

if {[llength $argv] > 1} {
    fail "usage: snm.tcl ?folder?"
}
if {[llength $argv] == 1} {
    set folder [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set folder $env(SIGNOFF_DIR)
} else {
    fail "no folder given and SIGNOFF_DIR is not set"
}

set forced_q [rotate vtc_q.dat [read_curve [file join $folder vtc_q.dat]]]
set forced_qb [rotate vtc_qb.dat [read_curve [file join $folder vtc_qb.dat]]]
puts [format "snm_mv = %.1f" [expr {1000 * [noise_margin $forced_q $forced_qb]}]]
