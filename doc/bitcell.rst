Bit cell
========

The bit cell is an 8T static cell. Two cross-coupled inverters hold the data on Q and QB, a pair of NMOS access devices gated by WWL writes it differentially from WBL and WBLB, and a two-transistor NMOS stack reads it onto the single-ended RBL. The read stack touches the storage nodes only at a gate, so reads cannot disturb the cell and the latch is sized for write margin and for hold at low supply alone. The schematic is xschem/bitcell.sch.

Ports
-----

The array generator, the read sense and the regulator bench instantiate the cell by this port order.

======  ==========================================================
Port    Function
======  ==========================================================
WWL     write word line, active high
RWL     read word line, active high
WBL     write bit line, reaches Q through MAL
WBLB    complementary write bit line, reaches QB through MAR
RBL     read bit line, discharged when RWL is high and Q = 1
VDDA    array supply (VDD in active mode, 1.0 V from the regulator in sleep)
VSS     ground
======  ==========================================================

Devices
-------

Sizes are W/L in micrometres, one finger each. Every device has the kit's junction-area expressions of the symbol template.

======  ==========  ==========================  ======================================================
Device  Type        W/L                         Reason
======  ==========  ==========================  ======================================================
MPL     pfet_01v8   0.42/0.5, Q to VDDA         minimum width and a long channel keep the pull-up weaker than the write access device; at L = 0.15 the write margin at ss_cold falls by about 75 mV
MPR     pfet_01v8   0.42/0.5, QB to VDDA        as MPL, for a write of QB
MNL     nfet_01v8   0.52/0.15, Q to VSS         a little above minimum width for lower VT mismatch; each 0.1 um more costs about 12 mV of write margin at ss_cold, and the hold margin moves by less than 2 mV between 0.42 and 0.64 um
MNR     nfet_01v8   0.52/0.15, QB to VSS        as MNL
MAL     nfet_01v8   0.42/0.15, WBL to Q         minimum size is strong enough against the long pull-up; more width only adds write bit line load and leakage
MAR     nfet_01v8   0.42/0.15, WBLB to QB       as MAL
MRA     nfet_01v8   0.84/0.15, RBL to RN        read current for the read budget (RWL gate, RBL side of the stack)
MRD     nfet_01v8   0.84/0.15, RN to VSS        as MRA (Q gate, VSS side of the stack)
======  ==========  ==========================  ======================================================

Hold noise margin
-----------------

The hold noise margin is the side of the largest square that fits inside the smaller lobe of the butterfly curve, with both word lines at VSS and all three bit lines at the cell supply. The testbench benches/hold_snm.sp draws both transfer curves from one instance in one run, so the two curves belong to the same mismatch sample. A swept source forces Q through 1 ohm while QB is tied to the same source through 1 Tohm, and QB is recorded. The two resistors are then exchanged with ``alter`` and the sweep is repeated with QB forced. The sweep runs from 50 mV below VSS to 50 mV above the cell supply in 2 mV steps, so both stable points lie inside it. The curves are written to vtc_q.dat and vtc_qb.dat in the run folder.

A repeated first sweep after the exchange gives the same curve to the last digit, and other seeds give other curves, so the mismatch sample is kept across ``alter``.

scripts/snm.tcl reads the two files, rotates both curves by 45 degrees and takes the largest gap along the diagonal between them in each lobe. The gap is evaluated at every vertex of both curves, which is exact for piecewise-linear data. It prints ``snm_mv``, the smaller of the two lobes. The script handles the special cases as follows.

- Curves that cross once belong to a cell that has lost one of its states. The margin is then 0 and ``snm_mv = 0.0`` is printed.
- Curves that cross an even number of times did not reach past both stable points. No figure is printed and the script exits with 1.
- A missing file, a header without the columns ``q`` and ``qb``, a field that is not a plain decimal number (``nan`` included), a ragged row or a curve that is not monotonic also exits with 1 and prints no figure.

tests/test_snm.tcl checks the script against ideal inverters: two step inverters switching at mid-supply (500 mV), two linear inverters with a gain of 5 (400 mV), lobes of 300 and 500 mV in both orders (300 mV), a file with its columns in the other order, a cell with a single state (0 mV), and four refused inputs.

Write margin
------------

The write margin is the WBL voltage at which a cell storing Q = 1 flips, with WWL and WBLB at the supply and WBL swept down from the supply in 1 mV steps. A larger figure is a cell that is easier to write. The testbench benches/write_margin.sp starts the sweep from a nodeset of Q = VDD and QB = 0. It prints ``wm_mv`` only if Q is above half the supply at the first point and falls below it later in the sweep, where the WBL voltage is interpolated at half the supply. A cell that starts in the wrong state or never flips prints a message and no figure, so the row fails as not measured.

