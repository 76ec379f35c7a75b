Array layout
============

The 16 by 16 array of 8T cells and its precharge row are drawn in Magic by the Tcl script ``layout/array_core.tcl``. ``make layout`` runs it in batch under the kit's Magic setup and writes ``bitcell.gds``, ``bitcell_dummy.gds``, ``precharge.gds`` and ``array_core.gds`` to ``build/layout/``. Every shape is drawn under the kit's ordinary logic rules. No SRAM area marker is drawn, so none of the kit's SRAM rule exemptions apply.

The schematics that the layout is compared with are the xschem cells ``bitcell`` and ``precharge`` and ``spice/array_core.sp``.

Bit cell
--------

The cell is 3.2 um wide and 5.18 um tall (16.58 um²). Its devices and sizes are those of the schematic (see the Bit cell chapter). From the bottom edge up it holds the substrate tap under the VSS rail, the read stack (MRD then MRA, one diffusion), the write word line, the latch NMOS row (WBL, MAL, Q, MNL, VSS, MNR, QB, MAR, WBLB in one diffusion), the cross-coupling in local interconnect, the PMOS row (MPL and MPR in one diffusion with a shared VDDA contact) and the n-well tap under the VDDA rail.

The latch is drawn about the vertical centre line of the cell. MNL and MNR, MPL and MPR, and MAL and MAR lie at equal distances either side of the shared VSS and VDDA contacts, with the same gate widths, contact positions and diffusion shapes. The two gate contacts of the cross-coupling are offset by 0.34 um in height so that the two local interconnect straps can pass each other. The read stack hangs on Q alone, as in every 8T cell.

=======  ======  =================  ==================================================
Line     Layer   Direction          Place
=======  ======  =================  ==================================================
VSS      met1    horizontal         bottom edge, shared with the row below
RWL      met1    horizontal         0.53 to 0.76 um
WWL      met1    horizontal         2.15 to 2.38 um
VDDA     met1    horizontal         top edge, shared with the row above
WBL      met2    vertical           0.13 to 0.43 um
WBLB     met2    vertical           2.77 to 3.07 um
RBL      met3    vertical           centre, 1.43 to 1.77 um
Q, QB    li1     local              cross-coupling inside the cell
=======  ======  =================  ==================================================

RBL is on met3 so that it keeps away from the write bitlines on met2. A via stack (licon, mcon, via1, via2) joins it to the drain of MRA.

Precharge cell
--------------

The precharge cell is 3.2 um wide and 2.6 um tall. It holds MPRE (pfet_01v8, 1/0.15) from VDD to RBL with its gate on PRE_N. VDD runs on met1 along the bottom edge over the n-well tap, PRE_N on met1 across the cell, and VSS on met1 along the top edge, where it joins the VSS rail of the bit cell row above. RBL leaves the drain on met3 at the same place as in the bit cell. The cell's VDD port is array_core's VDD, which the macro connects to the switched rail VDDP, so the precharge row's n-well is on VDDP, not on VDD as the other gated PMOS devices' wells are.

Dummy cell
----------

The dummy cell has the diffusion, poly, contacts and rails of the bit cell, so that the outer cells of the array see the same shapes around them as the inner ones. Its local interconnect ties every gate, source and drain to VSS, the PMOS ones included, and it has no word line, bitline or via. The node between MRD and MRA has no contact, so the two gates of the read stack are joined into one poly shape. LVS drops every dummy device as a shorted one. In simulation they only add gate and junction capacitance to VSS, and the junction capacitance of the PMOS to VDDA.

Array
-----

The array is a ring of dummies around the 16 by 16 cells, with the precharge row under the 16 columns. Odd columns are mirrored left to right and even rows up and down, so every pair of neighbours shares its rails and its bitline edge, and every cell sees a mirrored cell on each side. The dummy row under row 0 keeps the precharge devices away from the lowest real row, and the dummy row over row 15, the dummy column left of column 0 and the one right of column 15 close the ring.

The word lines run on met1 through the left dummy column to their labels at the left edge, where the row drivers will sit. WBL, WBLB and RBL run through the upper dummy row to their labels at the top edge. RBL also crosses the lower dummy row to reach its precharge cell. The VDDA and VSS rails of every row edge end in two vertical met2 straps on the right, which carry the VDDA and VSS labels.

=============  ======  ===================================
Port           Layer   Label
=============  ======  ===================================
WWL0-WWL15     met1    left edge, one per row
RWL0-RWL15     met1    left edge, one per row
WBL0-WBL15     met2    top edge, one per column
WBLB0-WBLB15   met2    top edge, one per column
RBL0-RBL15     met3    top edge, one per column
PRE_N          met1    left end of the precharge row
VDD            met1    left end of the precharge row
VDDA           met2    strap on the right edge
VSS            met2    strap on the right edge
=============  ======  ===================================

