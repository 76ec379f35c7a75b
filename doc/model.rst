Macro model
===========

The macro model (``model/vanrow.sv``) is a real-number, timed SystemVerilog
description of Vanrow for logic simulation. It is the macro's timing view, in
place of a Liberty file. The controller is not modelled again: the model
instantiates ``controller`` from ``rtl/controller.sv`` unchanged, so RDEN,
WREN, RET and READY in the model are those of the RTL, and a change to the RTL
shows in every bench that uses the model. The core, the array and the
retention regulator are described by the equations below. The time unit is
1 ns with a precision of 1 ps.

The model runs in Icarus Verilog with ``-g2012`` and passes Verilator's lint
with ``--timing --timescale 1ns/1ps -Wno-COMBDLY``. The warning that is
switched off is raised by the non-blocking assignments in the controller's
enable latches, not by the model. It was run with Icarus 13.0 and Verilator
5.046.

Pins
----

The analog and supply pins are ports of type ``real``, which Icarus accepts on
module ports. They carry volts, except IREF, which carries amperes.

==========  =========  ======================================================
Pin         Direction  Use in the model
==========  =========  ======================================================
CLK         input      latches, access edges, controller clock
RST_N       input      controller reset; cuts a word line short in the high
                       phase, and in sleep starts the wake and the reset
                       checks
EN, WE      input      controller inputs
SLEEP       input      controller input
ADDR[3:0]   input      address latch
DIN[15:0]   input      data latch
DOUT[15:0]  output     read data
READY       output     the controller's READY
VREF        real       sets the regulated array supply in sleep
IREF        real       not used (see Array supply)
VDD         real       array supply in active mode
VSS         real       reference of the cell supply for retention
==========  =========  ======================================================

Access
------

The address and data latches are transparent while CLK is low and close at
the rising edge. At each rising edge the core acts on the enables as they
stand just before the edge, and only while RET is low, as the timing block
does:

* RDEN high: the addressed word is read and appears on DOUT after the access
  time,
* WREN high: DIN is written into the addressed word at the edge,
* both low: nothing changes.

A bit of DOUT reaches its new value by one of two paths in the sense column. A
stored one discharges the read bitline, which trips the sense inverter, and
the trip passes through the output latch, which is already open. A stored zero
leaves the bitline precharged and the sense node low, and a bit that held a
one falls as soon as SAE opens the latch onto that node. The model therefore
gives every bit the access of its own edge:

.. math::

   t_{ACC,R} = T_{CLK\_RWL} + T_{RWL\_TRIP} + T_{TRIP\_DOUT}

   t_{ACC,F} = T_{CLK\_SAE} + T_{SAE\_DOUT}

A bit that becomes 1 takes its value t_ACC,R after the edge and a bit that
becomes 0 takes it t_ACC,F after the edge. An unknown bit could come by
either path, so it is put out at the earlier of the two, and this is the time
meant wherever DOUT is said below to be X after the access time. With the
default parameters t_ACC,R is 0.844 ns and t_ACC,F is 0.873 ns.

DOUT holds its value through write and idle cycles until the next read, and
through sleep and wake, because the output latches stay on VDD. An access
presented while READY is low is refused. The controller keeps RDEN and WREN
low, so DOUT and the array hold.

Array supply
------------

The array supply VDDA is a real variable inside the model. When RET rises at
time :math:`t_{RET}`, VDDA settles towards the regulated level with a single
time constant:

.. math::

   V_{DDA}(t) = V_{S} + (V_{0} - V_{S})\, e^{-(t - t_{RET}) / \tau_{SLEEP}},
   \qquad V_{S} = V_{DDA\_SLEEP} + (V_{REF} - 1.0\ \mathrm{V})

:math:`V_{0}` is VDDA at the moment RET rises, which is VDD after a normal
active period. The regulator follows VREF at unity gain and its parameters
come from runs at VREF = 1.0 V, hence the second term, which is zero at the
nominal reference. When RET falls at :math:`t_{W}`, VDDA returns to VDD in
the same way with TAU_WAKE:

