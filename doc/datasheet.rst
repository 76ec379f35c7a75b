Vanrow datasheet
================

Vanrow is a 256-bit static RAM macro, 16 words of 16 bits, for a low-power
microcontroller in SKY130. Its 8T cell has a differential write port and a
decoupled read port, so a read never disturbs the stored value and the cell
keeps its data at a regulated 1.0 V in sleep. A read, a write or an idle
cycle is chosen at every rising clock edge, and the read data follows the
same edge. An on-macro regulator supplies the array in sleep from an external
1.0 V reference and a 100 nA bias current.

Pins
----

==========  =========  ==========================================================
Pin         Direction  Function
==========  =========  ==========================================================
CLK         input      clock, up to 100 MHz, 50% duty; may stop low in sleep
RST_N       input      asynchronous reset, active low; leaves the macro active and idle; ends a sleep
EN          input      access enable, set up before CLK rises
WE          input      write select (1 write, 0 read), set up before CLK rises
ADDR[3:0]   input      word address, set up before CLK rises
DIN[15:0]   input      write data, set up before CLK rises
DOUT[15:0]  output     read data, valid t_ACC after CLK rises, held until the next read, sleep included
SLEEP       input      retention request, sampled at CLK rising
READY       output     low in sleep and for four cycles after wake; EN is ignored while low; it does not cover power-up (Operation)
VREF        input      1.0 V reference for the retention regulator
IREF        input      100 nA bias current, sourced into the pin
VDD, VSS    supply     1.35 to 1.95 V
==========  =========  ==========================================================

Operating conditions
--------------------

=====================  ==================  ========================
Parameter              Range               Corners run
=====================  ==================  ========================
VDD                    1.35 to 1.95 V      1.35, 1.8 and 1.95 V
Junction temperature   -40 to 125 C        -40, 27 and 125 C
VREF                   1.0 V               1.0 V
IREF                   100 nA              100 nA
Clock                  10 ns period, 50%   10 ns
=====================  ==================  ========================

The corners are tt (typical, 1.8 V, 27 C), ss_cold (slow, 1.35 V, -40 C,
high resistance and capacitance), ff_hot (fast, 1.95 V, 125 C, low resistance
and capacitance), sf_cold (slow NMOS and fast PMOS, 1.35 V, -40 C) and fs_hot
(fast NMOS and slow PMOS, 1.35 V, 125 C).

Operation
---------

Every access is set up before a rising edge of CLK and happens in the high
phase that follows. ADDR, DIN, EN and WE pass through latches that are
transparent while CLK is low and close at the rising edge, so they may change
again once the hold time has passed. A read (EN high, WE low) puts the
addressed word on DOUT t_ACC after the edge, and DOUT holds it until the next
read. A write (EN and WE high) stores DIN in the addressed word during the
high phase. A cycle with EN low is idle, and leaves DOUT and the array as they
were.

::

                   read A          write B         idle
        CLK      _____/"""""""\_______/"""""""\_______/"""""""\__________
        ADDR     =X= A ==X========X= B ==X===============================
        EN       _/"""""""""""""""""""""""""""""""\______________________
        WE       _________________/"""""""""""""""\______________________
        DIN      =================X= B ==X===============================
        DOUT     === old =X======= A ====================================
                      |<->| t_ACC

Inputs must be settled t_S before the rising edge and held t_H after it.

SLEEP is sampled at each rising edge. The access presented at the edge that
first samples SLEEP high completes, and READY falls at that edge. RET rises
one edge later. From then on the word lines stay low, the read bitlines
float, the regulator takes the array supply VDDA down to 1.0 V, the headers
cut the periphery's supply VDDP from VDD and the clock may stop low. ISO holds
the word lines low through their clamps, and holds the local clock, the sense
enable and WDEN low, while VDDP is down. The address and data latches need no
holding, because the pins reach only transistor gates inside them.
DOUT keeps the word read last before the sleep, through the sleep and the
wake, until the next read: its output latches and drivers stay on VDD.

The first edge that samples SLEEP low starts the wake. RET falls, a weak
header brings VDDP back, the main header follows once VDDP is near VDD, and
ISO is released after it; VDDA returns to VDD, and READY rises four edges
later. EN is ignored while READY is low, and an access presented then is
refused with DOUT held. ADDR, DIN, EN and WE may stay at either level through
the sleep.

::

    edge        0         1                      W        W+1  ...  W+4      W+5
    CLK      __/"\_/"\_/"\_/"\__ (stopped low) __/"\_/"\_/"\_/"\_/"\_/"\_/"\_
    SLEEP    __/""""""""""""""""""""""""""""""""\______________________________
    READY    """\_________________________________________________/""""""""""""
    RET      ____________/"""""""""""""""""""""""\_____________________________
    VDDA     """"""""""""""\___ 1.0 V ____________/""""""""""""""""""""""""""""
    VDDP     """"""""""""""\___ decays ___________/""""""""""""""""""""""""""""
    ISO      ____________/""""""""""""""""""""""""""""\________________________
    DOUT     == last read ======================================================
                                                                   first access

