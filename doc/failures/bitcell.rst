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