.. math::

   V_{DDA}(t) = V_{DD} + (V_{DDA}(t_{W}) - V_{DD})\, e^{-(t - t_{W}) / \tau_{WAKE}}

A change of VDD or VREF starts a new settling from the present value. At time
zero VDDA starts from 0 V and rises to VDD with TAU_WAKE, so the array starts
unknown, as it does at power-up. The equations are evaluated exactly at every
change of RET, VDD or VREF. Between changes, VDDA is updated and compared with
V_RETAIN every 1 ns until it is within 0.1 mV of its final value.

IREF is not used. VDDA_SLEEP and TAU_SLEEP come from runs with the nominal
100 nA, and the model does not scale them with the bias current.

Wake of the periphery
---------------------

In sleep the periphery's rail VDDP is switched off. After RET falls, the
power switch brings VDDP back and releases the isolation signal ISO, and
T_WAKE is the time from RET falling to ISO falling. RET falls at the edge
that samples SLEEP low, or at once when RST_N is asserted, because reset
clears it asynchronously. An access at a rising edge less than T_WAKE after
RET fell is not served:

* a read puts X on DOUT after the access time,
* a write stores X in the addressed word, or in every word if the address is
  unknown.

VDDP itself is not modelled, only the time. After a normal wake READY rises
four edges after RET falls (40 ns at 100 MHz), well past T_WAKE. After a
reset in sleep READY is high at once and the controller does not wait for
VDDP, so the reset itself is held to a stated low width and recovery (see
Timing checks). Both are far longer than T_WAKE, and a reset that meets them
never reaches the wake check. The model counts RET's first fall at power-up
as a wake too.

Timing checks
-------------

The model checks the set-up and hold of ADDR, DIN, EN and WE about the rising
edge of CLK, at the stated values (see Parameters). An input that moves less
than its set-up before the edge, or less than T_HOLD after it, spoils the
access of that edge. An input that moves exactly at the limit meets it. A
violation puts X on DOUT and on the words that the access reaches:

=====  ================================================================
Input  Effect of a violation
=====  ================================================================
ADDR   X on DOUT at a read, and in every word at a write
DIN    a write puts X in the addressed word
EN     the access may or may not happen, so DOUT and the addressed word
       are X (every word if ADDR is violated too)
WE     as EN, where EN is high at the edge
=====  ================================================================

EN and WE are checked only at edges where READY is high and RST_N is
released, because the controller's latch inputs ignore them otherwise. ADDR
and DIN are checked only for the access that uses them. A set-up violation
takes effect at the edge, so DOUT is X after the access time. A hold
violation takes effect when the input moves, so DOUT can be X before the
access time. The controller's RTL inside the model still sees the input at
the edge, so RDEN, WREN and READY are those of an ideal latch.

A reset in sleep, in which RST_N falls while RET is high, is checked
against the stated low width T_RESET_LOW and recovery T_RECOVERY. An access
is spoilt when

* its rising edge is less than T_RESET_LOW + T_RECOVERY after RST_N fell,
* it is at the first rising edge after RST_N rises, and the pulse was
  shorter than T_RESET_LOW,
* it is at the first rising edge after RST_N rises, and that edge is less
  than T_RECOVERY after the release.

A spoilt read puts X on DOUT after the access time, and a spoilt write stores
X in the addressed word, or in every word if the address is unknown. The
width and recovery are judged at the first edge after release whether an
access is made there or not. A short pulse therefore gives X at that edge
even when the clock stays stopped past the window, but an idle first edge
leaves later accesses to the window alone.

A reset while RET is low is not checked against these values, and neither is
SLEEP's set-up.

Every violation prints one line to the simulation log, for example::

   vanrow: set-up violation on ADDR[2] at 125.400 ns in top.sram: changed 1.400 ns before CLK rose, 1.500 ns required

