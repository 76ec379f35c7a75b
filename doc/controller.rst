Access controller
=================

The access controller decides what each clock cycle does and hands the core
two enable levels, RDEN and WREN, that are stable while CLK is high. The core
makes the word-line, precharge and sense edges from CLK itself, so the
controller is never on the clock-to-data path. The controller also runs the
sleep and wake sequence through RET and READY.

It is written in SystemVerilog (``rtl/controller.sv``) and synthesised to
sky130_fd_sc_hd cells at build time. ``make controller`` writes the gate
netlist ``build/controller/controller.v`` and its SPICE form
``build/controller/controller.spice``, a subcircuit of kit cells with VPWR and
VPB on VDD and VGND and VNB on VSS.

Ports
-----

======  =========  =========================================================
Pin     Direction  Function
======  =========  =========================================================
CLK     input      clock, up to 100 MHz; may stop low in sleep
RST_N   input      asynchronous reset, active low
EN      input      access enable, set up before CLK rises
WE      input      write select, set up before CLK rises
SLEEP   input      retention request, sampled at CLK rising
RDEN    output     read enable level to the core
WREN    output     write enable level to the core
RET     output     retention mode to the core and the regulator
READY   output     high while an access can be accepted
VDD     supply     1.35 to 1.95 V (SPICE netlist only)
VSS     supply     ground (SPICE netlist only)
======  =========  =========================================================

Cycle behaviour
---------------

RDEN and WREN come from two enable latches (sky130_fd_sc_hd__dlrtn) that are
transparent while CLK is low and hold while CLK is high. No clock gate,
flip-flop or logic follows the latches. The latch inputs are

* RDEN = EN and not WE and READY,
* WREN = EN and WE and READY.

RET is not needed in these terms, because READY is never high while RET is
high, so both enables are low whenever READY is low or RET is high.

An access is accepted at a rising edge when EN is set up before that edge and
READY was high in the cycle before it. The enable is then held for the whole
high phase and drops after CLK falls, when the latch reopens. EN and WE can
change freely while CLK is high.

Note that RDEN and WREN follow EN and WE while CLK is low, and change 0.3 to
0.4 ns after CLK falls at typical (1.0 to 1.6 ns at the slow corner). The core must
therefore qualify them with its local clock, and the local clock must fall
before the enables move.

Sleep and wake
--------------

SLEEP is sampled at every rising edge. The sequence below counts edges from
the one that first samples SLEEP high (edge 0) and from the one that first
samples it low again (edge W).

=======  ================================  =====  =====
Edge     Event                             RET    READY
=======  ================================  =====  =====
0        access presented here completes   0      0
1        access presented here ignored     1      0
W        SLEEP sampled low                 0      0
W+1..3   wake count, EN ignored            0      0
W+4      wake count ends                   0      1
W+5      first accepted access             0      1
=======  ================================  =====  =====

READY falls at the edge that samples SLEEP, so no access can be accepted in
the cycle before RET rises, and an access that was accepted always finishes in
its own high phase. Once RET is high the clock may stop low. RET and READY are
flip-flop outputs and change only at rising edges.

A SLEEP pulse of one cycle lowers READY for five cycles without raising RET. If
SLEEP is asserted again during the wake count, the count restarts and RET rises
one edge later, as on a normal entry.

Reset
-----

RST_N clears every latch and flip-flop asynchronously, whether CLK is high,
low or stopped. While RST_N is low and after it is released, RDEN, WREN and
RET are low and READY is high, which is the active and idle state. The first
access can be presented at the first rising edge after release, provided that
RST_N rises at least one set-up time before it.

Implementation
--------------

The synthesis script (``scripts/controller_synth.tcl``) maps the RTL with the
typical library and keeps the stock flow's excluded cells (lpflow and probe
cells) out. The two enable latches and the RET and READY flip-flops are then
replaced by their strongest size (``_4``), because they drive the core's row
drivers and the regulator. The netlist contains 20 cells.

=========================  ======  ====================================
Cell                       Count   Use
=========================  ======  ====================================
sky130_fd_sc_hd__dlrtn_4   2       RDEN and WREN latches
sky130_fd_sc_hd__dfrtp_4   1       RET
sky130_fd_sc_hd__dfstp_4   1       READY (set by reset)
sky130_fd_sc_hd__dfrtp_1   3       sampled SLEEP, two-bit wake count
gates                      13      latch inputs and next-state logic
=========================  ======  ====================================

