Design review
=============

The plan was reviewed before design work by readers who had only the
specification and the plan, and who worked concrete cases through it by hand.
A second review of the plan and the specification followed, also without
simulation. Each case that held for the plan is listed below with its fix and
the bench and figure that now cover it. Values are from the runs named in
the last column (``signoff sim signoff/vanrow.toml BENCH --corner CORNER``,
or the sign-off run where named), on the schematic until the array was drawn
and with the extracted array_core since.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 34

   * - Case
     - Failing case in the plan
     - Severity
     - Fix
     - Covered by, and today's value
   * - R1
     - A read at ss_cold through a synthesized controller and kit clock
       gates took 3.2 ns from CLK to RWL and 5.15 ns in all, over the 5 ns
       row.
     - high
     - The word-line edge is made in the core from the CLK pin: a local
       clock buffer and the row driver's NAND3 of row select, the enable
       level and CLKL.
     - read_write at ss_cold: t_access_ns 2.618 ns with the periphery
       gated, in the sign-off run of R20; before the gating 2.44 ns, with CLK
       to RWL 1.11 ns, RWL to trip 0.70 ns and trip to DOUT 0.62 ns, with the
       extracted array in ``signoff run signoff/vanrow.toml -j 4``
   * - R2
     - The address through kit latches and port buffers settled 2.3 ns
       after CLK rose, so the old row's RWL stayed on and discharged its
       bitlines.
     - high
     - Address and data latches are custom cells, transparent while CLKL
       and LATCH_N are low.
     - read_write at ss_cold and ff_hot with ADDR and DIN changed 1 ns after
       the edge: errors 0 of 128 at both corners
   * - R3
     - The DIN latch reopened while WDEN and WWL were still high, and at
       ss_cold PRE_N fell ahead of the read word line.
     - high
     - A replica row times the falling edge: SAE falls with CLKL, then the
       word lines, then REPLICA reopens the latches, drops WDEN and turns
       the precharge on. The timing block holds the enables in its own
       latches until then.
     - read_write at every corner, project rows on the separations: SAE to
       RWL 0.045 ns, RWL to precharge 0.277 ns, WWL to WDEN 0.301 ns,
       WWL to latch 0.182 ns (smallest over the five corners, all at ff_hot,
       with the extracted array in ``signoff run signoff/vanrow.toml -j 4``)
   * - R4
     - At sleep entry with 10 nA of load, VDDA fell through the bleeder
       with the pass device cut off and undershot to 0.75 to 0.88 V.
     - high
     - Miller capacitor of 3.07 pF, above the 2 pF that keeps the gate
       following VDDA down.
     - sleep_entry with iload = 10n: vdda_min_v 0.971 V (ss_cold and
       sf_cold) and 0.968 V (tt), the lowest, with the extracted array
   * - R5
     - From a DC operating point the 256 symmetric cells converged to
       Q = QB, drew crowbar current and falsified the light-load points.
     - high
     - Every bench that holds data starts the array from .ic or .nodeset
       lines written by the array generator.
     - regulator, project row regulator_cells_split: smallest
       abs(V(Q) - V(QB)) 0.992 V (equal to VDDA in every run), pass-device current at 10 nA
       0.88 to 1.15 uA over the corners
   * - R6
     - The sleep bench as planned would have run 20,000 clock cycles, about
       48 hours a run.
     - medium
     - The clock runs four cycles under RET and then stops low, sleep runs
       last 50 us and retention runs 20 us.
     - a sleep_entry run takes about 3 minutes of CPU; the CPU table is in the
       bench notes
   * - R7
     - Retention measured on the macro pin mixed the controller and every
       periphery device into the array and regulator current.
     - medium
     - Benches instantiate vanrow_core and the controller side by side with
       separate VDD, VDDR and controller supplies.
     - retention at ff_hot: i_ret_ua 1.89 uA, with I(VDD) 31.9 uA printed
       apart (34.9 uA before the sense columns were gated in sleep)
   * - R8
     - A kit clock gate held the precharge on in sleep with the clock
       stopped low.
     - medium
     - RET forces PRE_N high in the timing block.
     - sleep_entry, project row sleep_precharge_off: lowest PRE_N over VDD
       1.00 at every corner and load
   * - R9
     - An access sampled with SLEEP and a clock stopped high left a word
       line high in sleep, and a reset with CLK high left kit clock gates
       unknown.
     - medium
     - RET holds CLKL low, so every word line stays low. The clock may stop
       only low. Reset clears the enable latches whatever CLK does.
     - sleep_entry, project rows on the highest RWL and WWL in sleep
       (at most 1.55 mV, ff_hot, with the clock running under RET); the controller's RTL testbench resets with CLK high and low
       and fails on any unknown output

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 34

   * - Case
     - Failing case in the plan
     - Severity
     - Fix
     - Covered by, and today's value
   * - 1
     - At a low clock rate the read bitline floats for a whole high phase
       (15 us at 32 kHz), and leakage of the 15 unselected cells could pull
       it down and flip DOUT.
     - medium
     - A weak PMOS keeper in each sense column, driven by the skewed
       inverter. Note that without the keeper the precharge device's own
       off current held RBL up in these runs, so the case did not fail on
       this design, and the keeper holds it by design rather than by a
       balance of leakage.
     - read_hold at ff_hot and fs_hot, on the macro netlist: word 1 (ones)
       read at 100 MHz, then word 0 (zeros, a one in bit 15) read through
       one 32 kHz cycle, with DOUT checked at the end of the high and of the
       low phase, project row read_hold_errors: errors 0, lowest RBL
       1.948 V at ff_hot (VDD 1.95 V) with the extracted array and the
       sense's sleep footer in ``signoff run signoff/vanrow.toml -j 4``; before that
       1.9495 V in
       ``signoff sim signoff/vanrow.toml read_hold --corner ff_hot``
   * - 2
     - A decoder that ignored A[3:1] passed both checkerboard rows, because
       a checkerboard repeats every two words.
     - high
     - read_write_all also writes a distinct value to each of the 16 words
       and reads them all after the last write; the errors count in
       rw_all_words_errors.
     - read_write_all at tt: errors 0 of 768 bits
   * - 3
     - An access presented at the edge where RET rises could be accepted and
       then cut off, with READY still high.
     - medium
     - READY falls at the edge that samples SLEEP high, and the enable
       latches are blocked from then on.
     - the controller's RTL testbench (a write at the next edge is ignored);
       sleep_entry, project row sleep_write_ignored: bits changed 0 at every corner and load

