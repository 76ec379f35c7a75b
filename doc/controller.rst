Access controller
=================

The access controller decides what each clock cycle does and hands the core
two enable levels, RDEN and WREN, that are stable while CLK is high. The core
makes the word-line, precharge and sense edges from CLK itself, so the
controller is never on the clock-to-data path. The controller also runs the
sleep and wake sequence through RET and READY.

It is written in SystemVerilog (``rtl/controller.sv``), synthesised to
sky130_fd_sc_hd cells and placed and routed with the stock OpenROAD flow at
build time. ``make controller`` writes the synthesis netlist
``build/controller/controller_synth.v``, runs the flow on it once and copies
the flow's final netlist, with its clock tree and hold buffers, to
``build/controller/controller.v``. Its SPICE form
``build/controller/controller.spice`` is a subcircuit of kit cells with VPWR
and VPB on VDD and VGND and VNB on VSS, and it is the controller in every
macro bench. The build needs ``$FLOW_HOME`` and ``$PDK_ROOT``.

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

A reset in sleep clears RET and raises READY at once, with no wake count. The
gated periphery still needs the time T_WAKE for VDDP to return after RET
falls (10.0 ns at tt and 21.4 ns at ss_cold), and the controller does not
wait for it. The datasheet therefore states, for a reset in sleep, an RST_N
low width of at least 35 ns and a recovery of 4.5 ns before the next rising
edge. The macro model checks both (model notes, Timing checks). In the
controller bench the model returns data at the stated values, with the clock
running and with it stopped low, and X 0.1 ns inside each of them and after a
2 ns pulse. The word is read back once the 39.5 ns window from the fall of
RST_N has passed. A reset while RET is low has no such limits.

Implementation
--------------

The synthesis script (``scripts/controller_synth.tcl``) maps the RTL with the
typical library and keeps the stock flow's excluded cells (lpflow and probe
cells) out. The two enable latches and the RET and READY flip-flops are then
replaced by their strongest size (``_4``), because they drive the core's row
drivers and the regulator. The synthesis netlist contains 20 cells, and the
flow adds five to them without resizing any.

==============================  ======  ======================================
Cell                            Count   Use
==============================  ======  ======================================
sky130_fd_sc_hd__dlrtn_4        2       RDEN and WREN latches
sky130_fd_sc_hd__dfrtp_4        1       RET
sky130_fd_sc_hd__dfstp_4        1       READY (set by reset)
sky130_fd_sc_hd__dfrtp_1        3       sampled SLEEP, two-bit wake count
gates                           13      latch inputs and next-state logic
sky130_fd_sc_hd__clkbuf_2       3       clock tree, root and two leaves
sky130_fd_sc_hd__clkbuf_1       1       clock tree balancing load, output open
sky130_fd_sc_hd__dlygate4sd3_1  1       hold buffer on RST_N to the flip-flops
==============================  ======  ======================================

The last three rows come from the flow. The latches take RST_N directly and
the flip-flops through the hold buffers.

``scripts/controller_spice.tcl`` writes the SPICE netlist. It takes each
cell's pin order from the kit's SPICE library and the subcircuit's port order
from the synthesis netlist, because the benches connect the controller by
position and the flow sorts the ports by name. Fill and tap cells are left
out, as their kit netlists contain no devices. Decap cells are kept. Power
pins, where the netlist has them, must join only supply pins of one polarity,
and their ports become VDD and VSS. The script refuses any construct it cannot
translate (a cell that is not a kit cell, a constant that is not driven by a
conb cell, an input pin left open, two ports joined by an assignment, a supply
net on a signal pin).

Verification
------------

``make controller-test`` runs the self-checking bench ``tb/controller_tb.sv``
on the RTL in Icarus at 100 MHz, and ``make controller-gatesim`` runs the same
bench on the final netlist with the kit's functional Verilog models and unit
delays. The bench checks reads, writes and idle cycles, sleep entry with
an access presented at the edge after SLEEP is sampled, the clock stopped low
in retention, the four-cycle wake count, a one-cycle SLEEP pulse, SLEEP during
the wake count, and reset asserted with CLK high and with CLK low. After every
rising edge it also checks that no output moves while CLK is high, and it
counts any unknown output after the first reset as a failure. It prints
``N passed, N failed`` and exits non-zero on a failure. Both printed 111
passed and 0 failed, the gate-level run on the final netlist of the flow run
below.

Transistor-level figures
------------------------

