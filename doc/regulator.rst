Retention regulator
===================

The retention regulator supplies the array (VDDA) at 1.0 V while RET is high. It is a five-transistor OTA driving a PMOS pass device from VDDR, with a MIM output capacitor on VDDA. The loop is closed at unity gain. VDDA goes to the OTA's non-inverting input, which is the diode side of the mirror load, and VREF goes to the inverting input. A rise of VDDA therefore raises the OTA output and the pass-device gate, which turns the pass device down. While RET is low the OTA and the bleeder are off and a pull-down holds the gate at VSS, so the pass device is fully on and VDDA follows VDD.

Blocks
------

``ota`` and ``pass_stage`` are xschem leaf cells. ``spice/regulator.sp`` joins them in ``regulator_open``, which keeps the OTA output (OUT) and the pass-device gate (GATE) as separate ports, and in ``regulator``, which instantiates ``regulator_open`` with both ports on one net. Only the stability testbench uses ``regulator_open``, to place its probe between the two nodes.

.. list-table:: Ports
   :header-rows: 1

   * - Block
     - Ports
   * - ota
     - INP INN OUT EN IBN VDD VSS
   * - pass_stage
     - GATE VDDA RET IREF VDDR VSS
   * - regulator
     - VREF IREF RET VDDA VDDR VSS
   * - regulator_open
     - VREF IREF RET VDDA VDDR VSS OUT GATE

In ``regulator`` the OTA's EN is RET, its IBN is the IREF net (diode-connected in ``pass_stage``) and its supply is VDDR.

Design
------

The load spans 10 nA to 20 uA, so the output pole moves over three decades. The loop is Miller compensated with 3 pF from VDDA to the gate through a nulling resistor. The dominant pole is at the gate and the unity-gain frequency is about gm(OTA)/Cc, near 200 kHz. A 1 uA bleeder on VDDA keeps the pass device's transconductance, and so the output pole, well above that frequency at the lightest load. The nulling resistor is about 1/gm of the pass device at the bleeder current. The compensation zero is therefore in the left half plane at every load except the lightest at the hot corners, where it is in the right half plane but above 5 MHz, far beyond the unity-gain frequency.

The OTA works in weak inversion on a 0.4 uA tail. The mirror load uses 0.18 um PMOS devices because the long-channel PMOS threshold of pfet_01v8 leaves too little headroom for the input pair at 1.35 V and -40 C. At 0.18 um the diode drop is about 0.88 V at sf_cold, and the mirror error from drain-induced barrier lowering at ff_hot stays near 1.4 over 0.8 V of drain voltage.

The pass device is sized at ss_cold, where the OTA output reaches its lowest level (about 0.25 V with VDDA at 0.93 V). It uses 0.18 um rather than the minimum length because the off current of pfet_01v8 at 0.15 um and ff_hot is larger than the bleeder can absorb (see the design failures of the regulator).

.. list-table:: Device sizes
   :header-rows: 1

   * - Device
     - Size
     - Role
   * - M1, M2
     - W 2 um, L 2 um
     - NMOS input pair, 0.2 uA a side
   * - M3, M4
     - W 4 um, L 0.18 um
     - PMOS mirror load, M3 diode-connected on the INP side
   * - M5
     - W 1 um, L 0.15 um
     - tail switch, gate EN
   * - MH
     - W 2 um, L 0.15 um
     - supply header of the mirror, off while EN is low
   * - MEP, MEN
     - W 0.42 um, L 0.25 um; W 0.42 um, L 0.15 um
     - inverter for the header; MEP is off in sleep with the supply across it, so it is 0.25 um long
   * - M6
     - W 4 um (four fingers), L 4 um
     - tail source, 0.4 uA from IBN
   * - MP
     - W 160 um (16 fingers), L 0.18 um
     - pass device
   * - CO1 to CO3
     - 29 um by 29 um MIM each
     - output capacitor, 5.1 pF
   * - CC1, CC2
     - 27.5 um by 27.5 um MIM each
     - Miller capacitor, 3.1 pF
   * - RZ
     - res_high_po_0p35, L 35 um
     - nulling resistor, about 39 kohm
   * - MD
     - W 1 um, L 4 um
     - IREF diode, 100 nA
   * - MB, MBE
     - W 10 um (ten fingers), L 4 um; W 1 um, L 0.15 um
     - bleeder source, 1 uA, and its RET switch
   * - MIP, MIN
     - W 1 um, L 0.25 um; W 0.5 um, L 0.15 um
     - RET inverter on VDDR; MIP is off in sleep with VDDR across it, so it is 0.25 um long
   * - MPD
     - W 0.42 um, L 3 um
     - gate pull-down while RET is low. The Miller capacitor holds the gate as VDDA rises, so this device's current sets VDDA's recharge at wake; at 1.5 um that recharge peaked with the headers' inrush after a reset in sleep at ss_cold (core failure notes)