``scripts/controller_spice.tcl`` writes the SPICE netlist. It takes each
cell's pin order from the kit's SPICE library and refuses any construct it
cannot translate (a cell that is not a kit cell, a constant that is not driven
by a conb cell, an input pin left open, two ports joined by an assignment).

Verification
------------

``make controller-test`` runs the self-checking bench ``tb/controller_tb.sv``
on the RTL in Icarus at 100 MHz, and ``make controller-gatesim`` runs the same
bench on the synthesised netlist with the kit's functional Verilog models and
unit delays. The bench checks reads, writes and idle cycles, sleep entry with
an access presented at the edge after SLEEP is sampled, the clock stopped low
in retention, the four-cycle wake count, a one-cycle SLEEP pulse, SLEEP during
the wake count, and reset asserted with CLK high and with CLK low. After every
rising edge it also checks that no output moves while CLK is high, and it
counts any unknown output after the first reset as a failure. It prints
``N passed, N failed`` and exits non-zero on a failure.

Transistor-level figures
------------------------

The SPICE netlist was simulated once in ngspice, outside CI, with the kit's
cell netlists and no wire loads. Every input was driven through a
sky130_fd_sc_hd__buf_2 from a 100 ps edge, RDEN, WREN and RET were loaded with
50 fF and READY with a kit buffer. The same run checked an access, sleep entry
with a dropped write, and the wake count at each corner.

=====================================  =======  ===========  ===========
Figure (ns)                            tt       ss, 1.35 V,  ff, 1.95 V,
                                       1.8 V,   -40 C        -40 C
                                       27 C
=====================================  =======  ===========  ===========
CLK fall to RDEN rise, 50%             0.42     1.62         0.31
CLK fall to RDEN fall, 50%             0.28     1.00         0.21
EN to RDEN rise at 50%, CLK low        0.48     1.84         0.36
EN to RDEN rise at 90%, CLK low        0.61     2.30         0.47
EN set-up for capture, last fail       0.17     0.83         0.17
EN set-up for capture, first pass      0.27     0.93         0.27
CLK rise to RET rise, 50%              0.37     1.31         0.27
CLK rise to READY fall, 50%            0.34     1.28         0.24
=====================================  =======  ===========  ===========

The set-up that the core needs is the EN to RDEN delay at 90%, because RDEN
must be settled before CLK rises. At the slow corner that is 2.3 ns, inside
the 3.5 ns set-up budget for EN and WE.

Layout flow
-----------

``make controller-flow`` places and routes the synthesised netlist with the
stock OpenROAD flow for sky130hd (``flow/config.mk``) and prints the worst
setup slack, the worst hold slack and the violation count from the flow's own
reports. The flow times the slow library (ss, 1.35 V, -40 C) and the fast one
(ff, 1.95 V, -40 C) in one run. The constraints (``flow/constraint.sdc``)
are a 100 MHz clock, 5% early and late derates on cells and nets, inputs that
settle 4 ns before the rising edge and hold for 1.5 ns after it, and outputs
that must be settled by the next rising edge into 50 fF. No port buffers are
added, as in the macro.

The input set-up in the constraints is 0.5 ns longer than the 3.5 ns budget
for EN and WE. In the slow library the enable latch alone takes 2.6 ns from D
to Q into 50 fF, while the transistor netlist at the same corner takes 2.3 ns
from EN to RDEN at 90%.

=====================================  ========
Result                                 Value
=====================================  ========
worst setup slack, both corners        0.000 ns
worst hold slack, both corners         0.123 ns
routing, antenna and electrical        0
violations
cells after the flow (no fill, taps)   25
run time, two cores                    1.2 min
=====================================  ========

The worst setup slack is zero by construction. It is found on the enable
latches' inputs, where the timer borrows exactly the time that the data needs.
The real margin of the enable path appears at the outputs, where a separate
timing run on the routed database with its parasitics gives 0.49 ns at RDEN
and 0.63 ns at WREN at the slow corner.

The flow adds a clock tree (three clkbuf_2 and one clkbuf_1) and one hold
buffer on RST_N. These cells are not in the SPICE netlist, which is made from
the synthesised netlist.