===============================  ====================  ============
Part                             Size (um)             Area (um²)
===============================  ====================  ============
bit cell, pitch                  3.2 x 5.18            16.58
precharge cell                   3.2 x 2.6             8.32
16 by 16 cells                   51.2 x 82.88          4,243
array_core, drawn outline        59.7 x 95.84          5,722
===============================  ====================  ============

The outline takes in the dummy ring, the precharge row, the straps and the word line labels. signoff reports the areas from the GDS bounding box, implants included: 18.30 um² for the bit cell and 5,729 um² for array_core.

.. image:: array_core.png
   :width: 100%

The picture shows the lower left corner of ``array_core``: the precharge row, the lower dummy row, the left dummy column and rows 0 to 2 of columns 0 to 3. Wells and implants are hidden. ``make layout-picture`` draws it from the GDS with KLayout and the kit's layer colours.

Verification
------------

DRC and LVS are run by signoff on ``signoff/array_core.toml``, which lists bitcell, precharge and array_core. ``make layout-drc`` and ``make layout-lvs`` run them and fail when signoff does.

===============================================  ======================  ==========
Check                                            Command                 Result
===============================================  ======================  ==========
Magic DRC, drc(full) style                       ``make layout-drc``     0 errors
KLayout DRC, sky130A_mr.drc, FEOL, BEOL, grid    ``make layout-drc``     0 errors
Netgen LVS, kit setup                            ``make layout-lvs``     match
===============================================  ======================  ==========

The counts hold for each of bitcell, precharge and array_core. LVS matches 8 devices and 7 ports in the bit cell, 1 device and 4 ports in the precharge cell, and 2064 devices and 84 ports in array_core, where the 476 dummy devices are dropped. Antenna and density rules are not run.

Extracted read
--------------

The row rbl_discharge of ``signoff/array_core.toml`` holds the extracted array alone to its read. The bench ``benches/array_read.sp`` releases the precharge through a kit buffer, raises RWL0 through another, and reads a cell that holds 1 in row 0 over the 15 cells below it that hold 0. Every RBL is loaded by a sense column from its schematic. The figure is the time from RWL0 at half supply to the output of the sense inverter at half supply, with a bound of 0.8 ns.