Reset leaves the macro active and idle with READY high, and never clears the
array. At power-up VDDA follows VDD through the regulator's pass device, whose
gate only a weak pull-down discharges, so VDDA lags a fast supply ramp. Reads
made soon after RST_N rises following a fast ramp fail at ss_cold and sf_cold,
and READY does not show it. Every bench holds VDD at its level from the start,
and the macro benches start awake with VDDA at VDD, so power-up is not
simulated and no wait after it is stated. DOUT is not reset and keeps the last
word read. A reset while the macro sleeps also ends the sleep at once: RET
falls when RST_N falls, and the power switch brings VDDP back and releases ISO
without a clock edge. The periphery then needs its wake time before an access,
so RST_N must stay low for at least t_RSTL and rise at least t_REC before the
edge of the first access, with the clock running or stopped.

SLEEP is sampled again from the first edge after RST_N rises. With SLEEP low
there, the macro stays awake and that edge may carry an access. With SLEEP
still high, the first edge drops READY and the second raises RET again, so
the macro goes back to sleep two edges after the release and the wake that
the reset started is cut short. The array and DOUT keep their data through
it, and the next wake, by an edge that samples SLEEP low or by another
reset, is an ordinary one. The controller acts in the same way whether the
clock runs or stops through the reset, since it ignores every edge while
RST_N is low.

::

                 sleeping           |<---- t_RSTL ---->|<-t_REC->|
    RST_N    """"""""""""""""""""""""\__________________/""""""""""""""""""""
    RET      """"""""""""""""""""""""\_______________________________________
    VDDP     ___ decayed ____________/"""""""""""""""""""""""""""""""""""""""
    ISO      """"""""""""""""""""""""""""""""""\_____________________________
    CLK      ____________ stopped or running _______________________/"""\____
    EN       _______________________________________________________/"""""\__
                                                               first access

Specification
-------------

Every row of the specification and of the project's own rows is held at the
corners listed in ``signoff/vanrow.toml`` by ``signoff run``, which ``make
test`` calls. The figures below come from one such run on this project's
build machine (``make test``, which ran ``signoff run signoff/vanrow.toml -j
6``), unless the row names another run. Source gives what was simulated:
*extracted* is the array_core extracted from its layout (capacitance only)
with the periphery, regulator and controller netlist at transistor level from
their schematics; *extracted cell* is the bit cell extracted from its layout;
*model* is the real-number model in Icarus; *flow* is the stock OpenROAD
flow's timing of the routed controller with the kit's Liberty.

The table is the specification table (``spec/table.md``) of the sign-off
run of the previous release of this design, at commit 2347237, with the
source and the bench added. Since then the regulator's RET and enable
inverters and its gate pull-down were lengthened, the local clock driver was
widened, the precharge is released from CK1 ahead of the word line, and
sense_sleep and wake_reset were rebuilt, so the rows below that these touch
have moved. The figures that replace them are in the sections that follow,
each with its run: the read access, energy and separations (Timing, Energy
and current), the sleep current and the sense columns in sleep (Energy and
current), and the resets in sleep (Timing). Every row that those runs
hold is met, the read access with the periphery gated among them, which the
table's run gave as 2.618 ns against its 2.6 ns. The clean-clone run of
``.ci/run`` at commit f863d57, on the design and benches as they stand, met
all 64 rows (README, Results, gives its figures), and the figures below are
from it unless they name another run. The stretch rows are
printed and gate nothing. The row on the array's word lines during the wake
was corrected after that run, because its first form also counted the
replica row, which fires at every clock edge once RET is low (1.36 to 1.95 V
in the run); its figure is from ``signoff sim signoff/vanrow.toml
sleep_entry --corner ff_hot --at iload=20u``.