Review of the first landing
---------------------------

The landed macro was reviewed as netlists and decks, and run. The cases
below are about what the benches could show and what CI could survive. The
values are from the runs named in the last column, with the array_core
extracted from its layout (capacitance only) and the periphery on the
schematic, unless the entry says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 34

   * - Case
     - Failing case in the landed macro
     - Severity
     - Fix
     - Covered by, and today's value
   * - R10
     - sleep_entry read the word lines only after the clock had stopped
       low. CLKL is low whenever CLK is, so with RET's gating of the local
       clock taken out, the word-line rows would still have passed.
     - high
     - The clock runs four cycles with RET high, with a write of inverted
       data to word 6 and reads of word 9 presented. The word-line and
       PRE_N rows measure from the falling edge after RET rises to the wake
       edge, the replica word line counts with the read word lines, and
       word 6 is read back after the wake as its own group. In a scratch
       copy with both RETB inputs of the local clock gate tied to VDD, the
       replica word line reached 1.816 V and sleep_read_wordline_low failed
       (sleep_entry at tt, schematic; see the core failure notes).
     - sleep_entry at every corner and load: highest read or replica word
       line 1.54 mV, highest write word line 1.55 mV, lowest PRE_N 0.99999
       of VDD (all at ff_hot), word 6 unchanged (held_errors 0)
       everywhere, in ``signoff sim signoff/vanrow.toml sleep_entry
       --corner tt,ss_cold,ff_hot,sf_cold,fs_hot``
   * - R11
     - No bench read the array after a sleep.
     - high
     - sleep_entry writes distinct values to words 0, 5, 10 and 15,
       sleeps 50 us at the regulated supply, wakes, waits for READY and
       reads all 16 words against the full list (the other words from the
       .ic checkerboard). Project rows sleep_wake_errors and
       sleep_wake_bits.
     - sleep_entry, same run: 0 errors in 256 bits at each of the five
       corners and both loads. READY 40.4 to 42.1 ns after the wake edge.
       VDDA's highest value after the wake is VDD itself (1.3495 to
       1.9517 V), because the array supply returns to VDD in active mode.
   * - R12
     - The checkerboard repeats every two words, so a slip on A1 to A3 that
       merged words 0 and 14, or 1 and 15, passed read_write.
     - medium
     - read_write adds a distinct value in each of its four words, written
       and read after the two checkerboard passes.
     - read_write at every corner: 0 errors in 192 bits at each of the five corners (project rows rw_four_words_errors and bits), in ``signoff run signoff/vanrow.toml -j 4``
   * - R13
     - The read benches started from the pattern that their first pass
       writes, so the first writes flipped no cell.
     - medium
     - read_write and read_write_all start from the inverse of the first
       pass (macro_inverse.ic), so every write flips every cell it writes.
     - the same read_write runs; read_write_all at tt: 0 errors in 768 bits, same run
   * - R14
     - Every bench changed its inputs 1 ns after the edge: 9 ns of set-up
       and 1 ns of hold, and neither was stated.
     - medium
     - The change times of ADDR and DIN and of EN and WE are parameters of
       the stimulus. ``make sweep-setup-hold`` ran set-up points at ss_cold
       and hold points at ff_hot (table in the bench notes). ADDR and DIN
       read without error down to 0.3 ns after the edge and failed at
       0.6 ns after it, with the access growing from a set-up of 0.1 ns
       down; EN and WE passed at 2.0 ns of set-up and failed at 1.0 ns.
       The hold passed at 0.5 ns and failed at 0.2 ns. The stated values
       are 1.5 ns (ADDR, DIN) and 4.5 ns (EN, WE) of set-up and 1.0 ns of
       hold.
     - project rows setup_errors at ss_cold and hold_errors at ff_hot:
       0 errors in 64 bits at each, same run
   * - R15
     - The keeper held each read bitline at VDD through sleep, where the
       specification has it float, and a plain release would let a
       floating bitline near the trip point draw crowbar current.
     - medium
     - RET turns the keeper off through SO and cuts the skewed inverter's
       pull-down with a footer, so a floating RBL draws no current (sense
       column sweep in the core notes).
     - sleep_entry, same run: lowest RBL at the end of sleep 1.3412 V
       (sf_cold, 20 uA), I(VDD) in sleep 31.9 uA at ff_hot before the
       periphery was gated (sleep_vdd_current now holds the whole macro to
       5 uA, R20); read_hold at ff_hot and
       fs_hot: 0 errors, lowest RBL through the 15 us high phase 1.948 V at ff_hot and 1.335 V at fs_hot, in ``signoff run signoff/vanrow.toml -j 4``
   * - R16
     - Eight macro runs at once filled 22.6 of 23.4 GB, and one more process
       beside CI let the kernel kill runs.
     - high
     - ``make test`` takes signoff's cores from the available memory less a
       tenth of the total, over the largest run's peak (3,400 MiB for the
       macro's configuration, 2,300 MiB for array_core's, whose runs are
       array_read alone), and never more than the cores. The bench notes
       give each bench's peak memory. A fifth was kept free until the
       periphery's benches lengthened the sign-off run past its time budget.
     - a macro run with the extracted array peaks at 3,218 MiB (bench
       notes). In the CI run of ``.ci/run`` on a clean clone (``signoff run
       signoff/array_core.toml -j 8`` and ``signoff/vanrow.toml -j 6``), with
       nothing else running, the available memory never fell below
       3.60 GiB of 23.5, sampled every 20 s, and the run took
       80 min (1:19:59 of wall time, ``/usr/bin/time -v``)
   * - R17
     - The regulator had no mismatch run.
     - medium
     - The regulator bench solves its operating point by Newton from the
       stored cell states alone, which cannot move a cell to Q = QB. Project
       rows on VDDA and the cells' split at ff_hot and sf_cold, 10 nA and
       20 uA, and on the phase margin at sf_cold, 10 nA, each with 20
       fixed-seed samples. Newton from the stored states found no operating
       point in 14 of the 80 runs, because the loop started far from its
       settled point. The bench now lets the loop settle in a 20 us
       transient whose own operating point holds the cells through .ic
       lines, and starts the Newton solution from the settled VDDA and gate
       (regulator failure notes, nine attempts recorded).
     - ``signoff sim signoff/vanrow.toml regulator --corner ff_hot,sf_cold
       --samples 20 --at iload=10n,20u``: every one of the 80 runs
       converged, VDDA 0.9761 to 1.0298 V, lowest phase margin 55.0 deg
       (sf_cold, 10 nA), smallest cell split 0.976 V
   * - R18
     - The controller's set-up slack is the latch's borrowed time, and the
       benches simulate the synthesis netlist without the flow's clock
       tree.
     - medium
     - The macro benches simulate the flow's final netlist, with its clock
       tree and hold buffer, converted to SPICE as before. ctrl_flow runs
       the flow afresh and fails unless it writes exactly that netlist. It
       also times the paths from the enable latches to RDEN and WREN at
       both libraries and prints the worst slack as latch_margin_ns, a
       project row with a minimum of 0. The constraints time every control
       input at the stated set-up of 4.5 ns and hold of 1.0 ns, the values
       that the set-up and hold benches apply.
     - ctrl_flow: latch margin 1.077 ns (RDEN, slow library), setup slack
       0.000 ns (borrowed), hold slack 0.240 ns, no violations, and the
       same final netlist in three runs; setup at ss_cold and hold at ff_hot
       on the final netlist: 0 errors in 64 bits each, in ``signoff run
       signoff/vanrow.toml``
   * - R19
     - In sleep the periphery draws tens of uA from VDD at ff_hot, and no
       row counted it.
     - low
     - The retention run printed it (i_vdd_ua), and the periphery is now
       gated in sleep (R20 to R24).
     - retention at ff_hot: I(VDD) 31.9 uA beside 1.89 uA for the array and
       the regulator before the gating, in ``signoff run
       signoff/vanrow.toml -j 4``; now 0.031 uA, the whole macro
       1.965 uA (R20)

