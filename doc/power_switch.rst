Power switch
============

The power switch gates the periphery's supply in deep sleep. It is an xschem leaf cell (``xschem/power_switch.sch``) on the always-on VDD. Two PMOS headers connect VDD to VDDP, the switched rail: a weak header that turns on as soon as RET falls, and a main header of 540 um that a detector on VDDP turns on once VDDP is high. The cell is also the always-on buffer of RET. Its output ISO is high while RET is high and stays high in the wake until the main header is fully on, and the periphery takes ISO wherever it takes RET today. Every PMOS in the cell is at 0.25 um or longer, so that no minimum-length PMOS leaks with the full supply across it in sleep.

The figures below are from the schematic of the cell, simulated with the present periphery as its load. No layout of the cell exists.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - RET
     - input
     - retention request from the controller (a kit dfrtp_4 output), high in sleep, about 3 fF of load
   * - VDDP
     - supply output
     - switched periphery rail, taken only by the PMOS sources of the gated cells, whose n-wells stay on VDD
   * - ISO
     - output
     - high while RET is high, low once the main header is fully on, driving about 200 fF of clamps, latches and wire
   * - VDD, VSS
     - supply
     - always-on supply, 1.35 to 1.95 V

Operation
---------

When RET rises, RETB falls and ISO rises through three more stages, within 1 ns at ss_cold. RETB also clears the latch of the detector, so the main header's gate (GM) rises and the header turns off, and RETD turns the weak header off. VDDP then decays through the periphery's leakage, slowly at the cold corners.

In sleep every node of the cell sits at a rail. The only devices whose gates see VDDP at an intermediate level are in the detector, and its pull-down path is cut by MNR, which RETB holds off. MNR is at the top of the stack, so the node below it is held at VSS whenever VDDP is high and never drifts up through the VDDP-gated device. The cell then draws only leakage from VDD at any level of VDDP, at most 5.2 nA (fs_hot, VDDP collapsed).

When RET falls, RETD falls and the weak header (16 um) charges VDDP. The detector's output DETN is a complex gate in which a strong PMOS pair (MPV, MPH) works against a weak, long NMOS (MNV), both gated by VDDP. In a slow ramp of VDDP in a deck of the cell alone, run while sizing, DETN fell with VDDP at 50 to 59% of VDD over the five corners (a 200 ns ramp). MNV's small current delays the fall, so in the wake VDDP is at 83 to 99.5% of VDD when the main header's gate crosses half of VDD. ON then rises, MNH holds DETN low and MPH opens the pull-up, so the latch holds the header on until RET rises again. A droop of VDDP in a read cannot turn it off. A 1 um NMOS (MNG) pulls GM down over a few nanoseconds, so the header turns on gradually and its inrush stays small. No clock edge takes part, so a wake after a reset in sleep or with the clock stopped completes alone.

ISO falls when ONF rises. ONF is an inverter of GM skewed towards a low trip, so it rises only when GM is close to VSS and the header is fully on. At ss_cold the header barely conducts with GM at 0.5 V. When ISO falls, VDDP is within 1.6 to 12.9 mV of VDD at every corner.