The line gives the rule, the pin, the simulation time and the instance, and
ends with the interval found and the stated value. A bus is named by its bit
(``ADDR[2]``) where one bit moved and by its port (``DIN``) where several did.
Every line starts with ``vanrow:``, so ``grep '^vanrow:'`` finds them all.

===========  ================  ==========  ===============  ====================================
Rule         Parameter         Pins        Printed at       End of the line
===========  ================  ==========  ===============  ====================================
set-up       T_SETUP_ADDR_DIN  ADDR, DIN   rising edge      changed 1.400 ns before CLK rose,
                                                            1.500 ns required
set-up       T_SETUP_EN_WE     EN, WE      rising edge      changed 4.400 ns before CLK rose,
                                                            4.500 ns required
hold         T_HOLD            ADDR, DIN,  the input's      changed 0.900 ns after CLK rose,
                               EN, WE      move             1.000 ns required
reset width  T_RESET_LOW       RST_N       release of       low for 2.000 ns in sleep,
                                           RST_N            35.000 ns required
recovery     T_RECOVERY        RST_N       first rising     released 4.400 ns before CLK rose,
                                           edge after the   4.500 ns required
                                           release
===========  ================  ==========  ===============  ====================================

Set-up and hold lines are printed under exactly the conditions that put X in
the table above, so ADDR and DIN print nothing at an edge whose access does
not use them, and EN and WE nothing while READY or RST_N is low. At an edge,
each late port gives one line, with the interval of its last move. A hold line
is printed at each move inside T_HOLD, so an input that moves twice there
prints two. The reset width is judged at the release and the recovery at the
first edge after it, and both can be printed for one pulse. Later edges inside
the window of a short pulse give X without a further line. The wake check
prints nothing, because the controller keeps READY low past T_WAKE after a
wake, and a reset in sleep that reaches it has already broken its width or
recovery. The only exception is an access within T_WAKE of the first reset at
power-up, which gives X without a line.

The model counts its lines in ``violations`` and keeps the last one in
``last_violation``, which a bench can read by hierarchical reference.

Unknown values
--------------

The model puts X where the macro's output or content is not defined.

=====================================================  ==========================
Condition                                              Result
=====================================================  ==========================
read of a word that is unknown                         DOUT is X after the
                                                       access time
RST_N falls or RET rises while CLK is high in a write  the word written is X
RST_N falls or RET rises while CLK is high in a read   DOUT is X at once
RDEN or WREN unknown at a rising edge, or both high    the addressed word and
                                                       DOUT are X
address unknown at a write                             every word is X
VDDA - VSS below V_RETAIN                              every word is X; a write
                                                       in that state stores X
read less than T_WAKE after RET fell                   DOUT is X after the
                                                       access time
write less than T_WAKE after RET fell                  the word written is X
set-up or hold violated, or a reset in sleep too       see Timing checks
short or too close to the edge
=====================================================  ==========================

Reset clears the controller but never the array. A read that is still in
flight is cancelled by a later read or by a cut word line, so the last event
decides DOUT.

Parameters
----------

Every parameter can be overridden per instance, for example with
``defparam dut.T_RWL_TRIP = 0.412;``. The names and units below are fixed,
because benches set them by name. The defaults of the first eight are the
figures of the typical corner (tt, 1.8 V, 27 C) from ``signoff sim
signoff/vanrow.toml model_match --corner tt``, on the extracted array and the
schematic periphery, after the periphery was gated and the rising and the
falling access were split. T_WAKE comes from the wake run of the same bench
(10.04 ns at tt in that run, with ISO's release timed by the power switch's
MNS2, and 22.65 ns at ss_cold in ``signoff sim signoff/vanrow.toml wake_reset
--corner tt,ss_cold,ff_hot,sf_cold,fs_hot -j 2``, which measures the same edge).

================  ====  =======  ===================================================
Name              Unit  Default  Source
================  ====  =======  ===================================================
T_CLK_RWL         ns    0.3707   model_match, decoder and timing blocks, CLK pin to
                                 far-end RWL
