Bit cell failures
=================

No sizing of the bit cell has missed a row so far. The entries below are faults of its reasons and of its measurements.

Pull-down reason
----------------

What failed
   The first schematic gave the pull-down width as the beta ratio that sets the hold margin at 0.93 V.

Cause
   In hold both word lines are low, so the access devices play no part and no beta ratio enters the hold margin. Widening the pull-downs from 0.42 to 0.64 um moves the nominal hold margin at sf_cold by less than 2 mV and lowers the write margin at ss_cold by about 25 mV.

Fix
   The reason beside MNL and MNR now gives the real trade (VT mismatch against write margin).

Not-a-number in the butterfly data
----------------------------------

What failed
   The garbled-file case of the hold margin tests, a curve with ``nan`` in one row, passed the number check in scripts/snm.tcl and stopped later with a Tcl error trace.

Cause
   Tcl's ``string is double`` accepts ``nan``.

Fix
   Every field must now match a plain decimal pattern, so the file is refused with a message and exit status 1.


Planted pull-up fault on the drawn cell
---------------------------------------

What failed
   The planted fault logic_size_pullups, which draws the bit cell's pull-ups
   at logic size (1/0.15 in place of 0.42/0.5) in the schematic, was caught
   by the write_margin row until the bit cell was drawn. In the first sign-off
   run with the drawn cell (``signoff run signoff/vanrow.toml -j 4``), no item
   of write_margin went from pass to fail.

Cause
   write_margin now simulates the bit cell extracted from its layout, as row 4
   of the specification asks, and the patch changes only the schematic. The
   drawn cell has no room for a 1 um pull-up: the PMOS diffusion lies between
   the poly contacts of the cross-coupling and the well tap, which fix its
   width at 0.42 um. In a scratch copy, the slip that the drawn cell can take
   (both pull-ups at 0.42/0.15, in the schematic and in the layout, so that
   DRC and LVS still pass) gave a write margin of 211 mV at ss_cold (mean
   minus three sigma of 50, ``signoff sim signoff/vanrow.toml write_margin
   --corner ss_cold``), above the 150 mV row, so the row does not catch it
   either.

Open
   The fault stays in, listed as a miss in the pending list. A fault for the
   drawn cell that the row catches, and the question of whether a
   minimum-length pull-up should be caught by a tighter project row, are
   left for the next layout work.