.. list-table::
   :header-rows: 1
   :widths: 40 14 10 8 16 12 12

   * - Row
     - Limit
     - Figure
     - Unit
     - Worst at
     - Source
     - Bench
   * - Clock-to-data read access
     - at most 5
     - 2.6177
     - ns
     - ss_cold
     - extracted
     - read_write
   * - Clock-to-data read access, stretch goal
     - at most 3.5
     - 2.6177
     - ns
     - ss_cold
     - extracted
     - read_write
   * - Read energy per access
     - at most 8
     - 4.3922
     - pJ
     - tt
     - extracted
     - read_write
   * - Checkerboard and inverse, words 0, 1, 14 and 15: bit errors
     - at most 0
     - 0
     - bits
     - tt
     - extracted
     - read_write
   * - Checkerboard and inverse, words 0, 1, 14 and 15: bits read
     - at least 128
     - 192
     - bits
     - tt
     - extracted
     - read_write
   * - Checkerboard and inverse, all 16 words: bit errors
     - at most 0
     - 0
     - bits
     - tt
     - extracted
     - read_write_all
   * - Checkerboard and inverse, all 16 words: bits read
     - at least 512
     - 768
     - bits
     - tt
     - extracted
     - read_write_all
   * - Hold noise margin at 0.93 V cell supply, mean - 3 sigma
     - at least 100
     - 191.99
     - mV
     - sf_cold vdd=0.93, 3sigma of 50 samples
     - extracted cell
     - hold_snm
   * - Hold noise margin at 0.85 V cell supply, mean - 3 sigma, stretch goal
     - at least 0
     - 161.6
     - mV
     - sf_cold vdd=0.85, 3sigma of 50 samples
     - extracted cell
     - hold_snm
   * - Write margin, bit-line sweep, mean - 3 sigma
     - at least 150
     - 292.32
     - mV
     - ss_cold, 3sigma of 50 samples
     - extracted cell
     - write_margin
   * - Sleep current of the array and the regulator
     - at most 20
     - 1.895
     - uA
     - ff_hot
     - extracted
     - retention
   * - Retention regulator output
     - at least 0.93, at most 1.07
     - 1.0105
     - V
     - ff_hot iload=10n
     - extracted
     - regulator
   * - Retention regulator phase margin, Tian injection at the pass-device gate
     - at least 45
     - 59.489
     - deg
     - sf_cold iload=10n
     - extracted
     - regulator
   * - Array supply at the end of the sleep-entry run
     - at least 0.93, at most 1.07
     - 1.0105
     - V
     - ff_hot iload=10n
     - extracted
     - sleep_entry
   * - Lowest array supply after sleep entry
     - at least 0.93
     - 0.96487
     - V
     - tt iload=10n
     - extracted
     - sleep_entry
   * - Model read access against the transistors, absolute difference
     - at most 15
     - 6.632
     - %
     - ss_cold
     - model against extracted
     - model_match
   * - Controller bench around the model: failed checks
     - at most 0
     - 0
     - 
     - tt
     - model
     - ctrl_bench
   * - Controller bench around the model: read checks made
     - at least 32
     - 339
     - 
     - tt
     - model
     - ctrl_bench
   * - Controller outputs unknown after reset
     - at most 0
     - 0
     - 
     - tt
     - model
     - ctrl_bench
   * - Controller setup slack at 100 MHz, slow and fast libraries, 5% derate
     - at least 0
     - 0
     - ns
     - tt
     - flow
     - ctrl_flow
   * - Controller hold slack, slow and fast libraries, 5% derate
     - at least 0
     - 0.24
     - ns
     - tt
     - flow
     - ctrl_flow
   * - Controller routing and DRC violations
     - at most 0
     - 0
     - 
     - tt
     - flow
     - ctrl_flow
   * - Bit errors reading all 16 words from the first edge after a reset from a collapsed VDDP
     - at most 0
     - 0
     - bits
     - ss_cold
     - extracted
     - wake_reset
   * - Bits read after the reset from a collapsed VDDP
     - at least 256
     - 272
     - bits
     - ss_cold
     - extracted
     - wake_reset
   * - VDDP from 0 V to within 50 mV of VDD after RET falls
     - at most 20
     - 7.4817
     - ns
     - ss_cold
     - extracted
     - wake_reset
   * - Largest fall of VDDP below VDD through the reads after the reset
     - at most 50
     - 15.227
     - mV
     - ss_cold
     - extracted
     - wake_reset
   * - Peak current into the macro while VDDP and VDDA come back, as a share of its peak in the reads
     - at most 1
     - 0.7231
     - 
     - ss_cold
     - extracted
     - wake_reset
   * - Zeros read through a 15 us clock high phase with 15 leaking cells on each bitline
     - at most 0
     - 0
     - bits
     - ff_hot
     - extracted
     - read_hold
   * - SAE falls ahead of the read word line
     - at least 0
     - 0.0564
     - ns
     - ff_hot
     - extracted
     - read_write
   * - The read word line falls ahead of the precharge
     - at least 0
     - 0.6146
     - ns
     - ff_hot
     - extracted
     - read_write
   * - The write word line falls ahead of WDEN
     - at least 0
     - 0.3004
     - ns
     - ff_hot
     - extracted
     - read_write
   * - The write word line falls ahead of the latches reopening
     - at least 0
     - 0.1795
     - ns
     - ff_hot
     - extracted
     - read_write
   * - Lowest PRE_N in sleep, as a share of VDD
     - at least 0.9
     - 0.99615
     - 
     - tt iload=10n
     - extracted
     - sleep_entry
   * - Highest read word line in sleep, the replica row's included
     - at most 0.1
     - 0.00067035
     - V
     - ff_hot iload=20u
     - extracted
     - sleep_entry
   * - Highest write word line in sleep
     - at most 0.1
     - 0.00069505
     - V
     - ff_hot iload=20u
     - extracted
     - sleep_entry
   * - Bits of word 6 read after wake changed by writes of inverted data presented under RET
     - at most 0
     - 0
     - bits
     - tt iload=10n
     - extracted
     - sleep_entry
   * - Bit errors with ADDR and DIN changing 1.5 ns and EN and WE 4.5 ns before the rising edge
     - at most 0
     - 0
     - bits
     - ss_cold
     - extracted
     - setup
   * - Bits read at the stated set-up
     - at least 64
     - 64
     - bits
     - ss_cold
     - extracted
     - setup
   * - Bit errors with ADDR, DIN, EN and WE changing 1.0 ns after the rising edge
     - at most 0
     - 0
     - bits
     - ff_hot
     - extracted
     - hold
   * - Bits read at the stated hold
     - at least 64
     - 64
     - bits
     - ff_hot
     - extracted
     - hold
   * - Bit errors reading all 16 words after sleep and wake
     - at most 0
     - 0
     - bits
     - tt iload=10n
     - extracted
     - sleep_entry
   * - Bits read after sleep and wake
     - at least 256
     - 272
     - bits
     - tt iload=10n
     - extracted
     - sleep_entry
   * - Whole macro in sleep with the clock stopped: core, regulator and controller on the VDD pin, and IREF
     - at most 5
     - 1.9654
     - uA
     - ff_hot
     - extracted
     - retention
   * - Whole macro in sleep with the clock stopped and ADDR, DIN, EN and WE held at VDD
     - at most 5
     - 1.9646
     - uA
     - ff_hot
     - extracted
     - retention_pins_high
   * - Array supply over the last microsecond of the retention run
     - at least 0.93, at most 1.07
     - 1.0109
     - V
     - ff_hot
     - extracted
     - retention
   * - Smallest abs(V(Q) - V(QB)) over the array in the regulator bench
     - at least 0.8
     - 0.99216
     - V
     - sf_cold iload=20u
     - extracted
     - regulator
   * - Retention regulator output, every mismatch sample
     - at least 0.93, at most 1.07
     - 1.0297
     - V
     - ff_hot iload=10n sample 18
     - extracted
     - regulator
   * - Retention regulator phase margin, every mismatch sample
     - at least 45
     - 55.022
     - deg
     - sf_cold iload=10n sample 2
     - extracted
     - regulator
   * - Smallest abs(V(Q) - V(QB)) over the array, every mismatch sample
     - at least 0.8
     - 0.97618
     - V
     - sf_cold iload=20u sample 2
     - extracted
     - regulator
   * - Controller margin from the enable latches to RDEN and WREN at the stated EN and WE set-up, slow and fast libraries, 5% derate
     - at least 0
     - 1.077
     - ns
     - tt
     - flow
     - ctrl_flow
   * - Largest fall of VDDP below VDD through the reads and writes
     - at most 50
     - 27.247
     - mV
     - ff_hot
     - extracted
     - read_write
   * - Read access, clock to data, with the periphery behind its headers
     - at most 2.6
     - 2.6177
     - ns
     - ss_cold
     - extracted
     - read_write
   * - DOUT bits that differ from the word read at the edge that samples SLEEP, through the sleep and the wake
     - at most 0
     - 0
     - bits
     - tt iload=10n
     - extracted
     - sleep_entry
   * - VDDP back within 50 mV of VDD after the wake edge
     - at most 20
     - 7.49
     - ns
     - fs_hot iload=10n
     - extracted
     - sleep_entry
   * - Largest fall of VDDP below VDD from READY on
     - at most 50
     - 25.491
     - mV
     - ff_hot iload=10n
     - extracted
     - sleep_entry
   * - Highest read or write word line of the array from the wake edge until READY rises
     - at most 0.1
     - 0.0116
     - V
     - ff_hot iload=20u (separate run, see above)
     - extracted
     - sleep_entry
   * - Peak current into the macro at the wake, as a share of its peak in the reads that follow
     - at most 1
     - 0.89902
     - 
     - sf_cold iload=20u
     - extracted
     - sleep_entry
   * - Largest VDD current of two sense columns, one holding 0 and one 1 on DOUT, and their power switch in sleep, read bitline swept from VSS to VDD
     - at most 50
     - 4.1207
     - nA
     - ff_hot
     - extracted
     - sense_sleep