Review of the deep-sleep plan
-----------------------------

The plan for gating the periphery in deep sleep was reviewed with the
specification, the plan and the built macro, by hand and with decks of a few
transistors. The values below are from the runs named in the last column,
with the array_core extracted from its layout (capacitance only) and the
periphery, its power switch, the regulator and the controller on the
schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 34

   * - Case
     - Failing case in the plan
     - Severity
     - Fix
     - Covered by, and today's value
   * - R20
     - With the headers and the always-on devices at minimum length, the
       always-on strip alone leaks about 4.6 uA at ff_hot, and a header
       small enough to leak little droops VDDP by 0.22 to 0.33 V in reads.
     - high
     - Every header and every always-on PMOS is at least 0.25 um long. The
       main header is 540 um at 0.25 um (25 ohm at ss_cold). The whole
       macro's sleep current is held to 5 uA and itemised in the core notes.
     - sleep_vdd_current (retention at ff_hot): 1.756 uA for the whole
       macro, of which 1.685 uA is the array and the regulator,
       0.040 uA the controller and 0.031 uA the core's VDD (always-on
       strip, headers and the gated periphery's leakage); vddp_read_droop
       at every corner: at most 28.4 mV (ff_hot), with the read access at
       ss_cold 2.459 ns; both in the clean-clone run of ``.ci/run`` at
       74c70da. The same with the inputs held at VDD,
       sleep_pins_high_current, 1.755 uA (``signoff sim
       signoff/vanrow.toml retention_pins_high --corner ff_hot``)
   * - R21
     - A decoupling capacitor on VDDP would need at least 30 pF, and a single
       540 um header peaks at 83 mA at ff_hot when it turns on.
     - high
     - No decoupling capacitor. A weak header (16 um) turns on as RET falls,
       and the main header follows once a detector on VDDP sees it near
       VDD. ISO is released after the main header is on, and later still
       once MNS2 has discharged the NAND of RETB and ONF, so that the
       release does not meet the peak of VDDA's recharge (core failure
       notes).
     - sleep_entry at every corner and load: VDDP back within 50 mV of VDD
       7.5 ns after the wake edge at the latest, and the wake's peak
       current 0.90 of the reads' at the most, and no word line above
       11.6 mV between the wake edge and READY at ff_hot and 20 uA
       (sleep_vddp_settle, sleep_wake_peak, sleep_wake_wordline_low; the
       last in ``signoff sim signoff/vanrow.toml sleep_entry --corner
       ff_hot --at iload=20u``, after its first form, which also counted the
       replica row, read 1.36 to 1.95 V in the CI run), all in the sign-off
       run of commit 2347237; wake_reset from a collapsed VDDP now runs at
       every corner from the macro's own sleep (R31)
   * - R22
     - With the sense on VDDP, the always-on precharge PMOS would each leak
       40 nA into VDDP at ff_hot, 0.64 uA for 16 columns.
     - medium
     - The precharge row's supply is VDDP, a connection of array_core's VDD
       port that needs no redraw.
     - part of the core's VDD current in the retention run above; sense_sleep
       (two sense columns, one holding 0 and one 1 on DOUT, and the power
       switch in sleep, RBL held at eight levels): at most 3.13 nA over
       the five corners (R29)
   * - R23
     - A reset in sleep raised READY at once, and a 2 ns pulse released 4.5
       ns before an edge with EN high read while VDDP was still low.
     - medium
     - A reset in sleep takes RET down, so the headers turn on. The datasheet
       states an RST_N low width of 35 ns and a recovery of 4.5 ns for it,
       which the model checks.
     - wake_reset at every corner from the macro's own sleep (R31): RST_N
       low for 35 ns and released 4.5 ns before the first read, the word of
       ones and the 15 other words read with 0 errors in 272 bits, ISO
       released 22.54 ns after RET fell and RET down 1.71 ns after RST_N
       fell at ss_cold (Timing in the datasheet, with the runs); ctrl_bench:
       the reset-in-sleep cases with CLK running and stopped return data at
       the stated values and X inside them, and each violation prints its
       line (0 failures in 339 checks)
   * - R24
     - An NMOS clamp on DOUT would drop the last word read, which the pin
       table and the model promise to hold.
     - medium
     - The output latches and DOUT drivers stay on VDD, with their PMOS at
       0.25 um, so DOUT keeps the last word read.
     - sleep_dout_kept (sleep_entry, word 10 read at the edge that samples
       SLEEP, DOUT checked through the sleep and the wake until the next
       read): 0 bits changed at every corner and both loads, same run

