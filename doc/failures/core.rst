Core failures
=============

Sense enable after the word line
--------------------------------

What failed
   The first read_write run at tt showed SAE falling 17 ps after the read
   word line, against the falling-edge order of the design.

Cause
   SAE and RWL are both two gates from CLKL. The SAE NAND2 pull-ups (0.84 um)
   and the SAE inverter's 1 um pull-down drove 16 sense latches and their
   wire, while the row driver's 1.5 um pull-down drove a lighter word line.

Fix
   The NAND2 pull-ups are now 1.68 um and the SAE pull-down 2 um. SAE now
   falls 40 ps (ff_hot) to 259 ps (ss_cold) ahead of the word line, and the
   project row read_sense_before_wordline holds the order at every corner.

Read bitline held without its keeper
------------------------------------

What failed
   Nothing failed, but the case that the keeper answers could not be shown.
   With the keeper disabled in a copy of the read_hold run (its gate tied to
   VDD), RBL still stayed at 1.925 V at ff_hot and 1.341 V at fs_hot through
   the 15 us high phase.

Cause
   The off current of the 1 um precharge device outweighs the leakage of 15
   stacked read paths (about 0.2 nA each with Q = 1 at ff_hot), so RBL is held
   up by a balance of leakage.

Fix
   None needed for function. The keeper stays, because a balance of leakage
   is not a design margin, and read_hold keeps the case as a row at ff_hot and
   fs_hot.

Word lines in sleep blind to a running local clock
--------------------------------------------------

What failed
   The sleep bench read the word lines only after the clock had stopped low,
   when CLKL is low whatever RET does. The bench now keeps the clock running
   for four cycles under RET. To check that it sees a local clock that RET
   no longer gates, a scratch copy of the project had both RETB inputs of the
   local clock gate (MPC2 and MNC2 in the timing block) tied to VDD, and
   sleep_entry was run on it at tt, on the schematic. CLKL reached 1.81 V in
   sleep, but the 16 read and 16 write word lines stayed below 1 mV, so a
   bench that read only those lines would still pass.

Cause
   The controller drops READY at the edge that samples SLEEP, and READY
   blocks its enable latches, so RDEN and WREN are low for as long as RET is
   high. Every array row driver needs one of them. Only the replica row,
   whose read enable is tied high, follows CLKL.

Fix
   The replica word line is counted with the read word lines in
   sleep_read_wordline_low, and CLKL in sleep is printed beside it. In the
   same scratch copy the replica word line reached 1.816 V at both loads and
   sleep_read_wordline_low failed (limit 0.1 V). PRE_N stayed at 0.9999 VDD,
   because RET also holds it high directly. The change to the timing block
   was never committed.

Every latch flipped in one long time step
-----------------------------------------

What failed
   With the periphery gated, sleep_entry at ff_hot and 20 uA of load read wrong data from all
   16 words after the wake (135 of 272 bits) and lost the word that DOUT held through the
   sleep (9 bits), in ``signoff sim signoff/vanrow.toml wake_reset sleep_entry --corner
   tt,ff_hot -j 4``.

Cause
   The bench let ngspice take steps of up to 500 ns. A rerun of the same deck with more nodes
   saved showed a step from 5.45 to 5.95 us into the sleep, as VDDA began its descent, followed
   by one 10 ns step in which every cell that was probed, both nodes of the output latch and
   VDDA (1.77 to 1.58 V) moved together, the cells through 0.6 V on both nodes. Nothing
   physical acts on every latch at once. Newton's solution at the end of the long step had
   found the other state of the bistable circuits, and the step was accepted.

Fix
   The sleep_entry, retention and read_hold benches now step at most 100 ns. The same deck at
   ff_hot and 20 uA then read all 272 bits right and kept the held word, in 6.4 minutes of
   wall time against about 5.

Wake peak above a read's
------------------------