Timing
------

Set-up and hold are given from the rising edge of CLK at the pins. The
set-up and hold benches write words 5 and 10 and read them back with every
input moving between accesses, and count errors in 64 bits. Each corner below
read without error. The set-up at ss_cold and the hold at ff_hot are rows
of the sign-off run. The other two were run for this datasheet alone
(``signoff sim signoff/vanrow.toml setup --corner ff_hot`` and ``hold
--corner ss_cold``).

==========================================  ===========  ===========
Parameter                                   ss_cold      ff_hot
==========================================  ===========  ===========
t_S, ADDR and DIN set-up                    1.5 ns       1.5 ns
t_S, EN, WE, SLEEP and RST_N set-up         4.5 ns       4.5 ns
t_H, hold of every input                    1.0 ns       1.0 ns
t_RSTL, RST_N low in sleep                  35 ns        35 ns
t_REC, RST_N high before the first access   4.5 ns       4.5 ns
after a reset in sleep
t_ACC, clock to data, DOUT into 20 fF and   2.46 ns      0.65 ns
a kit buffer input
minimum clock period                        10 ns        10 ns
==========================================  ===========  ===========

The set-up of ADDR and DIN is set by the macro's own latches, which read
without error down to 0.3 ns after the edge at ss_cold, and that of EN and WE
by the controller's enable latches. The stock flow times the controller at
these values with a margin of 1.08 ns from the enable latches to the core at
the slow library (ctrl_flow). Set-up and hold come from a sweep with margin
(bench notes, Set-up and hold). The clock period of every bench is 10 ns
(100 MHz), and no shorter period was run, so 10 ns is the minimum stated.
SLEEP and RST_N are timed at the same set-up and hold by the flow. The sleep
benches change SLEEP 1 ns after the edge, so their set-up is 9 ns on
transistors.
The access at the other corners is 0.83 ns (tt), 2.28 ns (sf_cold) and
1.54 ns (fs_hot), inside the project's 2.6 ns bound for the gated
periphery. These access figures come from read_write in a clean-clone run
of ``.ci/run`` at commit f863d57 (``make test``, ``signoff run
signoff/vanrow.toml -j 6``). On a read the precharge is released through
PRE_N before the selected word line reaches 10% of VDD, by 25 ps at ff_hot,
39 ps at tt, 71 ps at sf_cold, 109 ps at fs_hot and 156 ps at ss_cold in the
same run (read_precharge_before_wordline).