The bias mirrors are built from fingers of the diode's own 1 um width. With single wide devices the narrow-width threshold shift of the 1 um diode made the bleeder 1.5 uA at tt. The MIM capacitors take about 4,000 um2.

Stability testbench
-------------------

``benches/regulator.sp`` loads VDDA with the array core in its sleep state and with a load current ``iload``. Word lines are at VSS, PRE_N is at VDD, the read and write bitlines float, and the cells hold the checkerboard pattern at VREF, from the .ic and .nodeset lines that the array generator writes. VREF comes through 10 kohm, RET through 1 kohm, and IREF is a 100 nA source with 1 Gohm of output resistance.

The operating point is solved in two steps. A 20 us transient comes first. Its own operating point holds every cell at its stored state through the .ic lines, so gmin and source stepping may be used there, and the loop then settles with the cells released. The settled VDDA and gate voltage become the starting values of the .nodeset lines on VDDA, the gate and the OTA output (``alterparam`` and ``reset``, which keep the mismatch sample), and the operating point is then solved by Newton iteration alone from these values and the cells' .nodeset lines. Both AC runs solve it in the same way. Gmin and source stepping are not allowed in this step, because they restart every node from zero and can leave a cell at Q = QB. Newton from the cells' .nodeset lines alone diverged in 14 of the 80 mismatch runs (see the design failures of the regulator). A run whose operating point does not converge ends with an ngspice error and gives no figure.

Stability is measured with Tian's double injection at the pass-device gate. A zero-volt source lies between the OTA output and the gate, and a current source injects into the OTA output. Two AC runs are made, one with the voltage injection and one with the current injection. From them the testbench forms the voltage and current return ratios Tv and Ti and combines them as T = (Tv Ti - 1)/(Tv + Ti + 2), following Middlebrook's double-injection result (Shanin, "Feedback as Superposition", chapter 4 and appendix A). The break at the OTA output keeps the gate's loading in place, as "Simulating the Loop Transfer Function of Feedback Systems: Breaking the Loop" (Sahu, Milner and Rincón-Mora) requires. The phase margin is 180 degrees plus the phase of T where its magnitude first falls through 1.

Where the loop gain has no unity crossing, the measure finds nothing and the run is void, so no phase margin is reported. The run is also voided where the magnitude of T crosses 1 more than once, and, with a single crossing, where the phase of T at 10 Hz is more than 30 degrees from zero or the margin falls outside -180 to 180 degrees, because a phase wrapped by a turn or a second crossing would give a plausible but false margin.

.. list-table:: Figures
   :header-rows: 1

   * - Figure
     - Meaning
   * - vout_v
     - VDDA at the operating point, V
   * - pm_deg
     - phase margin, degrees
   * - i_pass_ua
     - pass-device drain current, uA
   * - cell_split_min_v
     - smallest abs(V(Q) - V(QB)) over the 256 cells, V
   * - ugf_hz, dc_gain_db
     - loop unity-gain frequency and low-frequency loop gain

cell_split_min_v must stay above 0.8 V. A smaller value means that the operating point lost the .nodeset states and the cells settled at Q = QB, which draws crowbar current and loads VDDA wrongly.

Results
-------

The table is from ``signoff sim signoff/vanrow.toml regulator --samples 0 -j 2``, with the regulator on the schematic and the array_core extracted from its layout (capacitance only), after the bench began to start its operating point from a settled transient. The specification's limits are 0.93 V to 1.07 V and 45 degrees.

