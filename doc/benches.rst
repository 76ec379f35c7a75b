Testbenches
===========

Every bench is a plain ngspice deck in ``benches/``, listed in
``signoff/vanrow.toml`` and run by ``signoff run`` at the corners and samples
that its rows ask for. The read benches (read_write, read_write_all and
read_hold) instantiate the macro netlist ``vanrow``, in which the core and the
controller's gate netlist share the VDD pin. The sleep benches (sleep_entry
and retention) instantiate vanrow_core and the controller side by side, so
that the regulator's supply can be metered apart. In both, the
inputs are driven through kit buffers (sky130_fd_sc_hd__buf_2) from PWL sources
with 100 ps edges and every DOUT loaded by a kit buffer input and 20 fF. The
stimulus and the list of expected reads are written by ``scripts/stimulus.tcl``
at build time. ADDR, DIN, EN and WE change 1 ns after each rising edge, in the
high phase, at a 100 MHz clock. The array starts from the .ic lines of the
array generator.

Benches
-------

==============  ================================================  ======================  ==================
Bench           Circuit and stimulus                              Runs                    CPU time a run
==============  ================================================  ======================  ==================
read_write      macro, words 0, 1, 14, 15, checkerboard and       5 corners               3 to 8 min
                inverse, 205 ns
read_write_all  macro, all 16 words: checkerboard, inverse,       tt                      16 min
                then a distinct value in each, 1 us
read_hold       macro, word 1 (ones) read at 100 MHz, then        ff_hot, fs_hot          2 min
                word 0 (zeros over 15 rows of ones, a one in
                bit 15) read through one 32 kHz cycle, 31.3 us
hold_snm        bit cell, DC butterfly                            5 corners x 2 supplies  seconds
                                                                  x 50 samples
write_margin    bit cell, DC bitline sweep                        ss_cold x 50 samples    seconds
regulator       regulator and array core in sleep, Tian           5 corners x 3 loads     16 to 28 s
                injection at the pass-device gate
sleep_entry     core and controller: four words written, sleep    5 corners x 2 loads     SLEEP_TIME
                with four clock cycles under RET, then the clock
                stopped low, wake and all 16 words read, 50.3 us
retention       core and controller, the first 20 us of the       ff_hot                  RETENTION_TIME
                sleep_entry stimulus
ctrl_flow       stock OpenROAD flow on the controller             once                    1.2 min on 2 cores
==============  ================================================  ======================  ==================

The times are single-thread ngspice runs on this project's build machine with
the KLU solver, from the runs quoted in the design review. The first read_write
run took 13 minutes at tt. The transient step had been given as 20 ps, which
ngspice also takes as the largest step, and the default sparse solver was in
use. A 0.1 ns step and KLU brought it to under 4 minutes.

Longer runs
-----------

The specification runs all 16 words at typical only, and the four-word bench
at every corner. ``make sweep-all-words`` runs read_write_all at the four other
corners, which takes 20 to 27 minutes a corner and is too long for CI. The
figures below are from the schematic, from that target on this build.

==========  ======  =========  ==============  ===============
Corner      Errors  Bits read  Access (ns)     Read energy (pJ)
==========  ======  =========  ==============  ===============
ss_cold     0       768        2.306           1.94
ff_hot      0       768        0.683           5.51
sf_cold     0       768        2.016           1.88
fs_hot      0       768        1.460           2.24
==========  ======  =========  ==============  ===============

Sleep and wake
--------------

sleep_entry writes a distinct value to words 0, 5, 10 and 15 and presents
SLEEP, which is sampled at 75 ns. RET rises at the next edge (85 ns), and the
clock keeps running for four more cycles, in which writes of the inverse of
word 6's data and reads of word 9 are presented. The clock then stops low at
130 ns and restarts with SLEEP low at 50.135 us. READY rises at the fifth
edge after the wake, and the 16 words are read in order from 50.185 us. Words
that were not written must still hold the checkerboard of the .ic lines, so
every bit of the array is checked against the full list. The errors of word 6
are also counted apart (held_errors).

The sleep state is measured from the falling edge after RET rises (90 ns) up
to the wake edge, so it covers the running clock and the pause. The bench
prints the lowest PRE_N, the highest CLKL, the highest of the 16 read word
lines and the replica word line, the highest of the 16 write word lines, the
lowest read bitline at 50.1 us and I(VDD) averaged over 45 to 50 us. The
array supply is averaged over 49 to 50 us (vdda_v) and its lowest value is
taken over the whole sleep (vdda_min_v), both before the wake. VDDA's highest
value after the wake (vdda_wake_max_v) and the delay from the wake edge to
READY (ready_ns) are printed beside them. The deck voids the run where RET
does not rise at 85 ns and stay high until the wake, or where READY does not
rise within five cycles of it.

The largest step is 500 ns, which the solver only reaches while the clock is
stopped. At tt, 130 of about 2,450 time points fall in the 50 us pause, so a
shorter sleep would save little. The time goes into the 34 clock cycles,
which the four writes, the four cycles under RET, the wait for READY and the
16 reads need.

The figures below are from the schematic, one ``signoff sim`` run of
sleep_entry a corner, each at both loads. The word-line, PRE_N and RBL
figures and I(VDD) do not depend on the load and are given once.

SLEEP_TABLE

Each run of a macro bench peaks at 2.9 GB resident (``/usr/bin/time -v``,
Maximum resident set size). The CPU times are the user time of the
``signoff sim`` command over its number of runs, one ngspice thread each.

RUN_TABLE

Measurements
------------

``scripts/read_check.tcl`` reads the expected reads and the waveform that the
deck writes (CLK, DOUT and the summed supply power), and prints the bit
errors, the bits read, the worst clock-to-data time and the mean read energy.
Each DOUT bit is sampled at 90% of the cycle after its read edge. A read whose
sample falls beyond the end of the data counts all of its 16 bits as errors.
The access time is taken from the CLK 50% crossing to the first 50% crossing of
each bit that changes on that read, in the direction of the expected data. A bit that reaches its new value ahead of the clock's crossing counts as an error, because DOUT did not hold the previous read. The
read energy integrates the power drawn from the macro's VDD pin (core,
regulator and controller) over each read cycle. A read line of the expected
list may name a group (sleep_entry puts its read of word 6 in the group held),
and the errors of each group are then also printed apart (held_errors).
sleep_entry writes the power of the core's VDD alone, without the regulator
and the controller, so its e_read_pj is not the figure of the read energy row. The bench drivers and the DOUT loads are on a
supply of their own, which is not counted.

The read benches also print the stages of one read (CLK to RWL, RWL to the
sense trip, trip to DOUT) and the falling-edge separations. Each of these
edges must fall within its own cycle, and the deck voids the run with an
error where one does not, because an edge found in a later cycle would give a
plausible but false figure.