A reset in sleep ends the sleep at once, and the controller raises READY
without waiting for the periphery. t_RSTL covers the periphery's wake: ISO
is released at most 22.8 ns after RET from a collapsed VDDP (T_WAKE from
model_match's wake run at ss_cold). The model checks t_RSTL and t_REC, with
the clock running and stopped, in the controller bench.

wake_reset runs resets in sleep on transistors at every corner, each from
the state that the macro's own sleep entry leaves, with VDDP collapsed by a
bench device in place of a long sleep's leakage and then left to float
(bench notes, Resets in sleep). Its first reset has SLEEP low and the
clock running. RST_N is low for exactly t_RSTL and rises t_REC before the
first read, and all 16 words read without error from that edge, the word of
ones first. The figures below are from ``signoff sim signoff/vanrow.toml
wake_reset --corner tt,ss_cold,ff_hot,sf_cold,fs_hot -j 5``, on the design
as it stands, with the extracted array_core and the periphery on the
schematic; in the clean-clone run of ``.ci/run`` at f863d57 every
wake_reset row had the same worst figure, and the same least one over the
five corners, as this table. Every corner read 272 bits without error. Times are from RET's
fall, which follows RST_N's by 0.55 to 3.13 ns.

==========  =========  =========  ===========  =========  ==========  ==========  =========
Corner      VDDP at    VDDA at    VDDP within  ISO        Highest     VDDP droop  Wake peak
            reset (V)  reset (V)  50 mV of     released   array word  in reads    over read
                                  VDD (ns)     (ns)       line (mV)   (mV)        peak
==========  =========  =========  ===========  =========  ==========  ==========  =========
tt          0.226      1.0058     3.35         9.86       6.8         22.0        0.463
ss_cold     0.195      1.0033     8.42         22.54      2.7         16.4        0.634
ff_hot      0.150      1.0106     3.05         9.47       10.3        26.2        0.691
sf_cold     0.192      1.0041     7.67         20.90      2.2         16.6        0.845
fs_hot      0.154      1.0065     6.49         19.20      7.1         14.1        0.358
==========  =========  =========  ===========  =========  ==========  ==========  =========

With the regulator's gate pull-down MPD at 1.5 um the wake's peak was 1.060
of the reads' peak at ss_cold (Core failures, Wake peak above a read's after
a reset in sleep at ss_cold). At 3 um VDDA recharges more slowly: at the first
read after the reset it is 1.167 V at ss_cold, and the reads after the
reset took at most 2.63 ns there, within the specification's 5 ns read
access but above the 2.46 ns of reads in steady operation.