.. list-table:: Regulator results, schematic regulator and extracted array
   :header-rows: 1

   * - Corner
     - iload
     - vout_v (V)
     - pm_deg
     - i_pass_ua
     - cell_split_min_v (V)
     - ugf_hz (kHz)
     - dc_gain_db
   * - tt
     - 10n
     - 1.0058
     - 61.1
     - 1.05
     - 1.0059
     - 178
     - 52.3
   * - tt
     - 1u
     - 1.0038
     - 75.8
     - 2.04
     - 1.0039
     - 194
     - 52.4
   * - tt
     - 20u
     - 0.9970
     - 96.0
     - 21.04
     - 0.9971
     - 220
     - 53.0
   * - ss_cold
     - 10n
     - 1.0032
     - 62.8
     - 1.09
     - 1.0033
     - 201
     - 54.2
   * - ss_cold
     - 1u
     - 1.0018
     - 78.5
     - 2.08
     - 1.0018
     - 220
     - 54.2
   * - ss_cold
     - 20u
     - 0.9963
     - 99.1
     - 21.08
     - 0.9964
     - 248
     - 52.9
   * - ff_hot
     - 10n
     - 1.0105
     - 65.9
     - 1.02
     - 1.0107
     - 151
     - 45.5
   * - ff_hot
     - 1u
     - 1.0077
     - 77.5
     - 2.01
     - 1.0078
     - 163
     - 46.4
   * - ff_hot
     - 20u
     - 0.9974
     - 93.6
     - 21.01
     - 0.9974
     - 184
     - 47.6
   * - sf_cold
     - 10n
     - 1.0040
     - 59.5
     - 0.88
     - 1.0042
     - 185
     - 50.7
   * - sf_cold
     - 1u
     - 1.0020
     - 77.3
     - 1.87
     - 1.0021
     - 206
     - 50.5
   * - sf_cold
     - 20u
     - 0.9916
     - 97.5
     - 20.87
     - 0.9922
     - 242
     - 37.6
   * - fs_hot
     - 10n
     - 1.0065
     - 66.4
     - 1.15
     - 1.0065
     - 158
     - 49.9
   * - fs_hot
     - 1u
     - 1.0042
     - 77.9
     - 2.14
     - 1.0042
     - 169
     - 50.1
   * - fs_hot
     - 20u
     - 0.9952
     - 95.1
     - 21.14
     - 0.9953
     - 189
     - 50.6

The lowest phase margin is 59.5 degrees (sf_cold, 10 nA), above the 55 degree design target. The largest VDDA error is 10.5 mV (ff_hot, 10 nA). At 10 nA the pass-device current is the bleeder plus the array's leakage, which is small at every corner.

Against the earlier bench, which ran Newton from the cells' .nodeset lines alone, VDDA moved by at most 63 uV and the phase margin by at most 0.26 degrees (both at ff_hot and 10 nA), and cell_split_min_v by at most 0.56 mV (sf_cold, 20 uA). These are differences of convergence, not of the circuit. With reltol at 1e-6 and vntol at 1 nV, both benches give the same figures at ff_hot and 10 nA (VDDA 1.01054 V, 65.94 degrees, 1.0244 uA), which the new bench also gives at the default tolerance. cell_split_min_v is only good to the default reltol (1e-3), so it can exceed VDDA by a fraction of a millivolt.

.. list-table:: Regulator under mismatch, 20 samples, schematic regulator and extracted array
   :header-rows: 1

   * - Corner
     - iload
     - vout_v (V)
     - pm_deg, lowest
     - cell_split_min_v (V), lowest
   * - ff_hot
     - 10n
     - 0.9952 to 1.0298
     - 63.9
     - 0.9953
   * - ff_hot
     - 20u
     - 0.9819 to 1.0167
     - 93.3
     - 0.9826
   * - sf_cold
     - 10n
     - 0.9875 to 1.0246
     - 55.0
     - 0.9875
   * - sf_cold
     - 20u
     - 0.9761 to 1.0103
     - 96.8
     - 0.9762

The mismatch table is from ``signoff sim signoff/vanrow.toml regulator --corner ff_hot,sf_cold --samples 20 --at iload=10n,20u -j 2``. Every run found its operating point with every cell in its stored state. The lowest phase margin is 55.0 degrees (sf_cold, 10 nA, sample 2) and the widest VDDA error is 29.8 mV (ff_hot, 10 nA, sample 18).

One run takes about 40 s on one ngspice thread, and about 75 s where the transient's operating point needs gmin stepping. It holds about 2.1 GB.

Planted fault
-------------

``tests/faults/regulator_bleeder_phase.patch`` drives the bleeder switch from RETB in place of RET, so the bleeder is off in sleep. At 10 nA the pass device then carries only the load and the array's leakage. At tt, ss_cold and sf_cold its output pole falls below the unity-gain frequency and the phase margin becomes negative (-67, -72 and -69 degrees). At ff_hot and fs_hot the pass device's off current exceeds the load, VDDA rises to 1.32 V and 1.17 V, and the loop has no unity crossing. The fault is listed against the regulator_phase_margin row, and ``signoff run signoff/vanrow.toml --only faults -j 2 --out build/signoff-regulator`` reports it caught (753 s on two cores).