Review of the drawn array, the model and the datasheet
------------------------------------------------------

The landing that drew the array and added the model, the controller's bench
and flow and the datasheet was read as netlists, decks and documents, with
small runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 34

   * - Case
     - Failing case in the landing
     - Severity
     - Fix
     - Covered by, and today's value
   * - R25
     - sleep_vdd_current ran only at ff_hot, where the read bitlines stay
       far above the sense trip through a 50 us sleep, so no row saw a sense
       column's crowbar current with RBL at the trip.
     - medium
     - sense_sleep: two sense columns (one holding 0 and one 1 on DOUT)
       with the power switch in sleep, RBL ramped from VSS to VDD, at every
       corner. Project row
       sense_sleep_current, at most 50 nA, from the gated column's figures.
     - sense_sleep: at most 4.12 nA, same run. With the input stage's
       footer gate tied high (planted fault sense_footer_on) the row fails:
       75.6 to 632 nA over the five corners in the fault run
   * - R26
     - The model checked no set-up or hold, and read correctly where the
       transistors fail.
     - medium
     - The model checks set-up and hold at the datasheet's values and puts X
       on the word and on DOUT that a violation affects (model notes, Timing
       checks).
     - ctrl_bench: cases 0.1 ns inside each stated value expect X and cases
       at the stated values expect data, 0 failures in 339 checks, same run
   * - R27
     - rbl_discharge was a nominal figure 23 ps under its bound, and one of
       five mismatch samples at ss_cold was over it.
     - medium
     - rbl_discharge_mismatch in ``signoff/array_core.toml``: RWL to trip at
       ss_cold, mean plus three sigma of 30 fixed-seed samples, at most 1.0
       ns from the access budget. Both planted array faults were run
       against it (layout notes).
     - array_read at ss_cold: 0.871 ns, in ``signoff run
       signoff/array_core.toml``
   * - R28
     - The model drove X on DOUT for an access refused while READY is low,
       where the transistors hold DOUT.
     - low
     - The model holds DOUT on a refused access, and ctrl_bench expects the
       held word.
     - ctrl_bench, same run

