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
at build time, at a 100 MHz clock. The time at which ADDR and DIN change, and
the time at which RST_N, EN and WE change, are parameters of the stimulus
(``-data`` and ``-control``, in ns after the rising edge before the cycle
that uses them); every bench but setup and hold keeps 1 ns for both, in the
high phase. The array starts from the .ic lines of the array generator: the
read benches from the inverse of their first pass, so that every write flips
every cell it writes, and the sleep benches from the checkerboard. The macro
benches simulate the array_core extracted from its layout (capacitance only)
and the rest of the macro from its schematics; a run's ``cells.spice`` holds
the extracted subcircuit, with nets such as ``xarray_xr3c0_q``.

Benches
-------

====================  ==============================================  =====================  ===============  ============
Bench                 Circuit and stimulus                            Runs                   CPU time a run   Peak memory
                                                                                                              a run (MiB)
====================  ==============================================  =====================  ===============  ============
read_write            macro, words 0, 1, 14, 15: checkerboard,        5 corners              5.0 to 7.2 min   3,214
                      inverse and a distinct value, and word 13's
                      distinct value before word 14's, 305 ns
read_write_all        macro, all 16 words: checkerboard, inverse,     tt                     19.9 min         3,196
                      then a distinct value in each, 1 us
read_hold             macro, word 1 (ones) read at 100 MHz, then      ff_hot, fs_hot         1.7 to 2.0 min   3,194
                      word 0 (zeros over 15 rows of ones, a one in
                      bit 15) read through one 32 kHz cycle, 31.3 us
setup                 macro, words 5 and 10 written and read, inputs  ss_cold                2.5 min          3,194
                      at the stated set-up
hold                  as setup, inputs at the stated hold             ff_hot                 4.2 min          3,195
hold_snm              bit cell, DC butterfly                          5 corners x 2          under 1 s        28
                                                                      supplies x 50 samples
write_margin          bit cell, DC bitline sweep                      ss_cold x 50 samples   under 1 s        28
regulator             regulator and array core in sleep, Tian         5 corners x 3 loads,   33 to 81 s       2,007
                      injection at the pass-device gate               and 20 samples at 2
                                                                      corners x 2 loads
sleep_entry           core and controller: four words written, sleep  5 corners x 2 loads    4.9 to 7.5 min   3,218
                      with four clock cycles under RET, then the
                      clock stopped low, wake and all 16 words read,
                      50.3 us
retention             core and controller, the first 20 us of the     ff_hot                 2.7 min          3,196
                      sleep_entry stimulus
retention_pins_high   as retention, with ADDR, DIN, EN and WE held    ff_hot                 5.4 min (wall)   not sampled
                      at VDD through the sleep
wake_reset            core and controller: a word of ones written,    5 corners              8.6 to 18.0 min  3,308
                      sleep, VDDP pulled down and released, resets
                      in sleep with SLEEP low and the clock running
                      (all 16 words read), with SLEEP high and the
                      clock stopped, and with SLEEP low and the
                      clock stopped (one word read), 28.8 us
sense_sleep           two sense columns and the power switch in       5 corners              about 1 s        107 (signoff
                      sleep, RBL held at eight levels from VSS to                                             sim, wall)
                      VDD, 100 us each
array_read            array_core alone with 16 sense columns: one     3 corners, and 30      1.2 min (tt),    2,216
                      cell holding 1 read over fifteen holding 0      samples at ss_cold     1.6 min
                                                                      (array_core            (ss_cold)
                                                                      configuration)
ctrl_flow             stock OpenROAD flow on the controller           once                   1.0 min on 2     not sampled
                                                                                             cores
model_match           block runs for the model's parameters, the      5 corners              6.9 to 10.7 min  3,215
                      model in Icarus, and a 65 ns read of the
                      macro on transistors
ctrl_bench            controller RTL inside the model, in Icarus      once                   under 1 s        not sampled
====================  ==============================================  =====================  ===============  ============

