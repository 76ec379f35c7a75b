Model comparison
================

The macro model (``model/vanrow.sv``) takes its read timing and its array
supply behaviour from block simulations at the corner where it is used, and
its read access is then compared with a read of the whole macro on
transistors, for the bits of DOUT that rise and for those that fall. Both
are made by the ``model_match`` command bench (``scripts/model_match.tcl``),
which signoff runs once at each corner. Its figure ``err_pct`` is held to the specification's model read access row: the
model's access, rising or falling, may differ from that of the transistors by
at most 15% at every corner.

Every simulation of the bench takes the corner's header and netlist from
signoff, so the array_core is the one extracted from its layout (capacitance
only) and the other leaf cells are simulated from their schematics. The
project's SPICE levels above the leaves (``spice/vanrow_core.sp`` and the files
that it includes) are copied into each deck with the schematic array left out,
and the kit's standard cells are added for the controller netlist and the
bench drivers. Inputs come from PWL sources with 100 ps edges through kit
buffers, and every DOUT is loaded by a kit buffer input and 20 fF. The decks
run one after another, each on one thread. Their circuits and controls are
kept in ``benches/model_*.sp``, to which the script adds the include lines and
the cell states of each run.

Block runs
----------

Times are taken between 50% crossings of the corner's VDD, at the same points
as the stage figures of the read_write bench.

================  ===============================  ===========================  =====================
Run               Circuit                          Stimulus                     Parameters
================  ===============================  ===========================  =====================
model_clk_rwl     vanrow_core, with the            CLK rising at 5 and 15 ns;   T_CLK_RWL: CLK to
                  controller held in reset         ADDR at word 15, RDEN high,  RWL15 at the edge at
                  beside it                        WREN and RET low, as levels  15 ns; T_CLK_SAE: CLK
                                                                                to SAE at the same
                                                                                edge
model_column      array_core, the row driver of    precharge released at 1 ns,  T_RWL_TRIP: RWL0 to
                  row 0 and 16 sense columns       row driver clocked and SAE   the sense node SO of
                                                   raised at 2 ns, RDEN high    column 0; T_TRIP_DOUT:
                                                                                SO to DOUT0 rising;
                                                                                T_SAE_DOUT: SAE to
                                                                                DOUT1 falling
model_sleep       regulator and array_core in      RET rising at 1 us and       VDDA_SLEEP, TAU_SLEEP,
                  sleep                            falling at 61 us             TAU_WAKE
================  ===============================  ===========================  =====================

