Array layout failures
=====================

Read bitline beside the write bitline
-------------------------------------

What failed
   The first array drew RBL on met2, 0.32 um from WBLB. The array_core read at ss_cold took 0.796 ns against its 0.8 ns bound, so it held by only 4 ps. Of the 18.1 fF of extracted wire capacitance on RBL0, 7.1 fF was coupling to WBLB0.

Cause
   Both write bitlines already run on met2, and the cell is 3.2 um wide, so a read bitline on the same layer must sit close to one of them.

Fix
   RBL now runs on met3 over the centre of the cell, joined to the read stack by a via stack on met1 and met2. Its wire capacitance fell to 16.5 fF, with 1.4 fF to WBLB0, and the read at ss_cold to 0.753 ns (both before the dummy ring was added).

PMOS dummies kept by LVS
------------------------

What failed
   The first dummy cell tied its PMOS sources and drains to VDDA and every gate to VSS. LVS of array_core then found 529 pfet_01v8 in the layout against 528 in the schematic, with one extra PMOS between VDDA and VSS.

Cause
   LVS drops a device only where gate, source and drain share one net. The dummy PMOS had their gates on VSS, so they stayed in the netlist and were merged in parallel into one device.

Fix
   The dummy now ties its PMOS sources and drains to VSS as well, through a local interconnect bar over the PMOS row. The p+ regions sit at 0 V in an n-well at VDDA, which is reverse biased. Every dummy device is then dropped and array_core matches with 2064 devices.