The second reset has SLEEP high and the clock stopped. RST_N is low for
t_RSTL and the clock restarts t_REC after its release. ISO is released while
RST_N is still low, and the controller raises RET again at the second edge,
47.7 to 49.3 ns after it fell, so the headers turn off and ISO rises again
within 1.02 ns at every corner. No array word line rises above 14.4 mV
from that reset to the next read, and DOUT keeps the last word read. A third
reset, with the clock stopped and SLEEP low at its release, then wakes the
macro from the VDDP that the cut-short wake left, and word 10 reads without
error t_REC after it. The peak current from the second reset to the third
is at most 0.827 of the reads' peak (sf_cold). At tt, ss_cold and sf_cold the
headers turn off with VDDP up to 57 mV above VDD, where it floats until the
third reset.

==========  =========  ===========  =========  ========  ==========  ==========  =========  =========  ==========
Corner      VDDP at    VDDP within  ISO        RET low   ISO high    Highest     Peak over  VDDP at    ISO
            reset (V)  50 mV of     released   (ns)      again       array word  read peak  third      released
                       VDD (ns)     (ns)                 after RET   line (mV)              reset (V)  after third
                                                         (ns)                                          reset (ns)
==========  =========  ===========  =========  ========  ==========  ==========  =========  =========  ==========
tt          0.062      3.35         9.88       49.15     0.37        5.8         0.545      1.857      9.02
ss_cold     0.050      8.39         21.42      48.89     1.02        2.0         0.628      1.402      20.16
ff_hot      0.060      2.92         9.21       49.28     0.31        14.4        0.733      1.778      8.69
sf_cold     0.050      7.89         21.31      47.68     0.93        2.5         0.827      1.399      18.70
fs_hot      0.039      6.39         18.51      49.03     0.70        8.0         0.470      1.338      17.85
==========  =========  ===========  =========  ========  ==========  ==========  =========  =========  ==========

Energy and current
------------------

Read and write energy are the energy drawn from the VDD pin (core,
regulator and controller) over a 10 ns cycle, averaged over the 13 reads and
the 13 writes of read_write, in the clean-clone run at f863d57. The read
energy row is held at tt.

==========  ================  =================
Corner      Read energy (pJ)  Write energy (pJ)
==========  ================  =================
tt          4.38              4.94
ss_cold     2.28              2.47
ff_hot      6.31              6.96
sf_cold     2.20              2.39
fs_hot      2.63              3.25
==========  ================  =================

In sleep the headers cut the periphery's supply, and the whole macro draws
1.756 uA at ff_hot from its VDD pin and IREF (project row sleep_vdd_current,
at most 5 uA), and 1.755 uA with ADDR, DIN, EN and WE held at VDD through
the sleep (sleep_pins_high_current, ``signoff sim signoff/vanrow.toml
retention_pins_high --corner ff_hot``). The retention runs below give the
parts at every corner, 20 us into a sleep with the clock stopped low, from
``signoff sim signoff/vanrow.toml retention --corner
tt,ss_cold,ff_hot,sf_cold,fs_hot`` (schematic periphery, extracted array);
the sign-off run holds the ff_hot figure. The array and
the regulator draw from the regulator's supply and IREF, the controller from
its own supply, and the core's VDD carries the always-on strip (output
latches, DOUT drivers, ISO and RET drivers, word-line clamps), the headers
and what the gated periphery still leaks through them. The macro's VDD pin
carries all of it.

==========  =================  ==============  ==============  ==============
Corner      Array and          Controller      Core VDD (uA)   Whole macro
            regulator (uA)     (uA)                            (uA)
==========  =================  ==============  ==============  ==============
tt          1.704              0.0004          0.0041          1.709
ss_cold     1.694              0.0007          0.0008          1.695
ff_hot      1.685              0.0397          0.0306          1.756
sf_cold     1.404              0.0002          0.0008          1.405
fs_hot      1.788              0.0186          0.0233          1.830
==========  =================  ==============  ==============  ==============