.. list-table:: Devices (W and L in um)
   :header-rows: 1

   * - Device
     - W / L
     - Role and reason
   * - MPI, MNI
     - 1 / 0.25, 0.5 / 0.15
     - RET inverter, the only load on RET
   * - MPD, MND
     - 2 / 0.25, 1 / 0.15
     - RETD, the weak header's gate
   * - MPW
     - 16 / 0.25, 4 fingers
     - weak header, which charges VDDP in a few ns while the headers' peak stays at or below 0.77 of the lightest read's
   * - MPR
     - 0.42 / 0.25
     - holds DETN high in sleep and clears the latch
   * - MPV, MPH
     - 2 / 0.25
     - detector pull-up, strong against MNV, and MPH opens once the latch is set
   * - MNR
     - 1 / 0.15
     - detector enable, off in sleep
   * - MNV
     - 0.42 / 1
     - detector pull-down, weak and slow
   * - MNH
     - 0.42 / 0.15
     - latch hold
   * - MPA, MNA
     - 1 / 0.25, 0.5 / 0.15
     - ON
   * - MPG, MNG
     - 4 / 0.25, 1 / 0.15
     - main header's gate driver, with MNG setting the turn-on over a few ns
   * - MPM
     - 540 / 0.25, 54 fingers
     - main header, 25.1 ohm at ss_cold, 10.6 ohm at tt and 9.5 ohm at ff_hot with 50 mV across it, and a gate of about 0.8 pF
   * - MPF, MNF
     - 0.42 / 0.25, 1 / 0.15
     - ONF, high once GM is near VSS
   * - MPS1, MPS2, MNS1, MNS2
     - 4 / 0.25, 1 / 0.25, 1 / 0.15, 1 / 0.15
     - NAND of RETB and ONF, skewed for ISO's rise
   * - MPB, MNB
     - 4 / 0.25, 6 / 0.15
     - buffer, skewed for ISO's rise
   * - MPO, MNO
     - 64 / 0.25 (8 fingers), 4 / 0.25
     - ISO driver, MNO long because it has VDD across it in sleep

The on resistance and gate capacitance of MPM are from decks of the header alone with the kit's models at the project's corner settings, run while sizing and not kept in the project.

Testbench
---------

``benches/power_switch.sp`` is a development bench in ``signoff/vanrow.toml``. It has no rows of its own. Its load is the present periphery, connected as in vanrow_core except that timing, the decoder, the columns and array_core's VDD port run from VDDP, and timing and the columns take ISO in place of RET. The regulator keeps RET and has its own supply. The cells tie their n-wells to their supply port, so in this bench the wells sit on VDDP and add to its capacitance, which makes the wake longer than it will be once the gated cells keep their wells on VDD. ISO carries 150 fF of added wire and clamp load. RET, CLK, ADDR, RDEN and WREN come from kit buffers driven by PWL sources with 100 ps edges, and each DOUT is loaded by a kit buffer input and 20 fF. The array_core is the one extracted from its layout (capacitance only), and the rest is simulated from the schematics.

VDDP starts at 0 V from an .ic line, the state after a long sleep, with RET high. RET falls at 10 ns with the clock stopped low. Reads of words 0, 15, 1 and 14 follow at 55, 65, 75 and 85 ns, and RET rises at 100 ns. The array starts from the generator's ``lone`` pattern at 1.0 V, so word 0 holds ones, which discharge all 16 read bitlines as the wake does, and the other words hold zeros, which discharge none. A second power switch in the same run is held in sleep by its own kit buffer. Its VDDP comes from a source through 1 kohm and steps from 0 V to half of VDD at 35 ns and to VDD at 70 ns, and its supply current is averaged over the last 10 ns at each level.

``scripts/power_switch.tcl`` takes the figures from the run's data, with the expected value of each read as its arguments, and refuses a missing or garbled file, a waveform without its wake, reads or sleep entry, and a run in which VDDP has not settled by the first read. Its tests are in ``tests/test_power_switch.tcl``.

.. list-table:: Figures
   :header-rows: 1

   * - Figure
     - Definition
   * - settle_ns
     - from RET falling to VDDP's last entry into VDD +- 50 mV before the first read
   * - iso_fall_ns, iso_rise_ns
     - ISO's half-VDD crossing after RET's, in the wake and at sleep entry
   * - vddp_gap_at_iso_mv
     - VDD minus VDDP when ISO falls
   * - vddp_share_at_turn_on
     - VDDP over VDD when the main header's gate falls through half of VDD
   * - i_charge_peak_ma
     - the headers' own inrush, the peak VDD current from RET falling to ISO falling
   * - i_wake_peak_ma
     - peak VDD current from RET falling to the first read, which includes the periphery's restore when ISO falls
   * - i_read_peak_ma, i_read_least_peak_ma
     - peak VDD current of the heaviest and of the lightest read
   * - wake_over_read, charge_over_least_read
     - i_wake_peak_ma over i_read_peak_ma, and i_charge_peak_ma over i_read_least_peak_ma
   * - vddp_droop_mv
     - VDD minus the lowest VDDP in the reads
   * - read_errors
     - bits of DOUT wrong at the end of each read's cycle, of 64
   * - i_sleep_collapsed_na, i_sleep_mid_na, i_sleep_full_na
     - the sleeping switch's VDD current with its VDDP at 0 V, half of VDD and VDD

