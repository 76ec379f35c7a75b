# run as: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/array_core.tcl
drc off
units microns
snap internal

file mkdir build/layout
cd build/layout
file delete {*}[glob -nocomplain *.mag *.gds]

set width 3.2
set height 5.18
set precharge_height 2.6
set rows 16
set columns 16
set center [expr {$width / 2}]

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# a contact cut of 0.17 um centred on x y
proc cut {layer x y} {
    rect $layer [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

proc mirror {x} {
    global center
    return [expr {2 * $center - $x}]
}

# RBL up to its met3 line
proc read_bitline {} {
    global height center
    set c $center
    rect li [expr {$c + 0.99}] 1.175 [expr {$c + 1.16}] 1.505
    cut mcon [expr {$c + 1.075}] 1.34
    rect m1 [expr {$c - 0.15}] 1.18 [expr {$c + 1.22}] 1.50
    rect via1 [expr {$c - 0.13}] 1.21 [expr {$c + 0.13}] 1.47
    rect m2 [expr {$c - 0.15}] 1.13 [expr {$c + 0.15}] 1.55
    rect via2 [expr {$c - 0.14}] 1.20 [expr {$c + 0.14}] 1.48
    rect m3 [expr {$c - 0.17}] 0 [expr {$c + 0.17}] $height
}

# A dummy keeps the cell's diffusion and poly and ties every gate, source and drain to VSS, so
# LVS drops its devices as shorted. Its read stack gets one long gate because the node between
# MRD and MRA has no room for a contact.
proc bitcell {{dummy 0}} {
    global width height center
    set c $center

    # substrate tap and VSS rail along the bottom edge
    rect psd 0 0 $width 0.32
    rect li 0 0.1 $width 0.27
    rect m1 0 0 $width 0.33
    foreach x [list 0.5 $c [mirror 0.5]] {
        cut psc $x 0.185
        cut mcon $x 0.185
    }

    # read stack: VSS, MRD (gate Q), RN, MRA (gate RWL), RBL
    rect ndiff [expr {$c - 0.145}] 0.92 [expr {$c + 1.22}] 1.76
    cut ndc $c 1.34
    cut ndc [expr {$c + 1.075}] 1.34
    rect poly [expr {$c + 0.785}] 0.48 [expr {$c + 0.935}] 1.89
    rect poly [expr {$c + 0.785}] 0.48 [expr {$c + 1.055}] 0.81
    cut pc [expr {$c + 0.92}] 0.645
    rect li [expr {$c + 0.835}] 0.48 [expr {$c + 1.005}] 0.81
    if {$dummy} {
        rect poly [expr {$c + 0.575}] 0.79 [expr {$c + 0.785}] 1.89
        rect li $c 0.48 [expr {$c + 1.005}] 0.81
        rect li $c 1.175 [expr {$c + 1.16}] 1.505
    } else {
        cut mcon [expr {$c + 0.92}] 0.645
        rect m1 0 0.53 $width 0.76
        read_bitline
    }

    # latch NMOS row: WBL, MAL, Q, MNL, VSS, MNR, QB, MAR, WBLB
    rect ndiff [expr {$c - 1.465}] 2.64 [expr {$c + 1.465}] 3.06
    rect ndiff [expr {$c - 0.955}] 2.54 [expr {$c + 0.955}] 3.06
    foreach x {-1.32 -0.89 0 0.89 1.32} { cut ndc [expr {$c + $x}] 2.85 }

    # write access gates, contacted to WWL below the row
    foreach side {-1 1} {
        set x [expr {$c + $side * 1.105}]
        rect poly [expr {$x - 0.075}] 2.10 [expr {$x + 0.075}] 3.19
        rect poly [expr {$x - 0.135}] 2.10 [expr {$x + 0.135}] 2.43
        cut pc $x 2.265
        rect li [expr {$x - 0.165}] 2.18 [expr {$x + 0.165}] 2.35
        if {!$dummy} { cut mcon $x 2.265 }
    }

    # write bitlines on met2
    if {$dummy} {
        rect li [expr {$c - 1.27}] 2.18 [expr {$c + 1.27}] 2.35
        rect li [expr {$c - 1.405}] 2.685 [expr {$c + 1.405}] 3.015
    } else {
        rect m1 0 2.15 $width 2.38
        foreach side {-1 1} {
            set x [expr {$c + $side * 1.32}]
            rect li [expr {$x - 0.085}] 2.685 [expr {$x + 0.085}] 3.015
            cut mcon $x 2.85
            rect m1 [expr {$x - 0.16}] 2.69 [expr {$x + 0.16}] 3.01
            rect via1 [expr {$x - 0.13}] 2.72 [expr {$x + 0.13}] 2.98
            rect m2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $height
        }
    }

    # VSS strap from the latch down to the rail
    rect li [expr {$c - 0.085}] 0.1 [expr {$c + 0.085}] 3.015

    # gates: QB on the left (MPL, MNL), Q on the right (MPR, MNR, MRD)
    rect poly [expr {$c - 0.575}] 2.41 [expr {$c - 0.425}] 3.60
    rect poly [expr {$c - 0.75}] 3.60 [expr {$c - 0.25}] 4.61
    cut pc [expr {$c - 0.42}] 3.735
    rect poly [expr {$c + 0.425}] 0.79 [expr {$c + 0.575}] 3.26
    rect poly [expr {$c + 0.25}] 3.26 [expr {$c + 0.75}] 4.61
    cut pc [expr {$c + 0.42}] 3.395

    # cross coupling in li
    rect li [expr {$c - 0.585}] 3.65 [expr {$c + 0.975}] 3.82
    rect li [expr {$c - 0.975}] 3.31 [expr {$c + 0.585}] 3.48
    foreach side {-1 1} {
        set x [expr {$c + $side * 0.89}]
        rect li [expr {$x - 0.085}] 2.685 [expr {$x + 0.085}] 4.435
    }

    # PMOS row: Q, MPL, VDDA, MPR, QB
    rect nwell 0 3.88 $width $height
    rect pdiff [expr {$c - 1.035}] 4.06 [expr {$c + 1.035}] 4.48
    foreach x {-0.89 0 0.89} { cut pdc [expr {$c + $x}] 4.27 }
    if {$dummy} {
        rect li [expr {$c - 0.975}] 4.105 [expr {$c + 0.975}] 4.435
    } else {
        rect li [expr {$c - 0.085}] 4.105 [expr {$c + 0.085}] 4.96
    }

    # well tap and VDDA rail along the top edge
    rect nsd 0.2 4.75 [expr {$width - 0.2}] 5.00
    rect li 0.2 4.79 [expr {$width - 0.2}] 4.96
    rect m1 0 4.76 $width $height
    foreach x [list 0.5 $c [mirror 0.5]] {
        cut nsc $x 4.875
        cut mcon $x 4.875
    }
}

proc precharge {} {
    global width precharge_height

    # well tap and VDD rail along the bottom edge
    rect nwell 0 0 $width 1.98
    rect nsd 0.2 0.18 [expr {$width - 0.2}] 0.51
    rect li 0.2 0.26 [expr {$width - 0.2}] 0.43
    rect m1 0 0.18 $width 0.51
    foreach x {0.5 1.6 2.7} {
        cut nsc $x 0.345
        cut mcon $x 0.345
    }

    # MPRE: VDD, gate PRE_N, RBL
    rect pdiff 1.14 0.8 1.86 1.8
    foreach y {1.035 1.565} {
        cut pdc 1.285 $y
        cut pdc 1.715 $y
    }
    rect li 1.2 0.26 1.37 1.73
    rect li 1.63 0.87 1.80 1.73
    rect poly 1.425 0.67 1.575 2.29
    rect poly 1.365 1.96 1.635 2.29
    cut pc 1.5 2.125
    rect li 1.415 1.96 1.585 2.29
    cut mcon 1.5 2.125
    rect m1 0 2.01 $width 2.24

    # RBL up to the met3 line of the column
    cut mcon 1.715 1.30
    rect m1 1.40 1.14 1.86 1.46
    rect via1 1.47 1.17 1.73 1.43
    rect m2 1.45 1.10 1.75 1.50
    rect via2 1.46 1.16 1.74 1.44
    rect m3 1.43 1.10 1.77 $precharge_height

    # VSS, joined by the first row of bit cells
    rect m1 0 [expr {$precharge_height - 0.2}] $width $precharge_height
}


# bit cell on its own, ports labelled
load bitcell -silent
bitcell
set c $center
pin WBL m2 [expr {$c - 1.47}] 4.5 [expr {$c - 1.17}] 4.8
pin WBLB m2 [expr {$c + 1.17}] 4.5 [expr {$c + 1.47}] 4.8
pin RBL m3 [expr {$c - 0.17}] 4.5 [expr {$c + 0.17}] 4.8
pin WWL m1 0 2.15 0.3 2.38
pin RWL m1 0 0.53 0.3 0.76
pin VDDA m1 0 4.76 0.3 $height
pin VSS m1 0 0 0.3 0.33
save bitcell.mag

load precharge -silent
precharge
pin PRE_N m1 0 2.01 0.3 2.24
pin RBL m3 1.43 2.2 1.77 $precharge_height
pin VDD m1 0 0.18 0.3 0.51
pin VSS m1 0 [expr {$precharge_height - 0.2}] 0.3 $precharge_height
save precharge.mag

load bitcell_dummy -silent
bitcell 1
save bitcell_dummy.mag

# array: columns mirrored in x, rows in y, a ring of dummies, the precharge row at the bottom.
# Row -1 is the lower dummy row, so row 0 is mirrored and shares its VDDA rail.
load array_core -silent
for {set column -1} {$column <= $columns} {incr column} {
    set x [expr {$column * $width}]
    set flip [expr {$column % 2 ? "h" : "0"}]
    if {$column >= 0 && $column < $columns} {
        box values ${x}um 0um ${x}um 0um
        getcell precharge $flip
        identify xpre$column
    }
    for {set row -1} {$row <= $rows} {incr row} {
        set y [expr {$precharge_height + ($row + 1) * $height}]
        set orientation [expr {$row % 2 ? $flip : ($column % 2 ? "180" : "v")}]
        set dummy [expr {$row < 0 || $row == $rows || $column < 0 || $column == $columns}]
        box values ${x}um ${y}um ${x}um ${y}um
        getcell [expr {$dummy ? "bitcell_dummy" : "bitcell"}] $orientation
        identify [expr {$dummy ? "xdummy" : "x"}]r[expr {$row + 1}]c[expr {$column + 1}]
    }
}
select clear

set bottom [expr {$precharge_height + $height}]
set top [expr {$precharge_height + ($rows + 1) * $height}]
set edge_top [expr {$top + $height}]
set west [expr {-$width}]
set east [expr {($columns + 1) * $width}]

# VDDA and VSS rails joined by met2 straps on the right
set vdda_strap [expr {$east + 0.5}]
set vss_strap [expr {$east + 1.3}]
for {set edge 0} {$edge <= $rows + 2} {incr edge} {
    set y [expr {$precharge_height + $edge * $height}]
    if {$edge % 2} {
        rect m1 $east [expr {$y - 0.42}] [expr {$vdda_strap + 0.5}] [expr {$y + 0.42}]
        rect via1 [expr {$vdda_strap + 0.07}] [expr {$y - 0.13}] [expr {$vdda_strap + 0.33}] [expr {$y + 0.13}]
        continue
    }
    set low [expr {$edge == 0 ? $y - 0.2 : $y - 0.33}]
    set high [expr {$edge == $rows + 2 ? $y : $y + 0.33}]
    set middle [expr {($low + $high) / 2}]
    rect m1 $east $low [expr {$vss_strap + 0.5}] $high
    rect via1 [expr {$vss_strap + 0.07}] [expr {$middle - 0.13}] [expr {$vss_strap + 0.33}] [expr {$middle + 0.13}]
}
pin VDDA m2 $vdda_strap [expr {$precharge_height - 0.2}] [expr {$vdda_strap + 0.4}] $edge_top
pin VSS m2 $vss_strap [expr {$precharge_height - 0.2}] [expr {$vss_strap + 0.4}] $edge_top

# word lines across the left dummies, labelled at the decoder side
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$bottom + $row * $height}]
    foreach {name low high} {WWL 2.15 2.38 RWL 0.53 0.76} {
        if {$row % 2 == 0} { lassign [list [expr {$height - $high}] [expr {$height - $low}]] low high }
        pin $name$row m1 [expr {$west - 0.3}] [expr {$y + $low}] 0.3 [expr {$y + $high}]
    }
}
pin PRE_N m1 -0.3 2.01 0.3 2.24
pin VDD m1 -0.3 0.18 0.3 0.51

# bit lines across the upper dummies, labelled at the top; RBL also across the lower ones
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$column * $width}]
    foreach {name layer left right} {WBL m2 0.13 0.43 WBLB m2 2.77 3.07 RBL m3 1.43 1.77} {
        if {$column % 2} { lassign [list [expr {$width - $right}] [expr {$width - $left}]] left right }
        pin $name$column $layer [expr {$x + $left}] [expr {$top - 0.5}] [expr {$x + $right}] $edge_top
        if {$name eq "RBL"} { rect m3 [expr {$x + $left}] $precharge_height [expr {$x + $right}] $bottom }
    }
}

save array_core.mag
foreach cell {bitcell bitcell_dummy precharge array_core} {
    load $cell
    gds write $cell.gds
}
quit -noprompt