With the clock stopped low outside sleep (RET low, precharge on, the last word
read on DOUT) the periphery stays on VDDP behind headers that are on, so its
leakage is drawn in full, and the PRE_N driver's pull-up (3 / 0.15 um, off
while precharge is on) leaks with it. The idle bench reads word 5, stops the
clock low and averages the current over the 20th microsecond
(``signoff sim benches/datasheet.toml idle --corner tt,ff_hot``, run by
``make datasheet-runs``, outside CI). The run was made before the local
clock driver was widened (its PMOS from 8 to 12 um, on VDDP) and the
precharge pair MPPC and MPPR was added on VDD, and it has not been repeated
since. The wider driver adds 4 um of minimum-length PMOS, which by the
leakage figures of the core notes adds about 0.5 uA at ff_hot:

==========  ==================  ==============  ==============  ==============
Corner      Array through the   Controller      Core VDD (uA)   Whole macro
            pass device, and                                    (uA)
            IREF (uA)
==========  ==================  ==============  ==============  ==============
tt          0.114               0.0003          0.044           0.159
ff_hot      0.278               0.040           34.4            34.7
==========  ==================  ==============  ==============  ==============

At ff_hot the macro therefore draws about 20 times less in sleep than idle
with the clock stopped, for a wake of about 40 ns (READY after four edges).
At tt the order is reversed. The periphery leaks little there, and idle
draws 0.16 uA against about 1.7 uA in sleep, most of which is the
regulator's bias and bleeder. Sleep pays where the die is hot or fast.

Retention regulator
-------------------

The regulator holds VDDA at 0.9916 to 1.0105 V over every corner and loads
of 10 nA, 1 uA and 20 uA, with a phase margin of at least 59.5 deg (sf_cold,
10 nA) by Tian's injection at the pass-device gate. Over 20 fixed-seed
mismatch samples at ff_hot and sf_cold, 10 nA and 20 uA, VDDA stays within
0.9761 to 1.0298 V and the phase margin at sf_cold and 10 nA at or above
55.0 deg.

==========  =============  =============  ===============  ==============
Corner      VDDA at 10 nA  VDDA at 20 uA  Phase margin     TAU_SLEEP
            (V)            (V)            at 10 nA (deg)   (us)
==========  =============  =============  ===============  ==============
tt          1.0058         0.9970         61.1             12.2
ss_cold     1.0032         0.9963         62.8             5.86
ff_hot      1.0105         0.9974         65.9             13.8
sf_cold     1.0040         0.9916         59.5             5.97
fs_hot      1.0065         0.9952         66.4             8.00
==========  =============  =============  ===============  ==============

At sleep entry VDDA stays near VDD for a few microseconds while the OTA
lifts the pass device's gate, then falls through the bleeder. TAU_SLEEP is
the time from RET rising to 63% of the fall, from the model_match run at each
corner, with no load but the array. VDDA's lowest value in sleep is 0.965 V
(tt, 10 nA, sleep_entry), so it settles without falling below the row's
0.93 V.

On wake, RET falls at the first edge that samples SLEEP low. The pass
device's gate is pulled to VSS through a long pull-down (3 um), so VDDA
returns to VDD over tens of nanoseconds. The weak header brings VDDP back
within 50 mV of VDD 7.66 ns after the wake edge at the latest (fs_hot), the
main header follows, and ISO is released after it. The wake's peak current
into the macro is at most 0.853 of the peak in the reads that follow at the
same corner (sf_cold, 20 uA). READY rises 40.5 to 42.3 ns after
the wake edge, four cycles at 100 MHz. All 16 words read back without error
after a 50 us sleep, and DOUT keeps the word read at the edge that samples
SLEEP through the sleep and the wake (0 bits changed). No word line of the
array rises above 12.1 mV from the wake edge until READY (ff_hot); the
replica row fires at every edge once RET is low, by design. These figures
are from sleep_entry in the clean-clone run of ``.ci/run`` at f863d57, at
every corner and load. The sleeps left VDDP at 1.19 V (sf_cold) to 1.47 V
(tt) at the cold corners and tt, and at about 0.19 V at the hot corners, so
every one of its wakes was measured. The wake after a reset in sleep from a
collapsed VDDP is in the Timing section.

Cell margins
------------

The margins are taken on the bit cell extracted from its layout, with 50
fixed-seed mismatch samples at each corner. The hold margin is the side of
the largest square in the smaller lobe of the butterfly with both word lines
low. The write margin is the write bitline voltage at which a cell storing 1
flips, with WWL and WBLB at VDD. The statistics are from
``scripts/margin_stats.tcl`` on the sample runs of the sign-off run, with the
sample standard deviation, and its mean minus three sigma agrees with the
sign-off rows.

===========  ========  =========  ==========  ============  ============
Margin       Corner    Mean (mV)  Sigma (mV)  Mean - 3      Least
                                              sigma (mV)    sample (mV)
