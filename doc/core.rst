Core
====

The core holds the 16 by 16 array of 8T cells, its precharge row, the row
decoder, the timing block, 16 read sense columns, 16 write drivers and the
power switch of the periphery. Every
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
held low while ISO is high.

On a read, the precharge is released a stage ahead of the word line. CK1,
the NAND of CLK and ISOB that drives CLKL, falls one stage after CLK and
raises PRE_N through a PMOS pair on VDD (MPPC on CK1, MPPR on the latched
read enable). CLKL rising then closes the latches and, through a complex
gate, holds PRE_N high until the replica falls. The selected row driver
raises RWL as the NAND3 of row select, RDEN and CLKL, two stages after CK1.
PRE_N's weak pull-down is cut while CK1 is low on a read, so it does not fight
the pair. A cell that holds Q = 1 discharges its read bitline through its
two-device read stack. The skewed inverter of the sense column trips at a
small fall of RBL, and SAE (CLKL and the latched read enable) holds the output
latch transparent, so the data flows to DOUT.

A cell that holds Q = 0 leaves RBL high. A weak keeper in each sense column,
driven by the skewed inverter, holds RBL against the leakage of the other 15
cells through a long clock high phase (a 32 kHz clock gives 15 us).

Precharge release
-----------------

PRE_N must reach 90% of VDD before the selected RWL reaches 10%, so that no
precharge device fights a read stack as RBL starts to fall. The project row
read_precharge_before_wordline takes that margin on every read of read_write,
at every corner. Before the pair, PRE_N rose from CLKL through the complex
gate and MPPD, in parallel with the word line, and the order was reversed.

The figures below come from read_write (``signoff sim signoff/vanrow.toml
read_write --corner CORNER``, schematic periphery, extracted array). The
figure before the pair at ss_cold is from the waveforms of the last CI run
(CLK at half supply at 105.242 ns, RWL15 at 10% at 106.145 ns, PRE_N at 90%
at 106.621 ns). At tt it comes from a scratch deck of the timing block, a row
driver and two sense columns of schematic cells.

=======  =============================  =========================
Corner   RWL at 10% less PRE_N at 90%,  After, smallest over
         before (ns)                    13 reads (ns)
=======  =============================  =========================
ss_cold  -0.476                         0.156
tt       -0.175 (scratch deck)          0.039
=======  =============================  =========================

The overlap cost no access that the runs resolve. With the pair alone (CK1's
pull-down at 3 um and the pull-down cut not yet in place), read_write at
ss_cold gave 0.708 ns from RWL15 to the trip against 0.709 ns before, and the
access grew by 7 ps, to 2.625 ns, from CK1's added load. That run drew
2.350 pJ a read against 2.295 pJ before, as MNPD fought the pair until PREB
fell, so MNPG and MNPR now cut MNPD while CK1 is low on a read. At tt the
scratch deck gave 0.5 ps less from RWL to the trip without the overlap and
19 fJ more in a clock cycle, the charge of MPPC's gate. The precharge
devices are 1 um against a two-device read stack that conducts only near the
top of RWL's swing, so the overlap cost neither access nor energy. The pair
costs a little energy for the order that the row asks.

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

In sleep the array and the regulator hold the data, and the rest of the core
is switched off. The periphery runs from VDDP, a rail that the power switch
connects to VDD through PMOS headers while RET is low. Only the sources of the
gated PMOS devices are on VDDP. Their n-wells stay on VDD, so no junction is
forward biased when VDDP collapses, and an off device sees reverse body bias.
The precharge row is the exception. Its cell has one VDD port, which ties
MPRE's source and its n-well tap together, and array_core's VDD port is
connected to VDDP, so the precharge row's n-well is on VDDP. Its wells and
sources fall together, so no junction is forward biased there either.

==========  ======  =====================================================
Domain      Supply  Contents
==========  ======  =====================================================
always on   VDD     controller, regulator, array (on VDDA), power switch,
                    PRE_N driver and SAE gate in the timing block, output
                    latches and DOUT drivers, word-line clamps
gated       VDDP    local clock and falling-edge timing, address and data
                    latches, predecoders, row drivers, replica row,
                    precharge row, sense inverters and keepers, write
                    drivers
==========  ======  =====================================================

The power switch (its own section) is the one always-on buffer of RET. It
turns both headers off and raises ISO and RETA within about 1 ns of RET
rising. ISO forces CLKL, WDEN and SAE low and turns on an NMOS clamp on every
read, write and replica word line. RETA, a buffered copy of RET, forces PRE_N
high and turns off the write drivers' headers, which release the bitlines. The clock may keep running, and the word lines stay low
whatever VDDP does, so no cell sees its word line while the row drivers lose
their supply. VDDP then decays through the periphery's own leakage, in a few
microseconds at the hot corners and over milliseconds at the cold ones.

