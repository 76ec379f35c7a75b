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