What failed
   With the regulator's recharge slowed, wake_reset at fs_hot still peaked at
   1.85 mA in the periphery alone against 1.81 mA in its reads
   (``signoff sim signoff/vanrow.toml wake_reset --corner fs_hot``). A
   collapsed VDDP leaves all 16 read bitlines and 32 write bitlines near VSS,
   and they were restored together when ISO fell.

Cause and attempts
   A read's peak comes at its rising edge, and the restore of its bitlines at
   the falling edge is smaller, so a read of ones raised the reads' peak
   little. Releasing the write drivers' headers a few nanoseconds after ISO
   brought fs_hot to 0.91 of the read, and slowing PRE_N's fall (MNPD at 0.42
   by 0.5 um) to 0.53. At tt the slowed restore then met the bench's first
   clock edge after ISO fell, and the wake peaked at 1.19 times the read
   (wake_reset at tt). Any clock edge can follow ISO's fall, so timing the
   restore after ISO could not hold in general.

Fix
   RETA, a buffer of RET in the power switch, releases the precharge and the
   write drivers' headers as soon as RET falls. The bitlines now charge with
   VDDP through the weak header, before ISO lets the clock in. wake_reset then
   peaked at 0.88 (tt), 0.74 (ss_cold), 0.61 (ff_hot) and 0.56 (fs_hot) of the
   reads' peak (``signoff sim signoff/vanrow.toml wake_reset --corner
   tt,ss_cold,fs_hot,ff_hot -j 4``). PRE_N's slower fall stays, since it
   costs nothing in the low phase.

ISO's release on top of VDDA's recharge
---------------------------------------

What failed
   In the CI run of ``signoff run signoff/vanrow.toml`` with RETA in place,
   sleep_wake_peak was 1.0845 at ss_cold and 10 nA (0.556 to 1.0845 over the
   ten runs), over its bound of 1. The same point alone (``signoff sim
   signoff/vanrow.toml sleep_entry --corner ss_cold --at iload=10n``) gave a
   wake peak of 0.793 mA against 0.731 mA in the reads.

Cause
   A copy of that run's deck that also wrote the supply currents, ISO and
   CLK through the wake (a scratch deck) showed the peak 12.7 ns after the
   wake edge: 0.545 mA into the core and 0.207 mA into the regulator. ISO fell
   at 11.7 ns while CLK was high, and its release fires the periphery much as
   a clock edge does (each later rising edge drew 0.46 mA from the core). At
   ss_cold the regulator was then still near the peak of VDDA's recharge
   (0.256 mA at 9.9 ns), since its gate pull-down is slow there by design
   (regulator failure notes).

Fix
   ISO's release waits on MNS2 in the power switch, now 0.42 by 6 um: RET's
   fall to ISO's fall is 18.7 ns at ss_cold and 8.8 ns at tt in a deck of the
   cell alone, against 8.2 and 3.8 ns before. ISO is still released long
   before READY (42.4 ns at ss_cold) and before the first access after a
   reset (21.4 ns from a collapsed VDDP at ss_cold in wake_reset, where RET
   is low from the start and the first read comes at 35 ns; a reset in sleep
   takes RET down 1.8 ns after RST_N falls, and the first access comes at
   least 39.5 ns after it). The same sleep_entry point then peaked at
   0.772 of the reads' peak, and tt at 0.553 (``signoff sim
   signoff/vanrow.toml sleep_entry --corner ss_cold,tt --at iload=10n -j
   2``); wake_reset at ss_cold peaked at 0.723 with 0 errors in 272 bits.

Read access with the output stage on VDD
----------------------------------------