The figures below are from ``signoff run signoff/array_core.toml -j 1`` on the extracted array (capacitance only), with its runs in ``build/signoff/array_core/``, after the sense column gained its sleep footer (MNG, in series with the skewed inverter's pull-down).

=========  ===============  ======  =====  ==================
Corner     Process, supply  Temp    Bound  RWL0 to sense trip
=========  ===============  ======  =====  ==================
tt         tt, 1.8 V        27 C    0.8    0.254 ns
ss_cold    ss, 1.35 V       -40 C   0.8    0.777 ns
ff_hot     ff, 1.95 V       125 C   0.8    0.192 ns
=========  ===============  ======  =====  ==================

The slow corner holds with 23 ps to spare (28 ps before the sleep footer). Since array_read has taken a 20 ps largest step (bench notes, Time steps), the clean-clone run of ``.ci/run`` at commit f863d57 gave 0.778 ns at ss_cold and 0.190 ns at ff_hot, and ``signoff sim signoff/array_core.toml array_read --corner tt`` on the same commit 0.252 ns. The planted fault, RBL strapped on met2, gave 0.916 ns at ss_cold in the same run, and the row caught it. Before the dummy ring was added the same corner gave 0.753 ns, and the ring costs the extra length of RBL across the lower dummy row and of RWL0 across the left dummy column.

The extracted wire capacitance of RBL0 is 17.8 fF, of which 6.1 fF is to VSS, 2.6 fF to RBL1 and 2.4 fF to the write bitlines of its own column.

Read under mismatch
-------------------

The row rbl_discharge_mismatch of ``signoff/array_core.toml`` holds the same read under local mismatch. It runs array_read at ss_cold for 30 fixed-seed samples and bounds the mean plus three standard deviations of the figure at 1.0 ns. rbl_discharge stays beside it, with its bound of 0.8 ns on the nominal devices.

The bound comes from the read access budget (Vanrow architecture, Budgets). A read is budgeted at 1.0 ns from CLK to the far-end RWL, 0.8 ns from RWL to the sense trip and 1.0 ns from the trip to DOUT, 2.8 ns in all against the stretch goal of 3.5 ns. The mismatch bound of a stage is its budget scaled by 3.5 / 2.8, so that the three stages at their mismatch bounds add up to the stretch goal. The random parts of separate stages add as a root sum of squares, which makes the linear sum conservative. At ss_cold the other two stages measure 1.11 ns and 0.62 ns (Design review, R1), and with a read stage of 1.0 ns the access would be 2.73 ns, still inside the 2.8 ns total. The row runs at ss_cold alone, where the budget is stated and where the nominal read is three times slower than at tt and four times slower than at ff_hot.

The figures below are from ``signoff sim signoff/array_core.toml array_read --corner ss_cold --samples 30 -j 2`` on the extracted array (capacitance only), once as drawn and once on each of two copies with a planted fault applied (see Planted fault). The seeds are those of the sign-off run, so samples 1 to 5 repeat the five samples of the design review. The standard deviation is that of the samples (n - 1), as in the row.

=====================  ========  ===========  ==============
Figure at ss_cold      As drawn  RBL on met2  Unskewed sense
=====================  ========  ===========  ==============
nominal devices        0.777 ns  0.916 ns     0.991 ns
mean of 30 samples     0.780 ns  0.919 ns     0.992 ns
standard deviation     29.9 ps   35.7 ps      40.6 ps
mean + 3 sigma         0.869 ns  1.026 ns     1.114 ns
fastest sample         0.730 ns  0.861 ns     0.918 ns
slowest sample         0.848 ns  1.001 ns     1.083 ns
samples over 0.8 ns    5         30           30
=====================  ========  ===========  ==============

The array as drawn meets the row with 131 ps to spare. Five samples (4, 7, 15, 17 and 22) are slower than 0.8 ns, so the nominal row alone does not bound the read of every column. Both faults failed the mismatch row in these runs, on the sense column as it stood before its output stage moved to VDD (pull-up MPS at 1.5 um). They are not fault entries against it, because each would repeat the 30 samples in every sign-off run, about 50 minutes of CPU time; their entries hold them to rbl_discharge. The met2 strap was caught by 26 ps only. It adds capacitance to RBL and slows every sample by about 18%, so its samples keep the order of those as drawn. The unskewed sense reorders them, because the inverter's own devices then take a larger part in the spread. ``signoff run signoff/array_core.toml -j 2``, with the two faults then entered against the mismatch row as well, gave the same figures and ended in SIGNOFF PASS. The figure of every sample follows.

======  =============  ================  ===================
Sample  As drawn (ns)  RBL on met2 (ns)  Unskewed sense (ns)
======  =============  ================  ===================
1       0.749          0.884             0.965
2       0.798          0.939             0.980
3       0.773          0.914             0.995
4       0.848          1.000             1.037
5       0.761          0.899             0.938
6       0.791          0.938             0.997
7       0.829          0.978             1.043
8       0.788          0.928             1.023
9       0.730          0.861             0.918
10      0.776          0.913             0.978
11      0.790          0.932             0.984
12      0.743          0.877             0.976
13      0.779          0.917             0.986
14      0.755          0.892             0.954
15      0.811          0.954             1.063
16      0.772          0.910             1.045
17      0.827          0.975             1.070
18      0.798          0.941             0.994
19      0.765          0.902             0.999
20      0.747          0.883             0.949
21      0.774          0.910             1.003
22      0.845          1.001             1.083
23      0.738          0.865             0.941
24      0.777          0.913             0.971
25      0.782          0.922             0.979
26      0.759          0.893             0.974
27      0.757          0.892             0.944
28      0.784          0.922             1.000
29      0.785          0.927             1.006
30      0.761          0.895             0.968
======  =============  ================  ===================

The spread comes from the read stack. The sample decks of the run as drawn were run again by ngspice alone, with the kit's init file and one thread, and with five more measurements of RBL0 and the sense output SO. Every sample repeated its figure exactly. The table gives each measurement over the 30 samples and its correlation with RWL0 to sense trip.

==============================================  ========  ==================  ===========
Measurement at ss_cold, as drawn                Mean      Standard deviation  Correlation
==============================================  ========  ==================  ===========
RBL0 down by 50 mV, from RWL0 at half supply    171 ps    11.1 ps             0.95
RBL0 down by 150 mV, from RWL0 at half supply   245 ps    12.5 ps             0.94
RBL0 when SO reaches a tenth of the supply      223 mV    11.6 mV             0.32
RBL0 when SO reaches half the supply            109 mV    9.0 mV              0.29
RWL0 at half supply, from the start of the run  2.416 ns  12.8 ps             0.12
==============================================  ========  ==================  ===========

The first 150 mV of the fall is set by the cell's read devices (MRA and MRD) alone, before the sense inverter moves, and it explains 89% of the variance of the figure. A linear fit on that time and on the level at which SO starts to rise explains 91%, and gives the read stack about 30 ps of the spread and the sense inverter about 5 ps. At ss_cold SO starts to rise only when RBL0 is near 0.22 V, on the steep end of the fall, so a shift of the trip point moves the trip time little. A change of sizing in the sense column would therefore barely narrow the spread, which wider read devices in the bit cell would.

Macro with the extracted array
------------------------------

``signoff/vanrow.toml`` gives array_core and the bit cell their layout keys, with capacitance-only extraction. Every macro bench therefore simulates the extracted array, and write_margin and hold_snm the extracted bit cell. The extraction adds no resistance, so the DC butterfly of hold_snm sees the devices of the schematic unchanged.

``signoff sim signoff/vanrow.toml read_write --corner tt -j 2`` simulated the macro with the extracted array_core (2,540 devices with the dummies, 8,911 wiring capacitors) in place of the schematic, with its runs in ``build/rw_extracted_tt/``. The other blocks are still schematics.

==========================  ==============  ==========
Figure (read_write, tt)     Bound           Extracted
==========================  ==============  ==========
bit errors                  at most 0       0
bits read                   at least 128    128
clock-to-data read access   at most 5 ns    0.866 ns
read energy                 at most 8 pJ    4.07 pJ
==========================  ==============  ==========

The sign-off run with the drawn array (``signoff run signoff/vanrow.toml -j 4``) was checked the same way: the ``cells.spice`` of its read_write run at tt (``build/signoff/vanrow/spec/read_write/tt/``) holds the extracted array_core, 2,540 devices and 8,911 wiring capacitors, with cell nets such as ``xarray_xr3c0_q``, and its log prints the operating point of ``xmacro.xcore.xarray_core.xarray_xr5c8_q``, a net that only the extracted array has.

The run took 5 minutes on one core. Its largest process peaked at 3,219,500 kB (3,144 MiB) by ``/usr/bin/time -v``, against about 2.8 GB for the macro with the schematic array, so a whole macro run now needs about 3.2 GB.

The bit-cell benches were run on the extracted cell as well, each with 50 fixed-seed mismatch samples and figures as mean minus three sigma.

==================  =========  ========  ==========  =========  ================================
Row                 Corner     Bound     Extracted   Schematic  Runs
==================  =========  ========  ==========  =========  ================================
write_margin        ss_cold    150 mV    292 mV                 ``build/wm_extracted/``
hold_snm, 0.93 V    tt         100 mV    282 mV      285 mV     ``build/snm_extracted/``, ``build/snm_schematic/``
==================  =========  ========  ==========  =========  ================================

The schematic figure of hold_snm is from the same bench with ``--schematic``. The two differ by 3 mV because the extracted devices are numbered differently and so draw other mismatch samples.

Macro area
----------

The periphery is not drawn yet. Its area is estimated from its device count at 3 um² a device, against 2.1 um² a device in the drawn bit cell, plus the regulator's MIM capacitors and the controller's standard cells at 70% utilisation.

==================================================  ========  ==========
Part                                                Devices   Area (um²)
==================================================  ========  ==========
array_core, drawn                                   2,064     5,729
row drivers, predecoders, latches, replica row      452       1,360
timing block                                        60        180
read sense and write drivers                        544       1,630
regulator: OTA and pass stage                       16        50
regulator: five MIM capacitors                                4,040
controller, 239 um² of cells                                  340
total                                                         13,330
==================================================  ========  ==========

The estimate leaves out the wiring between blocks and the supply ring, which can add 20 to 30%, so the macro is expected to take about 17,000 um², for example 120 by 140 um.

Planted fault
-------------

``tests/faults/array_rbl_met2_strap.patch`` draws the met2 landing pad of the read bitline the full height of the bit cell, so every RBL also runs on met2 between the write bitlines. LVS still matches, because the nets are the same. The fault is the entry array_rbl_met2_strap of ``signoff/array_core.toml``, which rebuilds the layout with ``make layout`` and expects rbl_discharge to fail. In the run above, the faulted read took 0.304 ns at tt, 0.910 ns at ss_cold and 0.231 ns at ff_hot, so the row failed at ss_cold and the fault was caught. Under mismatch the same fault gave a mean plus three sigma of 1.026 ns at ss_cold against the 1.0 ns bound of rbl_discharge_mismatch (Read under mismatch), with the earlier sense column.