Every net that crosses between the domains has a defined state in sleep:

==================  ==================================================
Net                 State in sleep
==================  ==================================================
RWL, WWL, REPLICA   low, held by the clamps
PRE_N               high, from the always-on driver, whose input PREB
                    is held low by an NMOS on RETA; the precharge row's
                    sources are on VDDP, so no bitline current flows
                    from VDD
RBL                 floats, and follows VDDP down at the hot corners
WBL, WBLB           float; the word lines are clamped, so no cell sees
                    them
SAE                 low, from a NOR of the gated sense enable and ISO
                    on VDD, so the output latches stay closed
DOUT                the last word read, held by the always-on latch
ADDR, DIN, CLK,     reach only transistor gates in the gated domain, so
RDEN, WREN          a pin held high never back-powers VDDP
==================  ==================================================

The address, data and enable latches take their inputs through clocked
inverters for that last reason. A transmission gate from a pin would connect
the pin to VDDP through the latch's own inverters once VDDP had collapsed.

When RET falls, RETA falls with it and the weak header charges VDDP. A
collapsed VDDP has left every read and write bitline near VSS, and the
precharge row and the write drivers' pull-ups now restore them as VDDP rises,
through the weak header, so their current is spread over the ramp. The power
switch turns the main header on once VDDP is high and then lowers ISO. The
clamps release and CLKL follows CLK again, so the core is ready for the next
edge. No restore is left to coincide with the first clock edge after ISO
falls. A reset in sleep clears RET
at once, so the same wake runs with no clock edge. The regulator's pass-device
gate is pulled down by a weak device from the same RET, so VDDA returns to VDD
over tens of nanoseconds and its current adds little to the periphery's.

In the sense columns the skewed inverter, its footer and the keeper are on
VDDP. The footer (MNG) and the small pull-up on SO (MPC) still act on ISO, so
a read bitline that floats through the inverter's trip point while VDDP is
still up draws no current from it. The output latch and the DOUT driver are on
VDD, so DOUT keeps the last word read through the sleep and the wake.

Leakage in sleep
----------------

A pfet_01v8 at the kit's minimum length that is off with the full supply
across it leaks about 126 nA/um at ff_hot, and one at 0.25 um about 7.9 pA/um.
Every always-on PMOS that is off in sleep with the supply across it is
therefore at 0.25 um or longer. The table lists each of them in the
regulator and the always-on strip, from the netlists of their schematics.
The controller is built from kit cells, whose PMOS are all
pfet_01v8_hvt.

==============  ==========  ============  ================================================
Block           Device      W / L (um)    Off in sleep because
==============  ==========  ============  ================================================
pass_stage      MIP         1 / 0.25      RET high (RET inverter, on VDDR)
ota             MEP         0.42 / 0.25   EN high (enable inverter, on VDDR)
power_switch    MPI         1 / 0.25      RET high (RET inverter)
power_switch    MPW         16 / 0.25     weak header, RETD high
power_switch    MPM         540 / 0.25    main header, GM high
power_switch    MPA         1 / 0.25      DETN high, ON low
power_switch    MPF         0.42 / 0.25   GM high, ONF low
power_switch    MPB         4 / 0.25      ISOP high, ISOB low
timing          MPSI        8 / 0.25      ISO high (SAE gate, in series with MPSD)
sense           MPR         0.42 / 0.5    ISO high (ISO inverter)
sense           MPX         1.5 / 0.25    off in every column whose latch node X is high
sense           MPO         5 / 0.25      off where DOUT holds 0
sense           MPI         0.84 / 0.25   SAEB high, with SO on the collapsed VDDP
==============  ==========  ============  ================================================

The always-on PMOS devices that conduct in sleep have no supply across them
and stay at minimum length: the PRE_N pull-ups MPPD, MPPC and MPPR, the SAE
inverter's pull-up MPE and the latch's feedback MPF in each sense column, and in the
OTA the supply switch MH, which is on while the regulator runs. MPPC and MPPR have the supply across
them only while precharge is on, which never happens in sleep. The pass
device MP (160 / 0.18 um) conducts in sleep by design. The regulator's RET
and enable inverters, MIP and MEP, were at 0.15 um until they were found
drawing about 0.2 uA at ff_hot; at 0.25 um the retention current there fell
from 1.895 to 1.685 uA (retention, ``signoff sim signoff/vanrow.toml
retention --corner ff_hot``).