What failed
   With the periphery behind its headers and the sense output latch and
   DOUT driver on VDD with 0.25 um PMOS, read_write at ss_cold gives
   2.618 ns of access (rising DOUT 2.609 ns, falling 2.622 ns, read from the
   run's DOUT waveforms), over the project row read_access_gated's 2.6 ns.
   Before the periphery was gated it was 2.37 ns.

Cause and attempts
   Both edges pass the latch node X (fed from SO through MNI and MPI) and
   the inverter XB (MPX, MNX) before the driver (MPO, MNO). Four sizings
   were run in ``signoff sim signoff/vanrow.toml read_write --corner
   ss_cold``, each on a copy of the project:

   ====================================================  ==========  =========  =========
   Sizing (W in um)                                      Access      Rising     Falling
                                                         (ns)        DOUT (ns)  DOUT (ns)
   ====================================================  ==========  =========  =========
   as drawn: MPI 0.84, MNX 1, MPX 1.5, MPO 5, MNO 1      2.618       2.609      2.622
   MPI 1.26, MNX 1.5, MPO 8                              2.874       2.480      2.887
   MPX 3                                                 2.772       2.764      2.575
   MPX 3, MNO 1.5                                        2.784       2.776      2.544
   MPI 1.26, MNX 1.5, MPX 4, MPO 8                       2.790       2.665      2.801
   ====================================================  ==========  =========  =========

   A wider driver speeds DOUT's rise but loads XB, whose rise through the
   0.25 um MPX then slows DOUT's fall. A wider MPX speeds the fall but
   loads X, which SO charges through the pass gate, and slows the rise.
   MPX and MPO must stay 0.25 um long because each may be off with VDD
   across it through a sleep.

Fix
   The split of the same read gave 1.059 ns from CLK to the word line,
   0.709 ns from the word line to the trip and 0.842 ns from the trip to
   DOUT. CLKL alone took about 0.53 ns from CLK in a scratch deck of the
   timing block, a row driver and two columns at ss_cold, since its 8 um
   pull-up drove about 170 fF, so the time was taken there and the output
   stage was left as drawn. MPCL is now 12 um and CK1's series pull-down
   4 um. read_write at ss_cold (``signoff sim signoff/vanrow.toml read_write
   --corner ss_cold``, schematic periphery, extracted array) then gave
   2.459 ns, with 0.910, 0.717 and 0.828 ns in the three stages, and the
   row's slowest word and pattern, found with read_write_all, is now among
   its reads.

The replica row counted as a word line in the wake
--------------------------------------------------

What failed
   The first form of sleep_wake_wordline_low took the highest of the read,
   write and replica word lines from the wake edge until READY, and read
   1.36 to 1.95 V at every corner and load in the CI run of ``make test``.

Cause
   The replica row's word line is driven at every rising clock edge once RET
   is low, to time PRE_N, LATCH_N and WDEN, whether or not an access is
   presented. It reaches no cell. In sleep it is held by RET's gating of the
   local clock, which is why the sleep rows count it.

Fix
   The row now takes the array's read and write word lines only. At ff_hot
   and 20 uA (``signoff sim signoff/vanrow.toml sleep_entry --corner ff_hot
   --at iload=20u``) the highest is 11.6 mV, and every other row of that run
   is met.

Footer fault under a settled current
------------------------------------

What failed
   The planted fault sense_footer_on (the sense input stage's footer with its
   gate tied high, so that it stays on in sleep) was caught by
   sense_sleep_current while that row took the peak VDD current of a 10 us
   ramp of the read bitline. Once the row took the current settled at each
   of eight bitline levels, the fault gave at most 6.10 nA (ff_hot), against
   3.13 nA as drawn and the row's 50 nA, and was no longer caught
   (``signoff sim signoff/vanrow.toml sense_sleep --corner
   tt,ss_cold,ff_hot,sf_cold,fs_hot`` on a patched copy; 5.60 nA at fs_hot,
   under 0.36 nA at the other corners).

Cause
   The crowbar that the footer lets through runs from VDDP to VSS, and in
   sleep VDDP is fed only by the headers' off current. The crowbar pulls VDDP
   down (to 0.22 V at ff_hot and 0.54 V at ss_cold) until it draws no more
   than the headers leak, so the supply current barely rises. The peak of the
   ramp had counted the charge that VDDP gave up as it fell, about 0.25 pF
   times its fall rate, which scales with the ramp's speed and is not
   leakage.

Status
   Not fixed, because the gated circuit is not at fault: the headers bound
   the slip's cost in sleep. The fault stays in the configuration and in
   signoff/pending as a listed miss. A slip in an always-on device is caught
   by the whole-macro sleep current instead (power_switch_header_short).

VDDP above a tenth of VDD at a reset in sleep
---------------------------------------------

What failed
   The first run of wake_reset with a bench NMOS in place of the
   leakage that collapses VDDP voided itself at tt, because VDDP was
   0.231 V (12.8% of VDD) at the reset and the deck then took a
   collapsed VDDP as below a tenth of VDD (``signoff sim
   signoff/vanrow.toml wake_reset --corner tt``, with the NMOS on from
   0.5 to 1.5 us and the reset at 30.0455 us). The second collapse of
   the same run, released 1.2 us ahead of its reset, left 0.061 V.

Cause
   Once the NMOS lets go, VDDP floats. The off headers leak into it
   from VDD, while the gated periphery's leakage out of it falls
   steeply with VDDP, so VDDP settles where the two meet. A long
   sleep brings VDDP down to the same level from above, so a tenth of
   VDD is lower than the macro itself reaches at tt.

Fix
   None in the design. The deck takes VDDP as collapsed below a fifth of
   VDD, and still releases the NMOS 24.5 us ahead of the first reset,
   so that the wake starts from the level that the macro leaves.

Wake peak above a read's after a reset in sleep at ss_cold
----------------------------------------------------------

What failed
   Once wake_reset started from its own sleep entry, the wake after a
   reset in sleep peaked at 0.791 mA at ss_cold against 0.747 mA in the
   reads that follow, 1.060 of the reads' peak, over the bound of
   wake_reset_peak (``signoff sim signoff/vanrow.toml wake_reset --corner
   tt,ss_cold,ff_hot,sf_cold,fs_hot -j 2``). The same row had read 0.72
   at ss_cold when the bench started VDDP at 0 V and the pass device's
   gate at VDD - 0.5 V by .ic lines.

Cause
   The regulator's own sleep leaves the pass device's gate at 0.567 V at
   ss_cold, not 0.85 V, so the pass device is already well on when RET
   falls and VDDA's recharge is at its steepest (0.255 mA into the
   regulator at 7.8 ns after RET) while the main header turns on and
   takes VDDP's last 60 mV. The peak comes 8.5 ns after RET falls,
   1.1 ns after the first clock edge of the reset, with ISO still high.

