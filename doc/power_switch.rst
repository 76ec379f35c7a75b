Power switch
============

The power switch gates the periphery's supply in deep sleep. It is an xschem leaf cell (``xschem/power_switch.sch``) on the always-on VDD. Two PMOS headers connect VDD to VDDP, the switched rail: a weak header that turns on as soon as RET falls, and a main header of 540 um that a detector on VDDP turns on once VDDP is high. The cell is also the always-on buffer of RET. Its output ISO is high while RET is high and stays high in the wake until the main header is fully on, and the periphery takes ISO wherever it takes RET today. Every PMOS in the cell is at 0.25 um or longer, so that no minimum-length PMOS leaks with the full supply across it in sleep.

The cell is simulated from its schematic in the macro benches, with the gated periphery as its load. No layout of the cell exists.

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
   * - RETA
     - output
     - RET buffered for the periphery: forces PRE_N high and turns off the 16 write drivers' headers
   * - VDD, VSS
     - supply
     - always-on supply, 1.35 to 1.95 V

Operation
---------

When RET rises, RETB falls and ISO rises through three more stages, within 1 ns at ss_cold. RETB also clears the latch of the detector, so the main header's gate (GM) rises and the header turns off, and RETD turns the weak header off. VDDP then decays through the periphery's leakage, slowly at the cold corners.

In sleep every node of the cell sits at a rail. The only devices whose gates see VDDP at an intermediate level are in the detector, and its pull-down path is cut by MNR, which RETB holds off. MNR is at the top of the stack, so the node below it is held at VSS whenever VDDP is high and never drifts up through the VDDP-gated device. The cell then draws only leakage from VDD at any level of VDDP, at most 5.2 nA (fs_hot, VDDP collapsed) in the development bench that was used while sizing (its failure notes describe it).

When RET falls, RETD falls and the weak header (16 um) charges VDDP. The detector's output DETN is a complex gate in which a strong PMOS pair (MPV, MPH) works against a weak, long NMOS (MNV), both gated by VDDP. In a slow ramp of VDDP in a deck of the cell alone, run while sizing, DETN fell with VDDP at 50 to 59% of VDD over the five corners (a 200 ns ramp). MNV's small current delays the fall, so in the wake VDDP was at 83 to 99.5% of VDD when the main header's gate crossed half of VDD in that development bench. ON then rises, MNH holds DETN low and MPH opens the pull-up, so the latch holds the header on until RET rises again. A droop of VDDP in a read cannot turn it off. A 1 um NMOS (MNG) pulls GM down over a few nanoseconds, so the header turns on gradually and its inrush stays small. No clock edge takes part, so a wake after a reset in sleep or with the clock stopped completes alone.

ISO falls when ONF rises. ONF is an inverter of GM skewed towards a low trip, so it rises only when GM is close to VSS and the header is fully on. At ss_cold the header barely conducts with GM at 0.5 V. In the development bench VDDP was within 1.6 to 12.9 mV of VDD at every corner when ISO fell.

ISO's release then waits on MNS2, 6 um long, which discharges the NAND's output slowly. Releasing ISO fires the periphery as a clock edge does while CLK is high, and with MNS2 at minimum length that burst came while the regulator was still recharging VDDA: at ss_cold the two added up to 1.08 of a read's peak current in sleep_entry (core failure notes). In a deck of the cell alone (a scratch deck: 100 pF and 20 kohm on VDDP, VDDP starting 150 mV below VDD), RET's fall to ISO's fall takes 8.8 ns at tt, 18.7 ns at ss_cold and 8.3 ns at ff_hot with MNS2 at 0.42 / 6 um, against 3.8, 8.2 and 3.5 ns at 1 / 0.15 um.

A collapsed VDDP leaves every read and write bitline near VSS. RETA, a
buffer of RET, releases the precharge row and the write drivers' headers as
soon as RET falls, so the bitlines are restored while the weak header charges
VDDP and before ISO lets the clock back in.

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
     - weak header, which charges VDDP in a few ns while the headers' own peak stays under a read's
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
     - 4 / 0.25, 1 / 0.25, 1 / 0.15, 0.42 / 6
     - NAND of RETB and ONF, skewed for ISO's rise; MNS2 long, so that ISO's release waits for VDDA's recharge to pass its peak
   * - MPB, MNB
     - 4 / 0.25, 6 / 0.15
     - buffer, skewed for ISO's rise
   * - MPO, MNO
     - 64 / 0.25 (8 fingers), 4 / 0.25
     - ISO driver, MNO long because it has VDD across it in sleep
   * - MPWB, MNWB
     - 4 / 0.25, 2 / 0.15
     - RETA driver, the precharge forcing in the timing block, 16 header gates and wire


Results
-------

The switch is measured in the macro benches, on the schematic with the array_core extracted: read_write holds VDDP's droop in reads, sleep_entry the settling after a wake from the VDDP that a 50 us sleep leaves and the wake's peak current, wake_reset the same from a collapsed VDDP after a reset, retention the whole macro's current in sleep, and sense_sleep the current of the switch with two sense columns while a read bitline sweeps the rails. The figures are in the datasheet, and the rows are in the configuration of the macro.

The on resistance and gate capacitance of MPM, its off current and the detector's trip are from decks of the cell alone with the kit's models at the project's corner settings, run while sizing and not kept in the project.

Not run
-------

- The cell has no layout, so no figure includes its wiring or the resistance of VDDP's grid.
- Mismatch and supply ramps were not simulated.
