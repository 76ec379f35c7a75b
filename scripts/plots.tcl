#!/usr/bin/env tclsh
# usage: plots.tcl RUN DOC
# draws the datasheet's curves from the bench output of a sign-off run in RUN
# (build/signoff/vanrow) into PNG files in DOC

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

# a data file must exist and start with the columns that its plot reads
proc data {path columns} {
    if {![file readable $path]} { fail "missing bench output $path" }
    set channel [open $path]
    set header [regexp -all -inline {\S+} [gets $channel]]
    set first [regexp -all -inline {\S+} [gets $channel]]
    close $channel
    if {$header ne $columns} { fail "unexpected columns in $path: $header" }
    if {[llength $first] != [llength $columns]} { fail "no data rows in $path" }
    foreach value $first {
        if {![string is double -strict $value]} { fail "not a number in $path: $value" }
    }
    return $path
}

proc douts {} {
    set columns {time v(clk)}
    for {set bit 0} {$bit < 16} {incr bit} { lappend columns v(dout$bit) }
    lappend columns supply_power
}

if {[llength $argv] != 2} { fail "usage: plots.tcl RUN DOC" }
lassign $argv run doc
set spec [file join $run spec]
if {![file isdirectory $spec]} { fail "no bench output under $run" }
file mkdir $doc

set read [data $spec/read_write/ss_cold/read_write.dat [douts]]
set butterfly_q [data $spec/hold_snm/sf_cold_vdd_0.93_sample_1/vtc_q.dat {v-sweep q qb}]
set butterfly_qb [data $spec/hold_snm/sf_cold_vdd_0.93_sample_1/vtc_qb.dat {v-sweep q qb}]
set loop [data $spec/regulator/sf_cold_iload_10n/regulator_loop.dat {frequency loop_db loop_phase}]
set sleep [data $spec/sleep_entry/ff_hot_iload_10n/sleep_vdda.dat {time v(xcore.vdda) v(ret) v(ready) v(xcore.vddp)}]

set script [string map [list @doc@ $doc @read@ $read @butterfly_q@ $butterfly_q @butterfly_qb@ $butterfly_qb \
                            @loop@ $loop @sleep@ $sleep] {
set terminal pngcairo size 640,400 font ",10"
set grid
set key top right

# read of word 15 after word 14 at ss_cold: DOUT0 rises, DOUT1 falls
set output "@doc@/read_ss_cold.png"
set xlabel "time (ns)"
set ylabel "V"
set xrange [103:112]
set yrange [-0.1:1.5]
plot "@read@" skip 1 using ($1*1e9):2 with lines lw 2 title "CLK", \
     "" skip 1 using ($1*1e9):3 with lines lw 2 title "DOUT0", \
     "" skip 1 using ($1*1e9):4 with lines lw 2 title "DOUT1"

# butterfly of the bit cell at a 0.93 V supply, sf_cold, first mismatch sample
set output "@doc@/butterfly_093.png"
set size square
set xlabel "V(Q)"
set ylabel "V(QB)"
set xrange [0:0.93]
set yrange [0:0.93]
plot "@butterfly_q@" skip 1 using 2:3 with lines lw 2 title "Q forced", \
     "@butterfly_qb@" skip 1 using 2:3 with lines lw 2 title "QB forced"
set size noratio
set size 1,1

# retention regulator loop gain at sf_cold and 10 nA, Tian injection
set output "@doc@/regulator_loop.png"
set logscale x
set format x "10^{%L}"
set xlabel "frequency (Hz)"
set ylabel "loop gain (dB)"
set y2label "loop phase (deg)"
set xrange [10:1e9]
set yrange [-60:80]
set y2range [-200:40]
set ytics nomirror
set y2tics
plot "@loop@" skip 1 using 1:2 axes x1y1 with lines lw 2 title "gain", \
     "" skip 1 using 1:3 axes x1y2 with lines lw 2 title "phase"
unset logscale x
unset y2tics
unset y2label
set ytics mirror
set format x "%g"

# array and periphery supplies through sleep entry and wake at ff_hot and 10 nA
set output "@doc@/sleep_vdda.png"
set xlabel "time (us)"
set ylabel "V"
set xrange [*:*]
set yrange [-0.1:2.1]
set key at graph 0.85, graph 0.75
plot "@sleep@" skip 1 using ($1*1e6):2 with lines lw 2 title "VDDA", \
     "" skip 1 using ($1*1e6):5 with lines lw 2 title "VDDP", \
     "" skip 1 using ($1*1e6):3 with lines lw 1 lc rgb "red" title "RET", \
     "" skip 1 using ($1*1e6):4 with lines lw 1 lc rgb "blue" dt 2 title "READY"
}]

if {[catch {exec gnuplot << $script 2>@1} message]} { fail "gnuplot: $message" }
foreach name {read_ss_cold butterfly_093 regulator_loop sleep_vdda} {
    if {![file exists $doc/$name.png] || [file size $doc/$name.png] == 0} { fail "no $doc/$name.png" }
}
