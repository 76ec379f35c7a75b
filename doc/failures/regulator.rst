Regulator design failures
=========================

Pass device leakage at ff_hot
-----------------------------

The first pass device was 100 um wide at 0.15 um. In a first run of the regulator with a plain current load in place of the array, VDDA rose to 1.23 V at ff_hot and 10 nA with the gate at VDDR, and the phase-margin measure found no unity crossing.

Cause: pfet_01v8 has a steep threshold roll-off near minimum length. At 0.15 um and ff_hot the device leaked more with zero gate drive than the 1 uA bleeder could sink.

Fix: the pass device was made 160 um wide at 0.18 um. Its off current at ff_hot is then tens of nA, and it still carries more than twice 20 uA plus the bleeder at ss_cold and sf_cold with the gate at the OTA's lowest output.

Mirror load at minimum length
-----------------------------

With the mirror load at 0.15 um, the loop gain at ff_hot was 39 dB and VDDA fell to 0.976 V at 20 uA. With VDDA held at 0.93 V the OTA output could not fall below 1.2 V at ff_hot.

Cause: drain-induced barrier lowering. At ff_hot a 0.15 um PMOS carries about 3.3 times the current at 0.8 V of drain voltage that it carries as a diode, so the mirror output fights the input pair and the gain collapses.

Fix: the mirror devices were lengthened to 0.18 um, where the ratio is about 1.4 and the diode drop still leaves the pair saturated at sf_cold. VDDA at ff_hot and 20 uA became 0.997 V and the loop gain 47.6 dB.

Bias mirror ratios
------------------

With a single 4 um tail device and a single 10 um bleeder device against the 1 um IREF diode, the tail carried 0.48 uA and the bleeder 1.29 uA at ff_hot (1.50 uA at tt). The regulator's own current at ff_hot was 1.87 uA, above its 1.6 uA budget.

Cause: the narrow-width threshold shift of the 1 um diode, which weak inversion turns into a large current ratio error.

Fix: the tail and bleeder devices were split into fingers of the diode's own 1 um width. The tail now carries 0.385 uA and the bleeder 0.99 uA at ff_hot, 1.47 uA with IREF.

Active-mode current through the disabled OTA
--------------------------------------------

The first macro run with the regulator in place drew 75 uW more at typical than the same run with a plain pass device, before the first clock edge and in idle cycles alike, and the read energy at tt rose from 3.76 to 4.51 pJ. An operating point of the regulator alone with RET low gave 43.6 uA from VDDR at tt.

Cause: with RET low the tail switch is off, but the pull-down holds the OTA output at VSS while VDDA (1.8 V) and VREF (1.0 V) keep both input devices on. Current flowed from VDD through the diode M3, the input device M1, the tail node and M2 into the held-down output, and through M4 as well.

Fix: the mirror is fed through a PMOS header (MH) that a small inverter turns off while EN is low. The regulator alone now draws about 0.1 uA with RET low.

Operating point under mismatch
------------------------------

The regulator's mismatch rows (regulator_vout_mismatch,
regulator_phase_margin_mismatch and regulator_cells_split_mismatch) ran 20
fixed-seed samples at ff_hot and sf_cold, 10 nA and 20 uA, on the schematic
regulator and the extracted array (``signoff sim signoff/vanrow.toml
regulator --corner ff_hot,sf_cold --samples 20 --at iload=10n,20u``). In 14 of
the 80 runs ngspice found no operating point, so those rows have no value
there: 2 at ff_hot and 20 uA, 3 at sf_cold and 10 nA, 9 at sf_cold and 20 uA.
The 66 runs that converged gave VDDA from 0.9866 to 1.0297 V and a phase
margin of at least 56.9 deg, and no cell had lost its state.

Cause: the bench solves the operating point by Newton iteration alone,
started from the stored cell states (.nodeset), because gmin and source
stepping pull both storage nodes of a cell towards the same voltage and can
settle on the metastable point Q = QB. From the stored states, Newton diverged
in those 14 runs: storage nodes and the floating write bitlines went to tens
of volts.

Attempts, each on the failing runs' own decks with the same seeds:

1. Newton, then gmin stepping (no source stepping): every run converged, but
   a cell settled at Q = QB in ff_hot 20 uA sample 2 (0.46 mV apart) and in
   sf_cold 20 uA sample 1 (22.6 mV apart).
2. Operating point by a transient from the stored states (.nodeset or .ic,
   5 us): the .ic lines do not hold in this transient, and VDDA had not
   settled (1.78 V and 1.27 V) where the load is 10 nA.
3. Starting guesses and limits: 1000 Newton iterations in place of 100
   (one more run converged, with a cell at Q = QB), a 1 Tohm shunt on every
   node, the write bitlines set to 0 V, the pass device's gate set to VDD, and
   a first operating point at 10 nA before the one at 20 uA. None of the
   failing runs converged with its cells in their stored states.
4. Write drivers and sense columns on the bitlines, as in the macro in
   sleep: the columns block with RET high, CLKL, LATCH_N, WDEN and SAE at
   VSS (the levels that the timing block holds while RET is high) and DIN at
   VSS. This is faithful, but the write-driver header is then off and WDEN
   holds both pull-downs off, so the write bitlines still see off devices
   alone. Newton still diverged in ff_hot 20 uA sample 2, with the gate at
   -29 V and bitlines at tens of volts, and the run grew to 2.5 GB and 62 s.