The CPU times in this table were sampled before the Makefile asked for huge
pages, and those of the clean-clone run at f863d57, with them, are in Time on
the present build machine below. The times marked wall are the wall time of
one run of ``signoff sim`` on this machine with two to five other runs beside it, from the run folder's creation
to its log's last write. wake_reset's CPU times and peak were sampled in the
same way in its five-corner run (Sleep and wake), two runs at a time with two
to four other macro runs on the machine. The other CPU times and peaks are those of each ngspice process (one thread each),
sampled every 2 s from /proc (utime and stime, and VmHWM, the peak resident
set) while ``signoff run signoff/vanrow.toml`` ran on this project's build
machine, with the extracted array_core in the macro benches. read_write,
sleep_entry and regulator were sampled in the run of ``make test`` (5 runs at
once, the controller's final netlist in the macro), the other macro benches
in an earlier run with 4 at once and the synthesis netlist, except
array_read's, which are the user time and the largest resident set of
``/usr/bin/time -v signoff sim signoff/array_core.toml array_read --corner tt
-j 1``, the layout extraction included (at ss_cold, 3,012 s of user time for
the nominal run and 30 samples of ``--corner ss_cold --samples 30 -j 2``,
divided by the 31 runs), and model_match's, which are the
user time and the largest resident set of ``/usr/bin/time -v signoff sim
signoff/vanrow.toml model_match --corner CORNER``, one corner a run, most of
them in the macro read. A macro run peaks at 3,218 MiB,
against about 2.8 GB with the schematic array, and ``make test`` takes signoff's cores from the available memory less a fifth
of the total, over 3,400 MiB, and never more than the cores
(``scripts/jobs.tcl``). On this machine, with 23.5 GiB and nearly all of it available, that is 5
runs at once.

The mismatch row of ``signoff/array_core.toml`` (rbl_discharge_mismatch, 30
samples at ss_cold) lengthens that configuration's sign-off run to 39 runs of
array_read: the three corners and the 30 samples as drawn, and the three
corners for each fault entry of rbl_discharge. With the two faults also
entered against the mismatch row it ran array_read about 100 times
(``/usr/bin/time -v signoff run signoff/array_core.toml -j 2``: 9,722 s of
user time, 1 h 24 min, largest resident set 2,216 MiB), so those two entries
were dropped and the faults' figures under mismatch are kept in the layout
notes.

Time on the present build machine
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A clean-clone run of ``.ci/run`` at commit 74c70da on this 8-core machine
took 25 minutes to build, run the script and controller tests and sign off
array_core (its 39 runs of array_read, eight at a time, took 1,165 s, and
its two faults 241 s). With ``signoff run signoff/vanrow.toml -j 6`` every
macro run then took about twice the time that the table above gives:
read_write 12.5 to 13.3 minutes at tt, ff_hot and fs_hot, 18.8 at ss_cold
and 22.3 at sf_cold, sleep_entry 13.5 to 14.5 minutes, retention 7.5
minutes, a regulator run about 70 s, and read_write_all 39.4 minutes, close
to its 40-minute time-out, so the configuration sets ``patience = 3``. The
lowest available memory was 3.8 of 23.5 GiB. The run was stopped 88 minutes
in, and the project's CI on the same design did not finish within its two
hours.
The figures are from the run folders' file times and the run's own log.

A macro run holds about 3.2 GB of the kit's model cards and reads them in
scattered order. To judge by what huge pages saved (they change nothing but
the size of the pages), six such runs at once spent much of their time on
address translation rather than on arithmetic.
Since 29da8c5 the Makefile asks malloc for transparent huge pages, and
array_read and model_column take a 20 ps largest step (Time steps below).
Two clean-clone runs of ``.ci/run`` followed (``git clone``, then
``HOME=$(mktemp -d) CI=true bash .ci/run``). The one at 29da8c5 also gave
read_write, read_write_all, setup and hold a 0.5 ns largest step, which
moved the access at ss_cold and was taken back (Time steps). The one at
f863d57, the design and benches as they stand, started at 06:12 and took
3,088 s (51.5 minutes) with exit code 0: 238 script tests, the controller's
RTL and gate-level benches, SIGNOFF PASS for array_core (spec 223 s) and
SIGNOFF OPEN for vanrow, with 64 of 64 spec items met in 2,614 s and the
faults in 137 s, open only on the two listed misses. The run at 29da8c5
took 3,092 s, so the read benches' step hardly shows in the whole. The
lowest available memory, sampled every 2 s, was 3.51 GiB. The CPU time of
every ngspice process of the run at f863d57 was sampled from /proc every
5 s:

====================  ====  ==================  ===========
Bench                 Runs  CPU time a run      Peak (MiB)
====================  ====  ==================  ===========
array_read            39    0.5 to 2.4 min      2,217
read_write            5     5.3 to 7.1 min      3,308
read_write_all        1     19.7 min            3,308
sleep_entry           10    4.8 to 6.8 min      3,310
wake_reset            5     4.4 to 6.9 min      3,316
model_match           5     about 9.4 min,      3,307
                            five decks each
regulator             98    20 to 42 s          2,012
retention             2     2.1 and 2.5 min     3,308
retention_pins_high   1     2.3 min             3,309
read_hold             2     1.3 and 3.1 min     3,307
setup                 1     3.2 min             3,307
hold                  1     2.6 min             3,305
====================  ====  ==================  ===========

The first read_write run took 13 minutes at tt. The transient step had been
given as 20 ps, which ngspice also takes as the largest step, and the default
sparse solver was in use. A 0.1 ns step and KLU brought it to under 4
minutes on the schematic array.

Time steps
~~~~~~~~~~

A transient's print step is also its largest step unless a fourth value
gives one apart. The benches give it apart where runs showed that it moves
the figures by no more than their last digit. Each comparison ran copies of a
run folder of ``signoff sim`` (netlist, extracted array and deck unchanged
but for the one line) by hand with ngspice on this machine, with one to
three other runs beside them:

* read_write (0.1 ns print step), from the tt folder of
  ``signoff sim signoff/vanrow.toml read_write --corner tt``:

  ============  ========  ===========  ============  ============  ===========
  Largest step  Run time  Access (ns)  Read energy   Write energy  Time points
                (min)                  (pJ)          (pJ)
  ============  ========  ===========  ============  ============  ===========
  0.1 ns        8.1       0.8332       4.3798        4.9429        4,102
  0.2 ns        6.2       0.8331       4.3821        4.9358        3,037
  0.5 ns        5.7       0.8331       4.3837        4.9354        2,483
  ============  ========  ===========  ============  ============  ===========

  CLK to RWL, RWL to trip and trip to DOUT moved by less than 0.05 ps, and
  the precharge and write separations by at most 1 ps. With 0.1 ns, 2,181
  of the 4,102 time points were at the largest step. The clean-clone run of
  ``.ci/run`` at commit 29da8c5 then ran read_write, read_write_all, setup
  and hold with the 0.5 ns step at every corner. At ss_cold the access came
  out at 2.509 ns, 50 ps longer than the 2.459 ns of the run at 74c70da with
  0.1 ns, and the precharge release led the word line by 14 ps at sf_cold,
  against 25 ps at the least before. The step matters at the slow corners,
  where tt did not show it, so these four benches keep the 0.1 ns largest
  step. The run at f863d57, with it, gave 2.459 ns and 25 ps again.
* array_read (5 ps print step), from the nominal ss_cold folder of
  ``signoff sim signoff/array_core.toml array_read``: a 20 ps largest step
  took 51 s against 94 s and moved RWL to trip from 0.77786 to 0.77792 ns.
  In the run at 29da8c5 the mismatch row gave 0.8710772 ns, as before to the
  last digit printed, and ``signoff sim`` at tt gave 0.252 ns against
  0.254 ns. Written out and compared point by point, the ss_cold waveforms
  of PRE_N, RWL0, RBL0 and the sense output with a 20 ps step crossed half
  supply 1.2 to 1.3 ps earlier than with 5 ps, the same shift for each, so
  RWL to trip moved by 0.06 ps; the largest difference in level on the
  sense output's edge was 15 mV. With 20 ps, 322 time points of the 6 ns run
  were taken, nearly all at the largest step.
* model_column (5 ps print step), from the tt folder of ``signoff sim
  signoff/vanrow.toml model_match --corner tt``, compared the same way: with
  20 ps, RWL0, RBL0, the sense output and DOUT0 crossed half supply 1.8 to
  2.9 ps later, so RWL to trip moved by 0.4 ps and trip to DOUT by 1.0 ps;
  SAE and DOUT1 moved by less than 0.2 ps. In the run at f863d57 its
  figures at ss_cold (RWL to trip 0.6964 ns, trip to DOUT 0.8552 ns, SAE to
  DOUT 1.4316 ns) lie within about 1 ps of the 0.696, 0.855 and 1.431 ns that
  the datasheet gave before. array_read and model_column now take 20 ps.
* model_match's macro read keeps 20 ps, since a largest step of 0.1 ns moved
  its rising access by 35 ps (model_match notes).
* Gear's second-order rule in place of the trapezoidal one made the read_write
  run slower (8.6 minutes) and moved RWL to trip by 10 ps, and ngspice's
  device bypass (``bypass=1``) saved no time on it (8.2 minutes), so
  neither is used.

The Makefile sets ``GLIBC_TUNABLES=glibc.malloc.hugetlb=1`` unless the
caller has set that variable, so that malloc asks the kernel for transparent
huge pages, which this machine gives on request (``madvise``). A macro run
holds about 3.2 GB of model cards, a set for each kit transistor, and reads
them in scattered order at every time point. Six copies of the read_write
tt folder (0.5 ns largest step) run at once, three of them with the
variable, took 6 min 11 s each with it and 7 min 16 s to about 7 min 45 s
without; the largest resident set was 3,386 MB against 3,380 MB. The
regulator runs of ``signoff sim`` held 2.0 GB in huge pages with the
variable set, which shows that signoff passes it on. With every run on huge
pages the gain was larger. In the run at f863d57, six runs at once, a
read_write run took 5.3 to 7.1 minutes, read_write_all 19.7 minutes, a
sleep_entry run 4.8 to 6.8 minutes, retention 2.1 to 2.5 minutes and a
regulator run 20 to 42 s, against 12.5 to 22.3 minutes, 39.4 minutes, 13.5
to 14.5 minutes, 7.5 minutes and about 70 s in the run at 74c70da (these
benches unchanged between the two).

A macro run's operating point can take minutes. In wake_reset at tt direct
Newton failed and ngspice fell back to gmin stepping: the operating point
and the first nanosecond took 168 s, against 37 s for read_write's. A
.nodeset of VDDA at VDD and the pass device's gate at VSS (the awake
regulator's state) brought it to 27 s at tt but not at ss_cold, where gmin
stepping took over again, and it left the output latches in the other
state; ngspice's transient operating point (``optran``) took 11 s but ended
far from a DC state (VDDA at 1.18 V, IREF's node near VSS). Neither is used,
and these runs keep the few minutes.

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

Set-up and hold
---------------

The setup and hold benches write words 5 and 10 and read them back, from the
inverse pattern, so that every address, data and enable bit moves between
neighbouring accesses (64 bits read). setup changes ADDR and DIN 1.5 ns and
EN and WE 4.5 ns before the rising edge, and runs at ss_cold; hold changes
all four 1.0 ns after the edge, and runs at ff_hot. These are the values that
the datasheet states.

They were chosen from ``make sweep-setup-hold``, which runs the same
sequence with one input group moved at a time. The figures below are from
its points as they stood then (the 1.0 ns hold point was added afterwards),
run on the extracted array with 2 runs at a time. A negative set-up is a
change after the edge.

========================  =========  ======  =========  ===========
Point                     Corner     Errors  Bits read  Access (ns)
========================  =========  ======  =========  ===========
ADDR, DIN set-up 1.5 ns   ss_cold    0       64         2.436
ADDR, DIN set-up 0.5 ns   ss_cold    0       64         2.429
ADDR, DIN set-up 0.1 ns   ss_cold    0       64         2.754
ADDR, DIN set-up -0.3 ns  ss_cold    0       64         3.172
ADDR, DIN set-up -0.6 ns  ss_cold    24      64         2.088
EN, WE set-up 4.0 ns      ss_cold    0       64         2.439
EN, WE set-up 2.0 ns      ss_cold    0       64         2.435
EN, WE set-up 1.0 ns      ss_cold    32      64         2.430
EN, WE set-up 0.5 ns      ss_cold    32      64         2.433
EN, WE set-up 0.0 ns      ss_cold    32      64         2.433
hold 0.5 ns               ff_hot     0       64         0.705
hold 0.2 ns               ff_hot     32      64         0.695
hold 0.0 ns               ff_hot     32      64         0.701
hold -0.3 ns              ff_hot     16      64         (none)
========================  =========  ======  =========  ===========

The address and data latches close after the edge,
so they read without error even when they change 0.3 ns after it, but the
access grows once they change less than 0.5 ns ahead. The stated 1.5 ns
keeps 1 ns over the last point at which the access is unchanged. EN and WE
pass at 2.0 ns and fail at 1.0 ns; the stated 4.5 ns keeps 2.5 ns over the
last passing point, and the controller's constraints time EN and WE at the
same 4.5 ns. The hold
passes at 0.5 ns and fails at 0.2 ns at ff_hot; the stated 1.0 ns keeps 0.5 ns
over the last passing point, and it is the change time of every other macro
bench at every corner.

RST_N is released at the change time of EN and WE, so the setup bench leaves
reset 4.5 ns before its first idle edge. The sweep points above were run with
RST_N released 1 ns after the edge.

Sleep and wake
--------------

sleep_entry writes a distinct value to words 0, 5, 10 and 15 and presents
SLEEP, which is sampled at 75 ns by an edge that also reads word 10. RET
rises at the next edge (85 ns), and the clock keeps running for four more
cycles, in which writes of the inverse of word 6's data and reads of word 9
are presented. The clock then stops low at
130 ns and restarts with SLEEP low at 50.135 us. READY rises at the fifth
edge after the wake, and the 16 words are read in order from 50.185 us. Words
that were not written must still hold the checkerboard of the .ic lines, so
every bit of the array is checked against the full list. The errors of word 6
are also counted apart (held_errors). DOUT must keep word 10 from 85 ns up to
the first read after the wake, through the refused accesses, the pause and the
wake. The errors of that hold and of the read of word 10 are printed as
kept_errors, and only the read's count in the total.

The sleep state is measured from the falling edge after RET rises (90 ns) up
to the wake edge, so it covers the running clock and the pause. The bench
prints the lowest PRE_N, the highest CLKL, the highest of the 16 read word
lines and the replica word line, the highest of the 16 write word lines, the
lowest read bitline at 50.1 us and I(VDD) averaged over 45 to 50 us. The
array supply is averaged over 49 to 50 us (vdda_v) and its lowest value is
taken over the whole sleep (vdda_min_v), both before the wake. VDDA's highest
value after the wake (vdda_wake_max_v) and the delay from the wake edge to
READY (ready_ns) are printed beside them. Where VDDP is still within 50 mV
of VDD at the wake edge, the settle is printed as 0 ns and the log says so in
a line that begins with Note, since no wake was measured. The deck voids the run where RET
does not rise at 85 ns and stay high until the wake, or where READY does not
rise within five cycles of it.

The largest step is 100 ns, which the solver only reaches while the clock is
stopped (with 500 ns steps Newton once flipped every cell as VDDA fell). The
pause takes about 500 of the run's time points, so a shorter sleep would
save little. The time goes into the 34 clock cycles,
which the four writes, the four cycles under RET, the wait for READY and the
16 reads need.

The figures below are from ``signoff sim signoff/vanrow.toml sleep_entry
--corner tt,ss_cold,ff_hot,sf_cold,fs_hot -j 3``, with the extracted array_core
(capacitance only) and the periphery on the schematic. Every run read all 16
words after the wake without error (256 bits), and word 6 kept its data
through the writes presented under RET. VDDA after the wake is VDD itself,
since the array supply returns to VDD in active mode.

==========  =====  ======  =======  ============  ============  ============  ============
Corner      Load   Errors  Word 6   VDDA at end   VDDA lowest   VDDA after    I(VDD) in
                                    of sleep (V)  in sleep (V)  wake (V)      sleep (uA)
==========  =====  ======  =======  ============  ============  ============  ============
tt          10n    0       0        1.0058        0.9684        1.8012        0.0424
tt          20u    0       0        0.9973        0.9973        1.8007        0.0424
ss_cold     10n    0       0        1.0032        0.9707        1.3505        0.000796
ss_cold     20u    0       0        0.9964        0.9964        1.3495        0.000597
ff_hot      10n    0       0        1.0106        0.9930        1.9517        30.1
ff_hot      20u    0       0        0.9978        0.9978        1.9512        31.9
sf_cold     10n    0       0        1.0040        0.9714        1.3506        0.000802
sf_cold     20u    0       0        0.9920        0.9919        1.3495        0.000802
fs_hot      10n    0       0        1.0065        0.9852        1.3509        6.6
fs_hot      20u    0       0        0.9955        0.9955        1.3502        6.6
==========  =====  ======  =======  ============  ============  ============  ============

The sleep-state figures below are the worse of the two loads.

==========  =============  =============  ===========  ===========  ==========
Corner      Highest RWL    Highest WWL    Lowest       Lowest RBL   READY after
            or replica     (mV)           PRE_N / VDD  at 50.1 us   wake (ns)
            (mV)                                       (V)
==========  =============  =============  ===========  ===========  ==========
tt          0.578          0.580          1.00000      1.7511       40.53
ss_cold     0.264          0.264          1.00000      1.3438       42.06
ff_hot      1.536          1.546          0.99999      1.9362       40.39
sf_cold     0.288          0.289          1.00000      1.3412       41.88
fs_hot      0.504          0.507          0.99999      1.3485       40.88
==========  =============  =============  ===========  ===========  ==========

Resets in sleep
~~~~~~~~~~~~~~~

wake_reset runs three resets in sleep at every corner, each from the state
that the macro's own sleep leaves. The array starts from the checkerboard of
the .ic lines at VDD, as in sleep_entry, and word 0 is written with ones at
15 ns. SLEEP is sampled at 25 ns, RET rises at 35 ns and the clock stops low
at 50 ns. At the cold corners the periphery's leakage takes milliseconds to
collapse VDDP, so a bench NMOS (nfet_01v8, 1 by 0.15 um, from VDDP to VSS,
its gate driven through a kit buffer on the bench supply) pulls VDDP down
from 0.5 to 1.5 us. VDDP then floats, and drifts back up towards the level
at which the headers' leakage meets the periphery's. The regulator settles
from its own sleep entry. In sleep_entry at ff_hot, where it settles
slowest, VDDA stays within 0.2 mV of its final value from 20 us after RET
rises (``signoff sim signoff/vanrow.toml sleep_entry --corner ff_hot --at
iload=10n``), so the first reset comes at 26.0455 us.

The first reset has SLEEP low and the clock running. RST_N and SLEEP fall
together, and the clock restarts 9.5 ns later. RST_N rises 35 ns (t_RSTL)
after its fall and 4.5 ns (t_REC) before the first read, which reads the word
of ones, so the reads' peak is that of a read that discharges every read
bitline. Words 1 to 15 follow, the last at an edge that samples SLEEP high
again, and RET rises at the next edge (26.245 us). The clock stops, and the
NMOS pulls VDDP down again from 26.5 to 27.5 us. The second reset has SLEEP
high and the clock stopped: RST_N is low from 28.7155 to 28.7505 us, and the
clock restarts 4.5 ns after its release with SLEEP still high. The
controller samples SLEEP at that edge and raises RET again at the next, so
the wake that the reset started is cut short. The clock then stops, and a
third reset (RST_N low from 28.7855 to 28.8205 us, SLEEP low at its release)
wakes the macro for a read of word 10 at 28.825 us, in the group abort. DOUT
must keep word 15 from the edge after its read up to that read
(kept_errors).

The deck voids the run where an edge that a measure needs is missing or out
of place, where RET does not hold through either sleep, where VDDA at the
first reset is outside 0.93 to 1.07 V or moves by more than 3 mV over the
5 us before it, or where VDDP is not below a fifth of VDD at either of the
first two resets. It also voids the run where ISO falls before VDDP is back
within 50 mV of VDD or is not released before the first read, where the
controller does not raise RET at the second edge after the restart, where
ISO does not rise again with RET, and where ISO is not released between the
third reset and the read. The word-line rows take the array's 16 read and 16
write word lines, not the replica row, which fires at every edge once RET is
low. The first row runs from RST_N's fall to the first read edge, the second
from the second reset's fall to the read after the third. The wake's peak
current is taken from the first reset to the first read edge, and the
second reset's from its fall to the third reset, each over the peak of the
16 reads. The run writes RST_N, RET, ISO, VDDP, VDDA, the pass device's gate
and the supply current to ``wake_supplies.dat``.

The figures below are from ``signoff sim signoff/vanrow.toml wake_reset
--corner tt,ss_cold,ff_hot,sf_cold,fs_hot -j 2``, run with the regulator's
gate pull-down at 1.5 um and before the local clock driver was widened; the
datasheet's Timing gives the same bench on the design as it stands. They
are with the extracted
array_core (capacitance only) and the periphery on the schematic. Every run
read 272 bits without error, and DOUT kept word 15 through the second and
third resets. The datasheet gives the wake's timing, word lines and peaks
(Timing). The table below gives the state at the first reset, the parts of
the wake's peak, and the CPU time of each run (utime and stime of the
ngspice process, sampled every 2 s from /proc, with two to four other macro
runs on the machine).

==========  =========  =========  ===========  =========  =========  ==========  =========  ========  ==========
Corner      VDDA at    Gate at    Read bit-    RST_N to   Wake peak  Core, reg-  Read peak  Time      CPU time
            reset (V)  reset (V)  lines at     RET (ns)   (mA)       ulator in   (mA)       points    (min)
                                  reset (V)                          wake (mA)
==========  =========  =========  ===========  =========  =========  ==========  =========  ========  ==========
tt          1.0058     1.282      0.410-0.418  0.76       2.227      2.250,      3.852      2,610     8.6
                                                                     1.448
ss_cold     1.0033     0.567      0.620-0.625  1.71       0.791      0.454,      0.747      2,491     18.0
                                                                     0.255
ff_hot      1.0106     1.769      -0.002       0.55       2.780      2.682,      5.321      2,562     10.5
                                                                     1.275
sf_cold     1.0041     0.550      0.615-0.620  3.13       0.658      0.467,      1.034      2,478     17.9
                                                                     0.237
fs_hot      1.0065     1.129      0.026-0.036  1.34       0.881      0.781,      1.774      2,434     9.1
                                                                     0.110
==========  =========  =========  ===========  =========  =========  ==========  =========  ========  ==========

VDDA moved by at most 0.017 mV over the 5 us before the first reset (ff_hot).
The read bitlines follow the bench's collapse of VDDP at the hot corners
only. At the cold corners they stood near 0.62 V at the reset, and no run
shows where a sleep of milliseconds leaves them. The core and
regulator peaks need not coincide with the wake's peak. At ss_cold the
wake's peak was 1.060 of the reads', over wake_reset_peak, until the gate
pull-down was lengthened (Core failures, Wake peak above a read's after a
reset in sleep at ss_cold).

Of the 2,491 time points at ss_cold, 319 fall in the first pause and 88 in
the second, and the 28 clock cycles take the rest. At ss_cold and sf_cold a
time point costs about twice its CPU time at tt.

Sense columns in sleep
----------------------

sense_sleep holds two sense columns (one with 0 and one with 1 on DOUT) and
their own power switch in sleep, with RET high and SAE low from kit buffers.
Their read bitline floats in the macro, so the bench holds it at eight levels
in turn (0, 0.2, 0.4, 0.5, 0.6, 0.7, 0.8 and 1.0 of VDD), each for 100 us
with 100 ns steps between them, and averages the VDD current over the last
fifth of each level. The row takes the largest of the eight. A ramp would
count the charge that VDDP gives up as it sags, which scales with the ramp's
speed, so each level is held until VDDP no longer moves. The hold is a
parameter of the deck (``hold``), and with ten times longer levels the figure
barely moves:

==========  ==================  ===================  ===================
Corner      100 us levels (nA)  1000 us levels (nA)  VDDP lowest, 100 us
                                                     levels (V)
==========  ==================  ===================  ===================
tt          0.0607              0.0605               1.398
ss_cold     0.0400              0.0399               1.046
ff_hot      3.126               3.126                1.938
sf_cold     0.0404              0.0402               1.045
fs_hot      1.628               1.628                1.347
==========  ==================  ===================  ===================

The figures are from ``signoff sim signoff/vanrow.toml sense_sleep --corner
tt,ss_cold,ff_hot,sf_cold,fs_hot``, with ``--at hold=1000u`` for the second
column (schematic). The deck voids the run where a level gives no average,
where ISO falls below 90% of VDD, or where either output latch loses its
word. With the input stage's footer held on (the planted fault
sense_footer_on, on a patched copy) the largest settled current is 6.10 nA
at ff_hot, because the crowbar pulls VDDP down until it draws no more than
the headers leak (Core failures, Footer fault under a settled current).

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
regulator and controller) over each read cycle, and the write energy
(e_write_pj) over each write cycle that the expected list names. A read line of the expected
list may name a group (sleep_entry puts its read of word 6 in the group held),
and the errors of each group are then also printed apart (held_errors).
A hold line names a window, a word and a group. At every data row in the
window each DOUT bit must be on the side of half the supply that the word
gives it, and a bit that is wrong anywhere in the window is one error of the
group, never of the total. A hold line that is garbled or reversed, or whose
window runs past the data or holds no data row, stops the check.
sleep_entry writes the power of the core's VDD alone, without the regulator
and the controller, so its e_read_pj is not the figure of the read energy row. The bench drivers and the DOUT loads are on a
supply of their own, which is not counted.