===========  ========  =========  ==========  ============  ============
hold, 0.93   tt        350.7      23.0        281.7         274.9
hold, 0.93   ss_cold   353.7      17.6        301.0         287.8
hold, 0.93   ff_hot    344.5      21.1        281.1         273.8
hold, 0.93   sf_cold   256.9      21.6        192.0         184.0
hold, 0.93   fs_hot    375.7      12.7        337.7         343.1
hold, 0.85   sf_cold   216.8      18.4        161.6         150.7
write        ss_cold   443.6      50.4        292.3         335.5
===========  ========  =========  ==========  ============  ============

The hold margin at 0.85 V is lowest at sf_cold too. The other corners at
0.85 V give at least 251 mV of mean minus three sigma.

Model
-----

``model/vanrow.sv`` is a real-number, timed SystemVerilog model of the
macro for chip simulation (model notes). It contains the controller's RTL,
puts a rising DOUT bit out T_CLK_RWL + T_RWL_TRIP + T_TRIP_DOUT and a falling
one T_CLK_SAE + T_SAE_DOUT after CLK rises, models VDDA through sleep as a
first-order settling, and puts X on DOUT or in the array wherever the macro's
data is not defined. Its parameters are set per corner from the model_match
block runs below, and the model's rising and falling access each agree with
the same edge of a read of the macro on transistors within 6.6% at every
corner (the error column is the larger of the two). T_WAKE is RET's fall to
ISO's fall from a collapsed VDDP. The figures are from model_match in the
clean-clone run of ``.ci/run`` at commit f863d57, on the design as it
stands.

==========  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======
Corner      CLK to  RWL to  trip    CLK to  SAE to  T_WAKE  Model   Model   Trans.  Trans.  Error
            RWL     trip    to      SAE     DOUT    (ns)    rise    fall    rise    fall    (%)
            (ns)    (ns)    DOUT    (ns)    (ns)            (ns)    (ns)    (ns)    (ns)
                            (ns)
==========  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======
tt          0.319   0.260   0.214   0.398   0.417   10.05   0.793   0.815   0.803   0.799   2.00
ss_cold     0.905   0.696   0.855   1.191   1.432   22.80   2.457   2.623   2.450   2.461   6.59
ff_hot      0.264   0.196   0.165   0.328   0.326   9.61    0.625   0.654   0.631   0.640   2.22
sf_cold     0.833   0.515   0.925   1.168   1.160   21.54   2.273   2.328   2.270   2.228   4.47
fs_hot      0.555   0.520   0.407   0.656   0.840   19.75   1.482   1.496   1.495   1.473   1.56
==========  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======

The transistor access here is that of model_match's own 65 ns read with a
20 ps step, which differs from read_write's figure (0.1 ns step) by a few
tens of picoseconds. The falling access is the one that follows SAE. The
column run drives SAE through a kit buffer, whose edge is slower than the
timing block's at ss_cold, so the model's falling access there is the
longest of its errors. ctrl_bench runs the controller's RTL inside the model
through reads, writes, sleep and wake, reset (in sleep too) and a March C-
(339 read checks, no failure, no unknown output after reset).

Area
----

=======================================================  ==========  ============================================
Part                                                     Area (um²)  Source
=======================================================  ==========  ============================================
Bit cell                                                 18.30       drawn (``layout/array_core.tcl``)
Precharge cell                                           8.32        drawn
array_core: 16 x 16 cells, precharge row, dummy ring     5,729       drawn
Periphery, regulator and controller                      7,600       estimated from device counts, the MIM
                                                                     capacitors and the controller's cells
Macro                                                    about       estimate, about 17,000 with wiring and
                                                         13,300      the supply ring
=======================================================  ==========  ============================================

Only the array_core is drawn. The periphery's area is an estimate (layout
notes), not a drawn figure.

Curves
------

The curves are drawn by ``make plots`` (``scripts/plots.tcl`` with gnuplot)
from the bench output of the sign-off run above.

.. figure:: read_ss_cold.png

   Read of word 15 (5555) after word 14 (aaaa) at ss_cold, read_write:
   DOUT0 rises and DOUT1 falls after CLK rises at 105 ns.

.. figure:: butterfly_093.png

   Butterfly of the extracted bit cell at a 0.93 V supply, sf_cold, first
   mismatch sample, hold_snm.

.. figure:: regulator_loop.png

   Loop gain and phase of the retention regulator at sf_cold and 10 nA, by
   Tian's double injection, regulator.

.. figure:: sleep_vdda.png

   VDDA, VDDP, RET and READY through sleep entry, the 50 us sleep and the
   wake at ff_hot and 10 nA, sleep_entry. VDDP decays through the sleep
   behind the headers and returns at the wake.

.. figure:: array_core.png

   Lower left corner of the drawn array_core.