Results
-------

All figures are from the schematic, with 50 fixed-seed mismatch samples at each point. The statistics are those that signoff reports, and the worst column is the lowest single sample.

Hold noise margin, from ``signoff sim signoff/vanrow.toml hold_snm --corner CORNER -j 2``:

=======  ======  =========  ==========  ================  =========
Corner   Supply  Mean (mV)  Sigma (mV)  Mean - 3 sigma    Worst
=======  ======  =========  ==========  ================  =========
tt       0.93 V  350        21.8        285               282
ss_cold  0.93 V  354        17.2        303               293
ff_hot   0.93 V  344        20.0        284               280
sf_cold  0.93 V  257        20.9        194               190
fs_hot   0.93 V  379        13.7        338               349
tt       0.85 V  317        20.8        255               251
ss_cold  0.85 V  300        12.5        262               253
ff_hot   0.85 V  313        19.4        254               249
sf_cold  0.85 V  217        18.2        163               156
fs_hot   0.85 V  340        13.9        298               307
=======  ======  =========  ==========  ================  =========

The specification's limit is 100 mV at 0.93 V, and the budget in Vanrow architecture (Budgets) is 150 mV. sf_cold is the worst corner. At 0.85 V every sample at every corner keeps both states, which meets the retention stretch row.

Write margin at ss_cold, from ``signoff sim signoff/vanrow.toml write_margin --corner ss_cold -j 2 --samples 50``: mean 435 mV, sigma 54.5 mV, mean - 3 sigma 271 mV, worst sample 322 mV. The specification's limit is 150 mV and the budget is 250 mV. Without mismatch the figure is 820 mV at tt, 439 mV at ss_cold, 1020 mV at ff_hot, 650 mV at sf_cold and 410 mV at fs_hot. fs_hot, which no row covers, gives 404 mV mean, 54.9 mV sigma and 239 mV mean - 3 sigma with 50 samples (``--corner fs_hot --samples 50``).

Currents
--------

The read current and the leakage figures below come from a one-off transient deck on the same schematic netlist with the kit's models at each corner. The deck starts the cell from an initial condition and averages each source current over the second half of a 200 ns run. It is not kept in the project and no row of the specification reads it.

===============================================================  =======  ========  ===========================================
Condition                                                        Corner   Nominal   50 samples
===============================================================  =======  ========  ===========================================
read current, RWL and RBL at VDD, Q = 1                          ss_cold  85.7 uA   mean 85.4 uA, sigma 5.0 uA, mean - 3 sigma 70.4 uA
read current, as above at 125 C                                  ss       70.4 uA
read current, RWL and RBL at VDD, Q = 1                          tt       219 uA
RBL leakage, RWL low, Q = 1, RBL and VDDA at 1.95 V              ff_hot   0.17 nA   mean 0.18 nA, sigma 0.06 nA, worst 0.36 nA
RBL leakage, as above with Q = 0                                 ff_hot   0.04 nA
idle cell, VDDA and all bit lines at 1.07 V, all sources         ff_hot   0.19 nA
idle cell, VDDA and all bit lines at 1.07 V, VDDA alone          ff_hot   0.05 nA
idle cell, VDDA at 1.07 V, all bit lines at VSS, VDDA alone      ff_hot   0.08 nA
===============================================================  =======  ========  ===========================================

An idle array of 256 cells therefore leaks about 50 nA at ff_hot, against the budget of 3 uA. A column of 15 unselected cells that all hold Q = 1 leaks at most about 5 nA from RBL during a read. At tt the leakage figures fall to the level of the simulator's gmin (1 pA a node) and are not given.

Planted fault
-------------

tests/faults/logic_size_pullups.patch draws both pull-ups at logic-gate size (W = 1, L = 0.15). The write margin at ss_cold falls to 130 mV as mean - 3 sigma, below the specification's 150 mV, and ``signoff run signoff/vanrow.toml --only faults -j 2`` reports the fault as caught by the write margin row. Smaller slips of the same kind stay above the limit: MPL alone at L = 0.15 gives 196 mV and both pull-ups at 0.52/0.15 give 182 mV. A change to MPR alone leaves this figure unchanged to the last digit.

Open items
----------

- The layout is not drawn. Every figure here is from the schematic with junction areas but no wire load.
- The read current meets the read budget by a wide margin, so a narrower read stack could reduce RBL capacitance. It is left at 0.84 um until the read sense is sized against it.
- Write margin is a row at ss_cold only. At fs_hot the mean - 3 sigma figure (239 mV) is below the 250 mV budget but above the limit. A wider access device would raise it, at the cost of write bit line load.