The NMOS devices keep their lengths. A deck of single devices at the kit's
ff corner, 125 C, with 1.95 V from drain to source and the gate at the source
(a scratch deck, drain current per um of width) gave 0.20 nA/um for
nfet_01v8 at 0.15 um and 17 pA/um at 0.25 um, against 195 nA/um for
pfet_01v8 at 0.15 um and 35 pA/um at 0.25 um. An NMOS at minimum length thus
leaks about a thousandth of the PMOS, and the few always-on NMOS that are off
in sleep (the DOUT drivers' MNO when DOUT holds 1, the ISO driver's
pull-down) add nA, not uA, to the 5 uA budget. The ISO driver's MNO, which
has the supply across it through every sleep, is 0.25 um long all the same.

The longer pull-ups slow the output stage, so MPX and MPO are wider than
before (1.5 and 5 um), MNX is 1 um, and the skewed inverter's pull-up MPS is
2 um, which also speeds SO into the latch. The read bitline's load is no
larger than before, so the array_core row on RWL to trip holds.

Read access with the periphery gated
------------------------------------

With the output stage on VDD and its 0.25 um pull-ups, read_write at ss_cold
gave 2.618 ns, over the project row read_access_gated's 2.6 ns (Core
failures, Read access with the output stage on VDD). Its split showed CLK to
the word line as the larger part and the cheaper to shorten, since CLKL's
8 um pull-up drove about 170 fF. MPCL is now 12 um and CK1's series pull-down 4 um, which moves
every word line and SAE earlier. The output stage is as it was.

The split is printed by read_write for the read of word 15 at 105 ns (bit 0
rises on its trip, bit 1 falls on SAE). The runs are ``signoff sim
signoff/vanrow.toml read_write --corner CORNER`` on the schematic periphery
with the extracted array, before the pair and the wider driver and after
both. The read energy is the mean over the bench's reads. The run after has
one more read (word 14's distinct value after word 13's), which draws less
than the mean, so the change on the twelve reads that both runs share is
given beside it. On those reads the energy at tt rose by 0.024 pJ, the
gate charge of the wider CLKL driver and of MPPC, and the bench's mean holds
at 4.39 pJ only because the added read draws less.

===============================  ==============  =============  ===========  ========
Figure                           ss_cold before  ss_cold after  tt before    tt after
===============================  ==============  =============  ===========  ========
Access, worst read (ns)          2.618           2.459          0.885        0.833
CLK to RWL15 (ns)                1.059           0.910          0.385        0.326
RWL15 to trip (ns)               0.709           0.717          0.259        0.271
Trip to DOUT0 (ns)               0.842           0.828          0.233        0.226
CLK to SAE (ns)                  not printed     1.195          not printed  0.404
SAE to DOUT1 falling (ns)        not printed     1.272          not printed  0.401
Read energy (pJ)                 2.295           2.278          4.392        4.393
Change on the shared reads (pJ)                  -0.004                      +0.024
===============================  ==============  =============  ===========  ========

read_write_all at ss_cold (``signoff sim signoff/vanrow.toml read_write_all
--corner ss_cold -j 1``), whose 48 reads cover all 16 words, gave 2.459 ns
after the change, with 0 errors in 768 bits. Its slowest read, word 6's
distinct value with bit 0 rising, is 0.1 ps behind read_write's, so the row
read_access_gated is met with 91 ps in hand.

Sizes
-----

The reasons for each size stand beside the device in the schematics. The
main loads are below (estimated wire loads at 0.2 fF/um are in the SPICE
blocks and are marked as such).

========  ===================================================================  ===============================
Net       Load                                                                 Driver (P/N um)
========  ===================================================================  ===============================
CLKL      34 NAND3 inputs, 21 latch gates, wire                                12 / 4
RWL, WWL  16 read or 32 write access gates, 10 fF                              3 / 1.5
PRE_N     16 precharge gates, the extracted row, 5 fF                          3, and 12 and 6 in series /
                                                                               0.42 (0.5 um)
SAE       16 sense latches, 15 fF                                              4 and 8 (0.25 um) in series / 2
ISO       34 clamps, timing, 16 sense columns, 16 write-driver headers, 30 fF  64 (0.25 um) / 4 (0.25 um)
WDEN      32 pull-down gates, 15 fF                                            3 / 1.5
LATCH_N   20 latch gates, 25 fF                                                3 / 1.5
DOUT      kit buffer input and 20 fF                                           5 (0.25 um) / 1
========  ===================================================================  ===============================
