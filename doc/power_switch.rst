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

In sleep every node of the cell that drives a gate sits at a rail. X1, between the NAND's two NMOS (MNS1 and MNS2), is the one node that floats in sleep, because both devices are off. No gate sees it, and it settles near VSS through MNS2's leakage (8 uV at ss_cold to 98 mV at ff_hot in sense_sleep, ``signoff sim signoff/vanrow.toml sense_sleep --corner tt,ss_cold,ff_hot,sf_cold,fs_hot``). Once VDDP has collapsed, N1 below MNR floats as well, since MNV and MNH are then off, and it too reaches no gate. The only devices whose gates see VDDP at an intermediate level are in the detector, and its pull-down path is cut by MNR, which RETB holds off. MNR is at the top of the stack, so the node below it is held at VSS whenever VDDP is high and never drifts up through the VDDP-gated device. The cell then draws only leakage from VDD. With two sense columns beside it, at every read bitline level from VSS to VDD, the settled current is at most 3.13 nA (ff_hot) in the same sense_sleep run.

When RET falls, RETD falls and the weak header (16 um) charges VDDP. The detector's output DETN is a complex gate in which a strong PMOS pair (MPV, MPH) works against a weak, long NMOS (MNV), both gated by VDDP. DETN falls only once VDDP is well above half of VDD, and MNV's small current delays the fall further, so the main header turns on with VDDP close to VDD. ON then rises, MNH holds DETN low and MPH opens the pull-up, so the latch holds the header on until RET rises again. A droop of VDDP in a read cannot turn it off. A 1 um NMOS (MNG) pulls GM down over a few nanoseconds, so the header turns on gradually and its inrush stays small. No clock edge takes part, so a wake after a reset in sleep or with the clock stopped completes alone.

ISO falls when ONF rises. ONF is an inverter of GM skewed towards a low trip, so it rises only when GM is close to VSS and the header is fully on. At ss_cold the header barely conducts with GM at 0.5 V. The macro benches check the order: wake_reset voids its run where ISO falls before VDDP is within 50 mV of VDD.

ISO's release then waits on MNS2, 6 um long, which discharges the NAND's output slowly. Releasing ISO fires the periphery as a clock edge does while CLK is high, and with MNS2 at minimum length that burst came while the regulator was still recharging VDDA: at ss_cold the two added up to 1.08 of a read's peak current in sleep_entry (core failure notes). RET's fall to ISO's fall from a collapsed VDDP is printed by wake_reset at every corner (iso_release_ns) and is the model's T_WAKE (model_match).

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
     - main header; with the weak header beside it, 24.5 ohm at ss_cold, 27.3 ohm at sf_cold, 10.3 ohm at tt and 9.2 ohm at ff_hot with 50 mV across them (header bench)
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

The headers' on resistance and the cell's off current come from ``benches/header.sp``, the cell alone with RET from a kit buffer, VDDP held 50 mV under VDD and then at VSS (``signoff sim benches/datasheet.toml header --corner tt,ss_cold,ff_hot,sf_cold,fs_hot``, also run by ``make datasheet-runs``). With VDDP at VSS and RET high the cell draws 0.35 to 0.43 nA at the cold corners and tt, 5.3 nA at ff_hot and 5.5 nA at fs_hot.

Not run
-------

- The cell has no layout, so no figure includes its wiring or the resistance of VDDP's grid.
- Mismatch and supply ramps were not simulated.
