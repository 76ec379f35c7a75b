Core
====

The core holds the 16 by 16 array of 8T cells, its precharge row, the row
decoder, the timing block, 16 read sense columns and 16 write drivers. Every
edge of an access is made from the CLK pin by custom gates in the core. The
controller only hands over two enable levels, RDEN and WREN, that are stable
while CLK is high, and RET in sleep.

The leaf cells are xschem schematics in ``xschem/``. The blocks above them are
SPICE in ``spice/``: ``array.sp`` and ``array_core.sp`` (typed out by
``scripts/array.tcl``), ``decoder.sp``, ``columns.sp`` and ``vanrow_core.sp``.

Read
----

While CLK is low the address latches, the data latches and the two enable
latches of the timing block are transparent, so the decode settles before the
rising edge. The timing block buffers CLK into the local clock CLKL, which is
held low while RET is high.

On a read, CLKL rising closes the latches and, through a complex gate,
raises PRE_N to release the precharge. The selected row driver raises RWL as
the NAND3 of row select, RDEN and CLKL. A cell that holds Q = 1 discharges
its read bitline through its two-device read stack. The skewed inverter of
the sense column trips at a small fall of RBL, and SAE (CLKL and the latched
read enable) holds the output latch transparent, so the data flows to DOUT.

A cell that holds Q = 0 leaves RBL high. A weak keeper in each sense column,
driven by the skewed inverter, holds RBL against the leakage of the other 15
cells through a long clock high phase (a 32 kHz clock gives 15 us).

Falling edge
------------

When CLK falls, SAE falls with CLKL and closes the output latch, so DOUT
holds until the next read. The word lines fall next. The replica row is an
always-selected row driver with the gate and wire load of a word line, and
its far end (REPLICA) falls last. Only REPLICA falling turns the precharge
back on, drops WDEN and lowers LATCH_N, which reopens the address, data and
enable latches. Precharge therefore never fights a read stack, and a word
being written never sees the next cycle's data.

Note that the controller's enables start to move soon after CLK falls. The
timing block holds them in its own latches until LATCH_N falls, so PRE_N,
SAE and WDEN never see the next cycle's enables before the replica has
fallen.

Write
-----

A write raises WWL in the same way as RWL. The write driver of each column
holds its data in a latch that closes with CLKL, and WDEN turns on the
two-device pull-down on the bitline that must go low. Cross-coupled PMOS
pull-ups under a header restore the other bitline. The write driver's data
latch takes CLKL as well as LATCH_N, an input that the first plan did not
list, so that DIN may change one hold time after the edge.

Sleep
-----

RET forces CLKL, SAE and WDEN low and PRE_N high whatever CLK does. The word
lines stay low and the write-driver header releases both write bitlines. The
regulator then holds the array supply VDDA at VREF.

Each sense column makes its own RETB from RET. In sleep the footer (MNG)
under the skewed inverter's pull-down turns off, and a small PMOS (MPC)
holds SO at VDD, which also turns the keeper off. The read bitlines then
float, and whatever level they drift to, no path from VDD to VSS through the
skewed inverter is left. The footer is twice the width of the pull-down at
half its length, so it moves the trip point little.

A keeper released without the gating would leave the skewed inverter to
draw crowbar current from a bitline that floats near its trip point. The
figures below compare the column with and without its RET input. They come
from a slow sweep of RBL on one sense column at ff_hot with SAE low, on the
schematic, run as a scratch deck outside the benches.

=============================================  ======================
Sense column at ff_hot, RBL from 0 V to VDD    Value
=============================================  ======================
VSS current without RET input, peak            42.9 uA at RBL = 1.17 V
VSS current in sleep                           0.375 to 0.376 uA
Trip point without RET input                   1.122 V
Trip point with the footer, RET low            1.148 V
SO in sleep, lowest                            1.950 V
=============================================  ======================

The 0.38 uA left in sleep does not change with RBL. The column without the
RET input draws the same at RBL = 0 V, where its skewed inverter is off.

Sizes
-----

The reasons for each size stand beside the device in the schematics. The
main loads are below (estimated wire loads at 0.2 fF/um are in the SPICE
blocks and are marked as such).

============  ==========================================  ===============
Net           Load                                        Driver (P/N um)
============  ==========================================  ===============
CLKL          34 NAND3 inputs, 21 latch gates, wire        8 / 4
RWL, WWL      16 read or 32 write access gates, 10 fF      3 / 1.5
PRE_N         16 precharge gates, 15 fF                    3 / 1.5
SAE           16 sense latches, 15 fF                      2 / 2
WDEN          32 pull-down gates, 15 fF                    3 / 1.5
LATCH_N       20 latch gates, 25 fF                        3 / 1.5
DOUT          kit buffer input and 20 fF                   2 / 1
============  ==========================================  ===============