Results
-------

Each column is from ``signoff sim signoff/vanrow.toml power_switch --corner CORNER -j 1``, with the power switch and the periphery on their schematics and the array_core extracted. The budgets are from the Budgets table of Vanrow architecture. They ask for VDDP within 50 mV of VDD 20 ns after RET falls at ss_cold, at most 50 mV of droop in a read at ss_cold, and a wake peak no larger than a read's at every corner.

.. list-table:: Power switch, schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - settle_ns
     - 2.88
     - 8.44
     - 2.42
     - 8.32
     - 3.87
   * - iso_fall_ns
     - 4.92
     - 12.53
     - 4.55
     - 12.34
     - 8.71
   * - vddp_gap_at_iso_mv
     - 5.1
     - 1.7
     - 12.9
     - 1.6
     - 6.8
   * - vddp_share_at_turn_on
     - 0.976
     - 0.904
     - 0.995
     - 0.830
     - 0.990
   * - i_charge_peak_ma
     - 1.04
     - 0.36
     - 1.65
     - 0.47
     - 0.53
   * - i_wake_peak_ma
     - 2.55
     - 0.64
     - 3.58
     - 0.60
     - 1.40
   * - i_read_peak_ma
     - 4.42
     - 1.14
     - 5.53
     - 1.15
     - 2.40
   * - i_read_least_peak_ma
     - 2.43
     - 0.67
     - 3.16
     - 0.61
     - 1.07
   * - wake_over_read
     - 0.58
     - 0.57
     - 0.65
     - 0.52
     - 0.59
   * - charge_over_least_read
     - 0.43
     - 0.54
     - 0.52
     - 0.77
     - 0.49
   * - vddp_droop_mv
     - 44.7
     - 25.2
     - 51.4
     - 28.0
     - 34.7
   * - read_errors
     - 0
     - 0
     - 0
     - 0
     - 0
   * - iso_rise_ns
     - 0.34
     - 0.98
     - 0.28
     - 0.97
     - 0.61
   * - i_sleep_collapsed_na
     - 0.029
     - 0.015
     - 4.616
     - 0.015
     - 5.188
   * - i_sleep_mid_na
     - 0.022
     - 0.013
     - 3.670
     - 0.013
     - 4.206
   * - i_sleep_full_na
     - 0.020
     - 0.012
     - 1.392
     - 0.012
     - 1.075

Every budget is met. The wake settles in at most 8.44 ns (ss_cold) and the droop at ss_cold is 25.2 mV. The wake's peak is at most 0.65 of the heaviest read's (ff_hot), and the headers' own inrush ahead of ISO is at most 0.77 of the lightest read's (sf_cold). Every read returned its word. At every corner the wake's peak comes after ISO falls, when the periphery restores its bitlines, and not while the headers charge VDDP.

The comparison of the wake with a read depends on the word read. The wake restores all 16 read bitlines from VSS, as a read of a word of ones does at its falling edge. With reads of checkerboard words, which discharge 8 bitlines, an earlier run of this bench found the wake's peak at ff_hot 1.12 times the read's (see the design failures of the power switch).

The droop at ff_hot, 51.4 mV, is above 50 mV. The budget holds the droop at ss_cold only, where the access time is set, and the reads at ff_hot returned every bit.

Not run
-------

- The cell has no layout, so no figure here includes its wiring or the resistance of VDDP's grid.
- The gated cells do not exist yet. In this bench the periphery's n-wells are on VDDP, and the output latches and DOUT drivers, which the architecture keeps always on, are gated with the rest of the columns, so VDDP carries more than it will.
- Mismatch, supply ramps, and a reset in sleep through the controller were not simulated. A wake from a partly decayed VDDP was not run either: the detector then fires as soon as RET falls, and only the gate's ramp limits the main header's inrush.
- The whole macro's current at the VDD pin in sleep, budgeted at 5 uA, is not measured here. The sleep figures are the cell's own.