Attempts
   Two changes were run at ss_cold, each on a copy of the project before
   the local clock driver was widened (``signoff sim signoff/vanrow.toml
   wake_reset --corner ss_cold``):

   ===============================================  =========  ==========  =========  ===========
   Change                                           Wake peak  Regulator   Read peak  Share
                                                    (mA)       part (mA)   (mA)
   ===============================================  =========  ==========  =========  ===========
   as drawn                                         0.791      0.255       0.747      1.060
   gate pull-down MPD 0.42 / 3 um (was 1.5 um)      0.605      0.063       0.763      0.793
   main header's gate driver MNG 0.5 um (was 1 um)  0.605      0.255       1.157      0.523
   both                                             0.580      0.064       1.162      0.499
   ===============================================  =========  ==========  =========  ===========

   The Miller capacitor holds the pass device's gate as VDDA rises, so the
   pull-down's current sets VDDA's slew, and at 3 um the regulator's share
   of the peak fell to a quarter. The slower main header lowered the share
   only by raising the reads' own peak, because the header was not fully
   on when the reads began, and ISO's release moved from 22.5 to 28.1 ns.

Fix
   MPD is 3 um long. VDDA is then at 1.167 V, not 1.339 V, at the first
   read after the reset at ss_cold, and those reads took at most 2.73 ns
   against 2.67 ns, with 0 errors. With the local clock driver widened as
   well, the row is met at every corner, 0.358 to 0.845 of the reads' peak
   (``signoff sim signoff/vanrow.toml wake_reset --corner
   tt,ss_cold,ff_hot,sf_cold,fs_hot -j 5``; the datasheet's Timing gives
   each corner).
