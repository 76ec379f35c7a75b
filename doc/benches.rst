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
sleep_entry     core and controller into sleep, clock stopped     5 corners x 2 loads     3 min
                low, 50 us
retention       core and controller in sleep, 20 us               ff_hot                  3 min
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
regulator and controller) over each read cycle. The bench drivers and the DOUT loads are on a
supply of their own, which is not counted.

The read benches also print the stages of one read (CLK to RWL, RWL to the
sense trip, trip to DOUT) and the falling-edge separations. Each of these
edges must fall within its own cycle, and the deck voids the run with an
error where one does not, because an edge found in a later cycle would give a
plausible but false figure. The sleep benches print the lowest PRE_N, the
highest of all 32 word lines and I(VDD) in sleep.