The lesser points of that review were taken as follows. The hold bench was
run at ss_cold, outside CI (0 errors in 64 bits in ``signoff sim
signoff/vanrow.toml hold --corner ss_cold``); the row stays at ff_hot, where
the hold is longest, to keep CI within its time. RST_N's recovery has its transistor run in wake_reset, which
releases RST_N 4.5 ns before the first read. SLEEP's stated set-up of 4.5 ns
has no transistor run: the sleep benches change SLEEP 1 ns after the edge,
9 ns ahead of the next. The retention run measures the controller's own
supply (VDDC) beside the core's and the regulator's. PRE_N's wire load is
counted once, in the extracted array_core. A .ic line that names a node the
netlist lacks still draws only ngspice's warning, and no bench checks for it.
The datasheet, the README and this review take their figures from the
sign-off run that they name, and the failure notes keep those of the runs
that they name.

Review of the gated periphery
-----------------------------

The landing that put the periphery on VDDP behind long-channel headers was
read as netlists, decks and documents, with decks of one block run. No
electrical fault was found in the gated circuit. The cases below are rows
that passed for the wrong reason or started from a state that the chip
never holds, and one always-on device. R34 comes from the review of the
floorplan for the drawn periphery and was taken here, before the strips are
drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 34

   * - Case
     - Failing case in the landing
     - Severity
     - Fix
     - Covered by, and today's value
   * - R29
     - sense_sleep_current took the peak VDD current over a 10 us ramp of
       the read bitline. That peak was the charge that VDDP gave up as it
       collapsed, not leakage, so the planted footer fault was caught by
       the ramp's speed, and the whole-macro 5 uA row had no planted fault.
     - medium
     - sense_sleep holds the read bitline at eight levels from VSS to VDD,
       100 us each, and averages the last fifth of each. A new planted
       fault, power_switch_header_short (the main header at 0.15 um), is
       aimed at sleep_vdd_current. The footer fault is no longer caught,
       because the headers bound the crowbar, and it stands in
       signoff/pending as a listed miss (Core failures, Footer fault under
       a settled current).
     - sense_sleep: at most 3.13 nA (ff_hot), and 3.13 nA with levels ten
       times longer (bench notes, Sense columns in sleep); the footer fault
       6.10 nA; the header fault 5.30 uA against sleep_vdd_current's 5 uA
       (retention at ff_hot on a patched copy, ``signoff sim
       signoff/vanrow.toml retention --corner ff_hot``), and 5.33 uA in
       the fault pass of the clean-clone run of ``.ci/run`` at f863d57
   * - R30
     - The wake from a collapsed VDDP ran at ss_cold alone, and a 50 us
       sleep leaves VDDP near VDD at the cold corners, so sleep_entry's
       settle and wake-peak rows there judged a light wake, and its settle
       read 0 wherever VDDP had not fallen 50 mV.
     - medium
     - wake_reset runs at every corner in CI, with its rows on VDDP's
       settling, the wake's peak over the reads', the highest word line
       until the first read and the read errors. sleep_entry prints a note
       in its log where its sleep left VDDP within 50 mV of VDD.
     - wake_reset at every corner: see R31. sleep_entry in the clean-clone
       run at 74c70da printed no such note: its sleeps left VDDP at 1.19 to
       1.47 V at the cold corners and tt, and near 0.19 V hot
   * - R31
     - wake_reset started the regulator's gate at VDD - 0.5 V and VDDP at 0
       V by .ic lines, with the controller in reset from the start, so its
       wake peak (0.72 at ss_cold) came from an invented state; the regulator's
       own sleep leaves the gate at 0.567 V there.
     - medium
     - wake_reset enters sleep through the controller, a bench NMOS pulls
       VDDP down in place of the leakage and is released, and the regulator
       settles from its own sleep entry (the run is voided unless VDDA has
       settled). RST_N is held low for the stated 35 ns with the clock
       running and released 4.5 ns before a read of the word of ones and
       the 15 other words; then a reset with SLEEP high and the clock
       stopped, and one with the clock stopped and SLEEP low. From that
       state the wake peaked at 1.060 of the reads' peak at ss_cold; the
       gate pull-down MPD was lengthened to 3 um (Core failures, Wake peak
       above a read's after a reset in sleep at ss_cold).
     - wake_reset at every corner (``signoff sim signoff/vanrow.toml
       wake_reset --corner tt,ss_cold,ff_hot,sf_cold,fs_hot -j 5``): 0
       errors in 272 bits, the wake's peak at most 0.845 of the reads'
       (sf_cold), VDDP back within 8.42 ns (ss_cold), no array word line
       above 10.3 mV, and after the reset with SLEEP high at most 14.4 mV
       and 0.827 of the reads' peak; the datasheet's Timing gives each
       corner
   * - R32
     - The regulator's RET inverter (MIP, 1 / 0.15 um on VDDR) is off in
       sleep with the supply across it and leaked 195 nA at ff_hot; the
       OTA's enable inverter (MEP, 0.42 / 0.15 um) was the same slip.
     - low
     - MIP and MEP at 0.25 um. Every PMOS of the regulator and the
       always-on strip that is off in sleep with the supply across it is
       listed with its length in the core notes (Leakage in sleep).
     - retention at ff_hot: 1.685 uA for the array and the regulator
       (1.895 uA before), 1.756 uA for the whole macro (``signoff sim
       signoff/vanrow.toml retention --corner ff_hot``)
   * - R34
     - At ss_cold the selected RWL reached 10% at 106.145 ns and PRE_N 90%
       only at 106.621 ns, so the precharge fought the read stack; the
       separation rows checked falling edges only.
     - high
     - PRE_N's rise comes from CK1, a stage ahead of CLKL, through a PMOS
       pair on VDD (MPPC, MPPR), and the PRE_N pull-down is cut on a read
       while CK1 is low. read_write holds the selected RWL at 10% less
       PRE_N at 90% on every read, at least 0, at every corner
       (read_precharge_before_wordline).
     - read_write: 0.156 ns at ss_cold, 0.039 ns at tt (the bench's own
       runs, ``signoff sim signoff/vanrow.toml read_write --corner
       ss_cold`` and ``--corner tt``); the other corners in the sign-off
       run
   * - R35
     - Reads soon after RST_N rose, after a fast supply ramp, failed at
       ss_cold and sf_cold; VDDA lagged behind the pass device.
     - medium
     - Stated in the datasheet's Operation and READY's pin row.
     - None: every bench starts with VDD up.

The lesser points of that review were taken as follows. The precharge row's
n-well is on VDDP, since the precharge cell ties its well tap to its VDD
port, and the core and layout notes say so. The core notes' sizes table was
checked against the netlists. The power switch notes give only figures that
a bench in the project reruns (the macro benches, sense_sleep, and the
header bench of ``benches/datasheet.toml``). X1 in the power switch floats
in sleep, between two off NMOS, and settles near VSS; no gate sees it. The
datasheet says what ISO holds. A reset in sleep with SLEEP still high is run
in wake_reset and stated in the datasheet. The macro's idle current with the
clock stopped outside sleep, which includes the PRE_N driver's leakage, is
in the datasheet from the idle bench. The model now prints a line naming the
rule, the pin and the time of each violation, and ctrl_bench checks those
lines.