The word line of model_clk_rwl is loaded by the extracted array, as it is in
the macro benches, and not by the replica_load cell. That cell is the
schematic's estimate of one word line's gate and wire load and sets the
replica row's timing. A word line loaded by it would put an estimate against
the extracted array that the transistor read sees. The run therefore keeps the
whole core, in which the timing block's outputs also carry their real loads
(the columns, the precharge row and the core's estimated wire loads), and the
controller's clock pins load CLK as they do in the macro. RDEN is driven as a
level because the enable latch settles long before the edge of a read.

In model_column the cells start with ones in the even columns of row 0 and the
opposite value in every other row. The bitline of column 0 then discharges
against fifteen cells holding zero while its neighbours hold, as in the
macro's read of 5555 from word 15. The word line is driven by a row driver,
so its edge is the macro's. The output latches start closed and holding aaaa,
as after the macro's read of word 14, and SAE rises with the row driver's
clock. The even DOUTs then rise on the trip of their bitlines, and the odd
DOUTs, whose bitlines stay precharged, fall as soon as SAE opens the latch onto
their low sense nodes (core notes, Read). SAE is driven by a kit buffer with
the core's 15 fF wire load. The run is void when

* PRE_N or the bitline of column 0 is below 95% of VDD as the word line
  crosses 50%,
* SAE crosses 50% after SO, so that the latch was not open for the trip,
* the bitline of column 1 falls through 50%,
* DOUT1 is below 95% of VDD as SAE crosses 50%,
* at the end of the run DOUT0 is below 95% or DOUT1 above 5% of VDD.

Note that the kit buffer's SAE is slower than the timing block's. At ss_cold
it rose from 10% to 90% in 1.29 ns in the column run, against 0.85 ns in
model_clk_rwl. SAE is still rising at the trip in both runs (its 90% point
came 0.23 ns after the trip in the column run, and about 0.1 ns after the
model's trip time in the core), so T_TRIP_DOUT includes the latch opening, as
in the macro. T_SAE_DOUT is taken from SAE's 50% point on the slower edge,
which makes the falling access long at ss_cold (see Results).

model_sleep starts awake, with RET low, VDDA at VDD through the pass device
and the cells at VDD in a checkerboard, and no load on VDDA but the array.
After RET rises, VDDA stays near VDD for a few microseconds while the OTA lifts
the pass-device gate, then falls nearly linearly through the bleeder and
settles without undershoot. VDDA_SLEEP is the mean of VDDA over the last 5 us
before RET falls, which must agree within 2 mV with the mean over the 5 us
before. TAU_SLEEP is the time from RET's crossing to the 63% point of the fall,
and TAU_WAKE the same for the rise after RET falls. The model's exponential
therefore passes through the same point, but falls earlier than the circuit in
the first microseconds. V_RETAIN is not given by a block run and keeps the
model's default.

The runs of the bench use a largest time step of 20 ps (model_column a 5 ps
print step with a 20 ps largest step, as array_read). The transistor read deck
was also run alone at tt with other steps, on an earlier build. A step of
0.1 ns gave an access of 0.860 ns, 10 ps gave 0.830 ns and 20 ps gave
0.831 ns. On the design as it stands, with the 20 ps print step kept, a
largest step of 0.1 ns or of 0.25 ns (copies of the tt run folder of
``signoff sim signoff/vanrow.toml model_match --corner tt``, run alone) gave
a rising access of 0.838 ns against 0.803 ns with 20 ps, and a falling one of
0.803 ns against 0.799 ns. The 20 ps step therefore stays, although it makes
the macro read about half of model_match's run time. read_write, whose
largest step is 0.5 ns, gave the same access as with 0.1 ns within 1 ps
(bench notes, Time steps).

Model and transistor reads
--------------------------

The parameters are written as ``defparam`` lines into
``model_match_params.svh`` in the run folder, together with the supply of the
corner, and ``tb/model_read.sv`` includes that file. Icarus compiles
``rtl/controller.sv``, ``model/vanrow.sv`` and the testbench. The testbench
resets the model, waits 40 cycles for the model's array supply to rise from
zero, writes aaaa to word 14 and 5555 to word 15, and reads words 14, 15 and
14 at 100 MHz. The last two reads change every bit of DOUT, so every bit
rises once and falls once. ``model_rise_ns`` is the longest time from CLK
rising to a bit reaching 1 over the bits that rise, and ``model_fall_ns`` the
same over the bits that fall. A wrong word or a missing read fails the run.

The transistor read (``benches/model_macro_read.sp``) simulates the macro
netlist ``vanrow`` with the controller's gate netlist, from the checkerboard
in the array, for 65 ns: two reset cycles, an idle cycle and reads of words
14, 15 and 14 at 35, 45 and 55 ns. ``transistor_rise_ns`` is the longest
time from CLK 50% to DOUT 50% over the 16 rising bit changes of the last two
reads, and ``transistor_fall_ns`` the same over the 16 falling ones. Each bit
must have the other value before its read, cross 50% in its own direction
after the clock and hold the word 9 ns after the edge, so a bit that never
changed fails the run, and so does a read in which no bit rises or none falls.
The bench then prints

.. math::

   err\_rise\_pct = 100\, \frac{|model\_rise\_ns - transistor\_rise\_ns|}{transistor\_rise\_ns}

and ``err_fall_pct`` in the same way from the falling figures. ``err_pct``,
the figure of the specification row, is the larger of the two.

The bench exits non-zero when a tool or an input file is missing, ngspice
exits with an error or prints one, a data file is short or not numeric, an
edge is not found in its cycle, VDDA does not settle, the model reads a wrong
word or a figure is missing.

Results
-------

The figures below are those of the sign-off run of the project's results (Vanrow, Results)
(``signoff run signoff/vanrow.toml -j 6`` from ``make test``), one run of the
bench at each corner. The block runs and the transistor read use the
extracted array_core with the schematic periphery and the controller's gate
netlist. model_rise_ns and model_fall_ns come from the model in Icarus with
those block figures.

=====================  =======  =======  =======  =======  =======
Figure                 tt       ss_cold  ff_hot   sf_cold  fs_hot
=====================  =======  =======  =======  =======  =======
T_CLK_RWL (ns)         0.3707   1.0492   0.3085   0.9599   0.6474
T_RWL_TRIP (ns)        0.2601   0.6964   0.1959   0.5152   0.5202
T_TRIP_DOUT (ns)       0.2135   0.8551   0.1636   0.9252   0.4061
T_CLK_SAE (ns)         0.4563   1.3473   0.3802   1.3032   0.7575
T_SAE_DOUT (ns)        0.4170   1.4315   0.3251   1.1596   0.8402
VDDA_SLEEP (V)         1.0058   1.0032   1.0105   1.0040   1.0065
TAU_SLEEP (us)         12.16    5.86     13.78    5.98     7.99
TAU_WAKE (ns)          5.59     11.90    6.39     11.27    23.99
T_WAKE (ns)            10.04    22.80    9.60     21.53    19.73
model_rise_ns          0.8440   2.6010   0.6680   2.4000   1.5740
model_fall_ns          0.8730   2.7790   0.7050   2.4630   1.5980
transistor_rise_ns     0.8556   2.5943   0.6796   2.3999   1.5890
transistor_fall_ns     0.8576   2.6061   0.6925   2.3628   1.5762
err_rise_pct           1.35     0.26     1.71     0.00     0.94
err_fall_pct           1.80     6.63     1.80     4.24     1.39
err_pct                1.80     6.63     1.80     4.24     1.39
=====================  =======  =======  =======  =======  =======

Both accesses of the model are within 2% of the transistors' at tt, ff_hot and
fs_hot. The falling access is longest at ss_cold (6.6%) and sf_cold (4.2%),
because T_SAE_DOUT is taken on the column run's slower SAE. On transistors
the rising and the falling access differ by less than 2% at every corner.
The rows before the split, with one access for both edges, gave errors of
0.8 to 3.1% (``signoff sim signoff/vanrow.toml model_match``, every corner,
before the periphery was gated). The TAU_WAKE figures rest on few time points
and are rough, which matters little because the model uses TAU_WAKE only to
return VDDA to VDD.

Planted sense fault
-------------------

The planted fault sense_unskewed (``tests/faults/sense_unskewed.patch``) draws
the sense inverter's pull-up at 0.42 um in place of 2 um, so the inverter
loses its skew and trips later on the falling read bitline. The array_core
configuration's rbl_discharge row catches it (0.991 ns at ss_cold against at
most 0.8 ns, in ``signoff sim signoff/array_core.toml array_read --corner
ss_cold`` on a patched copy, run when the drawn pull-up was 1.5 um; the
sign-off run's fault check applies the patch to today's 2 um). Under 30 mismatch samples at ss_cold it gave a
mean plus three sigma of 1.114 ns against the 1.0 ns bound of
rbl_discharge_mismatch (array layout notes, Read under mismatch). model_match
was run once at ss_cold, before the rising and falling access were split, on a
clean clone with the patch applied (``make build``, then
``signoff sim signoff/vanrow.toml model_match --corner ss_cold``). The model's
figures move with the transistors' and the row stays met, because the model
takes its stages from the same circuit.

=====================  ==========  ===========
Figure at ss_cold      As drawn    With fault
=====================  ==========  ===========
T_RWL_TRIP (ns)        0.7184      0.9360
T_TRIP_DOUT (ns)       0.5816      0.7605
model_access_ns        2.3250      2.7210
transistor_access_ns   2.3431      2.7212
err_pct                0.77        0.008
=====================  ==========  ===========