The read benches also print the stages of one read (CLK to RWL, RWL to the
sense trip, trip to DOUT for a rising bit, and CLK to SAE, SAE to DOUT for a
falling bit) and the falling-edge separations. Each of these edges must fall
within its own cycle, and the deck voids the run with an error where one does
not, because an edge found in a later cycle would give a plausible but false
figure. The extraction is capacitance only, so a word line is one node, and
its near and far ends rise together in these runs.

read_write also takes, at every edge where RDEN is high, the highest of the
16 read word lines at 10% of VDD less PRE_N at 90%, both rising within the
high phase of that cycle, and prints the smallest (sep_precharge_rwl_ns) and
the number of reads taken (precharge_reads). A read without either edge in its
high phase, or a run without a read, voids the run.

The sequence of read_write includes the slowest read of read_write_all at
ss_cold: word 14's distinct value (e1e1) read after word 13's (d2d2), 2.6185 ns
against 2.6177 ns for the slowest read of read_write before it was added
(``signoff sim signoff/vanrow.toml read_write_all --corner ss_cold -j 1``,
schematic periphery, extracted array, before the local clock driver was
widened). The slowest bit of every read rises, and the 32 reads of the
checkerboard and its inverse lie within 3.3 ps of it. With the wider driver
the same run gave 2.4588 ns for word 6's distinct value, against 2.4587 ns
for read_write's slowest read. Reads that lie within a picosecond of each
other change places with any change, so the bench keeps the read found first.