The figures below were made once in ngspice, outside CI, from the SPICE form
of the synthesis netlist, before the benches moved to the final netlist. They
have not been rerun. The kit's cell netlists were used with no wire loads.
Every input was driven through a sky130_fd_sc_hd__buf_2 from a 100 ps edge,
RDEN, WREN and RET were loaded with 50 fF and READY with a kit buffer. The
same run checked an access, sleep entry with a dropped write, and the wake
count at each corner.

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
must be settled before CLK rises. At the slow corner that was 2.3 ns. The
clock tree of the final netlist delays the latches' opening by about 0.8 ns
at the slow library, which the flow's timing below includes.

Layout flow
-----------

The flow (``scripts/controller_flow.tcl`` with ``flow/config.mk``) is the
stock OpenROAD flow for sky130hd on two cores. It times the slow library
(sky130_fd_sc_hd__ss_n40C_1v35) and the fast one
(sky130_fd_sc_hd__ff_n40C_1v95) in one run, and adds no port buffers, as in
the macro. The constraints (``flow/constraint.sdc``) are a 100 MHz clock, 5%
early and late derates on cells and nets, and outputs that must be settled by
the next rising edge into 50 fF. Inputs are timed at the set-up and hold
below, the stated values that the set-up and hold benches apply to EN and
WE.

=====  ==============  ===========
Input  Set-up (ns)     Hold (ns)
=====  ==============  ===========
EN     4.5             1.0
WE     4.5             1.0
SLEEP  4.5             1.0
RST_N  4.5             1.0
=====  ==============  ===========

The flow's worst setup slack is zero by construction. It is found on the
enable latches' inputs, where the timer lets the latch borrow exactly the time
that the data needs, so it is not a margin. The margin of the enable path is
the slack from each latch to its output at the next rising edge. After its
final report the flow runs one more timing check on the routed database with
its parasitics, the worst path to RDEN and to WREN at each library, and
writes it to ``latch_margin.rpt`` beside the flow's reports. The latch margin
is the worst of these four slacks. A report without the four sections, with a
path that does not start at a latch or with an unread slack line fails the
run.

``make controller`` runs the flow once in ``build/controller/flow`` and copies
its final netlist. ``make controller-flow`` and the sign-off bench ctrl_flow
run the flow again from scratch in ``build/controller/flow_check`` and fail
unless its final netlist is identical to ``build/controller/controller.v``,
the netlist that the benches simulate. They print the figures below.

=====================================  ========  ==========================
Figure                                 Value     Output
=====================================  ========  ==========================
worst setup slack, both libraries      0.000 ns  ``setup_slack_ns``
worst hold slack, both libraries       0.240 ns  ``hold_slack_ns``
routing, antenna and electrical        0         ``violations``
violations
latch margin, RDEN and WREN, both      1.077 ns  ``latch_margin_ns``
libraries
run time, two cores                    1.0 min   ``flow_minutes``
=====================================  ========  ==========================

The four latch slacks were 1.077 ns (RDEN) and 1.097 ns (WREN) at the slow
library and 3.882 ns and 3.874 ns at the fast one. A timing check of the
same kind on the previous flow run, with an EN and WE set-up of 4.0 ns, gave
0.49 ns (RDEN) and 0.63 ns (WREN) at the slow library.

The figures come from ``make controller``, ``tclsh scripts/controller_flow.tcl``
and the ctrl_flow bench of ``make test``, which printed the same values. With
the present constraints the flow ran three times on the same inputs (one
build and two checks) and wrote the same final netlist every time, as it did
in four runs with the earlier EN and WE timing.

In the macro
------------

With the final netlist in the macro, the set-up bench at ss_cold (EN and WE
4.5 ns, ADDR and DIN 1.5 ns), the hold bench at ff_hot (1.0 ns) and the read
bench at every corner read 0 errors, in 64, 64 and 192 bits, in the sign-off
run of ``make test``. The read bench's figures at tt moved as below against
the earlier sign-off run with the synthesis netlist. The clock
tree switches in every cycle, which would explain the higher read energy, and
CLK now drives one clock buffer instead of the clock pins of seven registers,
which would explain the faster access. Neither cause was checked on its own.

==========================================  ==================  ===============
Figure at tt                                Synthesis netlist   Final netlist
==========================================  ==================  ===============
read access, clock to data                  0.871 ns            0.859 ns
read energy per access                      4.04 pJ             4.15 pJ
SAE fall ahead of the read word line        0.066 ns            0.101 ns
read word line fall ahead of precharge      0.340 ns            0.302 ns
write word line fall ahead of WDEN          0.386 ns            0.388 ns
write word line fall ahead of latch open    0.208 ns            0.212 ns
==========================================  ==================  ===============