5. ngspice's node damping (``.option nodedamping``), Newton only: fewer
   nodes left the supply range, but ff_hot 20 uA sample 2 found no operating
   point.
6. Gmin stepping as in SPICE3 (``gminsteps`` 4, from 1e-8 S), which starts
   from the stored states, after Newton: ff_hot 20 uA samples 2 and 13
   converged with every cell in its state, sf_cold 10 nA sample 2 and
   sf_cold 20 uA sample 8 found no operating point (also from 1e-6 S, and
   with node damping), and sf_cold 20 uA sample 1 converged with a cell at
   Q = QB (98 uV apart).
7. .nodeset on all 831 nodes, copied from the end of a 20 us transient of
   the same deck (cells held by .ic through the transient's operating point)
   in sf_cold 10 nA sample 2: Newton converged with the cells in their states
   and VDDA at 0.9876 V. It converged as well with .nodeset on the 15 nodes
   of the regulator and its inputs alone, and on the gate and the OTA output
   alone, so the divergence starts at the loop's starting point and not at
   the cells or the floating bitlines.
8. The bench as in 7, in one run: the settled VDDA and gate are passed
   through ``alterparam`` and ``reset`` to the .nodeset lines, and the
   transient's operating point is solved by Newton only. 18 of the 20
   samples at sf_cold and 20 uA converged, all with the cells in their
   states. In samples 1 and 17 the transient's operating point found no
   solution.
9. As 8, with gmin and source stepping allowed for the transient's operating
   point only, where the .ic lines hold every cell. Samples 1 and 17 then
   converged, and so did all 80 runs.

Fix: attempt 9 is the bench. Its operating point is a true operating point,
found by Newton alone from the settled loop and the stored states. The 80
runs (``signoff sim signoff/vanrow.toml regulator --corner ff_hot,sf_cold
--samples 20 --at iload=10n,20u -j 2``, schematic regulator, extracted array)
gave VDDA from 0.9761 to 1.0298 V, a phase margin of at least 55.0 deg
(sf_cold, 10 nA, sample 2) and a smallest split of 0.9762 V, so every cell
kept its state and the three rows are met.

VDDA's recharge at wake above a read's peak current
---------------------------------------------------

What failed: once the periphery was gated, the project rows on the wake's peak
current (sleep_wake_peak and wake_reset_peak) compared the whole macro's peak
at the wake with its peak in the reads that follow. A deck of the regulator
and the extracted array alone, woken from sleep at 1 us (a scratch deck, not
kept), gave a peak of 7.6 mA from VDDR at tt and 9.9 mA at ff_hot, against
reads that peak at 3.7 and 5.3 mA in the macro benches.

Cause: the gate pull-down (MPD, 1 um at minimum length) pulled the pass
device's gate to VSS in about a nanosecond. The nulling resistor in series
with the Miller capacitor (about 39 kohm and 3 pF) isolates the capacitor at
that speed, so nothing slowed the gate, and the 160 um pass device recharged
VDDA's 5 pF from 1.0 V to VDD in about 1.3 ns.

Fix: MPD is 0.42 um wide and 1.5 um long. The same deck gives 1.1 mA at tt,
0.24 mA at ss_cold and 1.2 mA at ff_hot, with VDDA back within 50 mV of VDD in
8 ns at tt, 17 ns at ss_cold and 32 ns at fs_hot, still ahead of READY's four
cycles and of the first access after a reset. A pull-down 1 um long left 2.0
to 2.3 mA at tt and ff_hot, and one 2 um long kept VDDA low long enough to
slow the first reads after a reset at ss_cold (to 6.4 ns in wake_reset). The
OTA is off in active mode, so nothing fights the weaker pull-down once VDDA is
back.

The bleeder fault oscillates
----------------------------

What failed: the planted fault regulator_bleeder_phase (the bleeder switch on
RETB, so the bleeder is off in sleep) is entered against the phase-margin row.
In the CI run of ``signoff run signoff/vanrow.toml`` after the periphery was
gated, 3 of its 15 runs gave no value: ngspice found no operating point at
ss_cold, sf_cold and fs_hot with 10 nA, and the fault check failed.

Cause: with the bleeder off and 10 nA of load, the loop is unstable there. The
bench's first transient ends with VDDA at 1.26 V at ss_cold, still drifting,
and a 1 ms transient of the same deck (a scratch copy) showed a slow
oscillation, VDDA between 1.02 and 1.27 V with the gate swinging between 0.83
V and VDD. Newton from the transient's last point then diverges, and the
pseudo-transient fallback of the operating point cannot settle an unstable
loop.

Fix: the bench now measures VDDA's swing over the transient's last 5 us and
its distance from VREF at the end (late_swing_mv, late_error_mv). A loop that
swings by more than 5 mV or ends more than 100 mV from VREF has no settled
point, and Newton starts from the deck's own start (VDDA and the gate at
VREF) in its place. A loop that settled never takes that path, so the drawn
regulator's figures are unchanged (in ``signoff sim signoff/vanrow.toml
regulator --samples 0 -j 3``, its 15 runs swing by at most 0.001 mV and end
at most 10.5 mV from VREF). In the fault run of the next CI run (``make
test``), the fault's loop converged at tt and 10 nA from that start to a
phase margin of -65.5 deg, and the fault is caught there. It still finds no
operating point at ss_cold and sf_cold with 10 nA, and at ff_hot and 10 nA
the loop gain never crosses unity, so those runs give no value.
