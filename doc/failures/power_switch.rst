Power switch design failures
============================

The runs below used a development bench of the cell, ``power_switch``, whose load was the
periphery before it was moved to VDDP: timing, the decoder, the columns and the precharge row
ran from VDDP with their n-wells on it, and took ISO where they had taken RET. The bench was
removed once the macro benches (read_write, sleep_entry, wake_reset, retention and
sense_sleep) measured the same figures on the gated periphery.

ISO too slow at sleep entry
---------------------------

The first cell drove ISO from a NAND2 of RETB and ONF with a 6 um PMOS at 0.25 um. In the testbench at ss_cold ISO reached half of VDD 2.2 ns after RET, rising at about 0.37 V/ns (``signoff sim signoff/vanrow.toml power_switch --corner ss_cold -j 1``).

Cause: ISO carries 150 fF of added wire and clamp load beside the periphery's own RET inputs, and a pfet_01v8 at 0.25 um, 1.35 V and -40 C gives little current per micron. The NAND's input also loaded RETB, so a wider NAND would have loaded RET in turn.

Fix: the NAND now drives a buffer of two inverters, the last with a 64 um PMOS, and its first PMOS and the buffer's NMOS are skewed for the rising edge. ISO now rises 0.98 ns after RET at ss_cold, through four stages.

Wake peak above a checkerboard read at ff_hot
---------------------------------------------

With reads of checkerboard words, the peak VDD current in the wake at ff_hot was 3.60 mA against 3.22 mA in the reads, 1.12 times the read's (same command at ff_hot). A run with a meter on each block's supply showed the wake's peak 0.35 ns after ISO fell: 2.56 mA into the precharge row and 0.67 mA into the columns. The headers' own charging of VDDP peaked at about 1.6 mA.

Cause: a collapsed VDDP leaves every read bitline and write bitline at VSS. When ISO falls, the precharge row restores all 16 read bitlines at once and the write drivers restore their bitlines. A checkerboard read discharges only 8 read bitlines, so its precharge draws about half as much.

Fix: none in the cell, which cannot shape the periphery's own restore. The benches that judge the wake's peak (sleep_entry and wake_reset) each read a word of ones, which discharges all 16 read bitlines as the wake does, and compare the wake with the heaviest read of the run.

Detector node creeping in sleep
-------------------------------

With the enable device (MNR) at the foot of the detector's pull-down, the sleeping switch drew about 2 nA at ss_cold with VDDP at half of VDD or at VDD, where its leakage is below 0.02 nA, and the current fell only slowly over tens of nanoseconds. A 10 ns mean of the supply current also moved by a few nA from one run to the next.

Cause: two effects. The node between the VDDP-gated NMOS and the off enable device floated, and VDDP charged it through the VDDP-gated device in weak inversion, with a current that fades only as the inverse of time. Separately, the trapezoidal rule rang in the supply source's current after each step of the ideal source on VDDP, by several hundred nanoamperes from one time step to the next.

Fix: MNR moved to the top of the stack, next to DETN, so the node below it is held at VSS by the VDDP-gated device whenever VDDP is high. The testbench drives the sleeping switch's VDDP through 1 kohm and steps it upwards from 0, so each level starts settled. The means now match an operating point of the cell alone within 0.1 nA.

Headers' inrush above the lightest read at the cold corners
-----------------------------------------------------------

With a 2 um gate pull-down (MNG), the peak VDD current ahead of ISO's fall was 0.97 mA at sf_cold and 0.69 mA at ss_cold, against 0.60 and 0.67 mA for the lightest read of the same runs (a word of zeros), 1.62 and 1.04 times its peak (``signoff sim signoff/vanrow.toml power_switch --corner sf_cold -j 1``, and ss_cold).

Cause: at the cold corners the main header conducts only once its gate is below about 0.5 V, and VDDP still sits about 0.2 V short of VDD when it does. The gate's fall, about 0.8 V/ns at ss_cold, pulled its charge through the header's gate capacitance from VDD and turned the header on fast enough to lift VDDP by 0.15 V in 0.5 ns.

Fix: MNG was halved to 1 um. The headers' peak became 0.47 mA at sf_cold and 0.36 mA at ss_cold, 0.77 and 0.54 times the lightest read's, and VDDP now settles in 8.3 and 8.4 ns.