T_RWL_TRIP        ns    0.2601   model_match, one column of the extracted array with
                                 its sense, RWL to sense trip
T_TRIP_DOUT       ns    0.2135   model_match, the same column run, sense trip to
                                 a rising DOUT
T_CLK_SAE         ns    0.4563   model_match, the run of T_CLK_RWL, CLK pin to SAE
T_SAE_DOUT        ns    0.4170   model_match, the column run, SAE to a falling DOUT
TAU_SLEEP         ns    12159    model_match, sleep-entry settling of the regulator
                                 with the array, 63% of the fall
TAU_WAKE          ns    5.59     model_match, the same run, VDDA's return to VDD
                                 after RET falls
VDDA_SLEEP        V     1.0058   model_match, sleep-entry settling of the regulator
                                 with the array, end value
V_RETAIN          V     0.85     hold_snm at a cell supply of 0.85 V (the retention
                                 stretch row), the lowest supply at which retention
                                 is shown
T_WAKE            ns    10.04    model_match, the periphery's wake from a collapsed
                                 VDDP, RET falling to ISO falling
T_SETUP_ADDR_DIN  ns    1.5      the datasheet's set-up of ADDR and DIN, held by the
                                 setup bench at ss_cold
T_SETUP_EN_WE     ns    4.5      the datasheet's set-up of EN and WE, held by the
                                 setup bench at ss_cold
T_HOLD            ns    1.0      the datasheet's hold of every input, held by the
                                 hold bench at ff_hot
T_RESET_LOW       ns    35.0     the datasheet's RST_N low width for a reset in
                                 sleep, held by the wake_reset bench on transistors
T_RECOVERY        ns    4.5      the datasheet's RST_N recovery for a reset in
                                 sleep, held by the wake_reset bench on transistors
================  ====  =======  ===================================================

The fall of VDDA after RET rises is a delay of about 4 us, while the OTA lifts
the pass device's gate, followed by a nearly linear ramp, so the first-order
settling matches it at its 63% point and at its end only.

The wake_reset bench holds RST_N low for 35 ns in sleep from a collapsed VDDP
and makes the first read 4.5 ns after its release, with the clock running,
and repeats the reset with SLEEP high and with the clock stopped.

V_RETAIN is the lowest supply at which the hold margin has been shown to be
positive, not a measured data-loss voltage. With the defaults VDDA never falls
below it, so the model never loses data in sleep.

Controller bench
----------------

``tb/ctrl_bench.sv`` runs the controller's RTL inside the model in Icarus at
100 MHz. ``scripts/ctrl_bench.tcl`` compiles ``rtl/controller.sv``,
``model/vanrow.sv`` and the bench into ``$SIGNOFF_DIR`` (or
``build/ctrl_bench``), runs it and prints three figures. It exits non-zero when
Icarus is missing, when compiling or simulating fails, or when a figure is
missing, printed twice or not a count. ``ctrl_bench.tcl report LOG`` reads a
saved log, and ``ctrl_bench.tcl run FILE...`` simulates other sources, for the
script tests.

===========  ==========================================================  =========
Figure       Meaning                                                     Limit
===========  ==========================================================  =========
failures     failed checks of every kind, including expected reads that  at most 0
             were never made and wrong violation lines
checks       comparisons of DOUT with an expected word, at reads and at  at least 32
             cycles in which DOUT must hold
reset_x      unknown or floating values on RDEN, WREN, RET and READY of  at most 0
             the controller and READY of the model, after the first
             reset
===========  ==========================================================  =========

Inputs change 2 ns after each rising edge. The bench keeps a reference array
and, for every read that it presents, appends the word and its expected value
to a list. At every rising edge at which the controller's RDEN is high, the
next entry is taken from the list and DOUT is compared with it 4.5 ns after
the edge. Where DOUT changes, its last change must fall at the later access of
the bits that change (t_ACC,R of a bit that becomes 1, t_ACC,F of one that
becomes 0) after the edge, within 1 ps. A read made with no entry waiting is a
failure, and every entry left at the end is a failure, so a read that never
happened is counted. In cycles with no read, DOUT is compared at the same
point with the word that it must hold, or with X where an access was spoilt.
Every comparison counts in checks, and every miss in failures.

The sequence is:

* a write and a read of every word with distinct data, then idle cycles with
  EN low (WE low and high), in which DOUT and the array must hold;
* sleep entry, with a read presented at the edge that samples SLEEP, which
  completes, and a write at the next edge, which is dropped;
* two cycles with the clock running under RET, then the clock stopped low
  while the inputs move. VDDA is checked at one time constant after RET rises
  and at eight, and DOUT must hold the word read at sleep entry through every
  access presented in sleep and in the wake count;
* wake, with an access presented at every edge of the wake count. RET and
  READY are checked at each edge, READY must rise at the fourth edge after
  SLEEP is sampled low and the first access is accepted at the fifth. VDDA
  must be back at VDD ten wake time constants later;
* a read of all 16 words after wake;
* a reset in the high phase of a write, after which that word reads X and the
  other fifteen read their data, then a reset with CLK low while the enable
  latch is open, after which the presented read is made at the next edge.
  Both are resets while awake, the second released 2 ns before the edge, so
  neither is held to the stated width and recovery;
* set-up and hold, with one input moved at the stated value and 0.1 ns inside
  it: ADDR's set-up and hold on a read and on a write, DIN's set-up and hold
  on a write, EN's on a read and WE's where a read turns into a write or back.
  Each case inside a limit must give X where Timing checks puts it, and each
  case at a limit must give the data. The words are read back after each
  group, all 16 where a violated address lost them. Two idle cycles, with
  ADDR and then DIN moved 0.1 ns inside their set-up, must print no line;
* reset in sleep, with the clock running and with it stopped low, and an
  access presented at the first edge after release. RST_N is held low for the
  stated 35 ns and released 4.5 ns before the edge, and the read must return
  the stored word. A 2 ns pulse released 4.5 ns before the edge must give X,
  and a write there must leave the word X. The window after a short pulse
  closes 33 ns after that edge, and the bench counts its idle cycles from the
  stated values, so the words are read back at the fourth edge after it.
  After the short pulse with the clock running and a read, a second read at
  the last edge inside the window must give X as well;
* the low width and the recovery of a reset in sleep, each at its stated
  value (data) and 0.1 ns inside it (X), with the other 0.1 ns longer than
  stated so that only the one limit is at stake. The words are read back
  after the group;
* March C- over all 16 words, with a solid and a checkerboard background.

A second instance of the model, with V_RETAIN set to 1.05 V, runs on the same
inputs. It must return the same data as the first before sleep and X for every
word after wake, which exercises the retention rule.

The violation lines of both instances are checked by their counts and last
lines after every set-up, hold, width and recovery case. A case inside a limit
must have added exactly one line to each instance, starting with its rule and
pin (for example ``vanrow: hold violation on EN at``), and a case at a limit
none. Further checks before the first case, between the groups and after
March C- find a line printed anywhere else. Each wrong count and each wrong
line counts in failures. The cases inside a limit name ADDR[0] (the address
moves between 2 and 3, 4 and 5, 6 and 7 or 8 and 9), DIN (several bits move),
EN, WE and RST_N. The short pulses give one reset width line each, and the
read at the last edge of the window adds none.

``tclsh scripts/ctrl_bench.tcl`` printed 0 failures, 339 checks and
reset_x 0, and each instance printed 15 violation lines. The planted fault
``tests/faults/logic_wake_early.patch`` ends the controller's wake count one
state early, so READY rises at the third edge after wake. Applied to a copy
of the RTL, the bench reported four failures: the READY check at the third
edge, and the write presented at the fourth edge, which is accepted and is
found by two later reads of that word and by the second instance. The fault
changed none of the violation lines.
