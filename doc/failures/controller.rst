Access controller failures
==========================

Isolation cells in the netlist
------------------------------

The first synthesis mapped two gates of the wake count to
sky130_fd_sc_hd__lpflow_isobufsrc_1, an isolation cell for switched power
domains that the stock flow lists as not to be used. ABC picked it because it
is a cheap AND with one inverted input. The synthesis script now passes the
lpflow and probe cells to dfflibmap and abc as cells not to be used.

Outputs reported as undriven
----------------------------

``check -assert`` failed after mapping with RDEN, WREN, RET and READY used but
not driven. Yosys did not know the kit cells, so it could not tell the
flip-flop and latch Q pins from inputs. The script now reads the typical
Liberty file with ``read_liberty -lib`` before the RTL.

Slow enables at the slow corner
-------------------------------

With the enable latches and the RET and READY flip-flops at size 1, the
transistor netlist at ss, 1.35 V and -40 C with 50 fF on each output took
3.2 ns from EN to RDEN at 50% and 3.1 ns for the RDEN rise from 10% to 90%.
RDEN was still at 0.68 V, half of VDD, 2.5 ns into a high phase in which the
access had been captured, so the core would have seen a late or weak enable.
The four output cells are now replaced by their size-4 versions after mapping,
which brings EN to RDEN at 90% to 2.5 ns and the rise time to 0.8 ns.

Negative setup slack in the first flow run
------------------------------------------

The first run of the stock flow ended with -2.37 ns of setup slack at the slow
corner, from EN through the enable latch to WREN. The constraints held inputs
for only 0.5 ns after the rising edge, less than the 0.86 ns clock tree
latency at the slow corner, so hold repair put 1 to 3 ns delay cells on the
inputs. The flow also added port buffers, and the latch input took two gate
levels. Inputs are now held for 1.5 ns, no port buffers are added, and RET is
left out of the latch inputs, which READY already covers. With these changes
the slack was -0.01 ns against a 3.5 ns input set-up, because the latch alone
takes 2.6 ns from D to Q into 50 fF in the slow library. The constraints now
ask for a 4 ns set-up.

Reset not seen at time zero in the RTL bench
--------------------------------------------

The RTL bench failed its first reset checks with RET and READY unknown. RST_N
was declared with an initial value of 0, so it had no falling edge and the
``always_ff`` block with ``negedge RST_N`` never ran. The bench now starts RST_N
unknown and drives it low at 1 ns.

Reset checks inside the unit delay
----------------------------------

On the gate netlist, the bench's reset checks 0.5 ns after RST_N fell saw the
old outputs. The kit's functional models delay every latch and flip-flop by
one unit (1 ns) when built with ``UNIT_DELAY=#1``. The reset checks now wait
1.5 ns.

Unknown-output monitor always firing
------------------------------------

The monitor for unknown outputs reported every output change as unknown, with
all four outputs at 0 or 1. In Icarus Verilog 13, ``$isunknown`` applied to a
concatenation of nets returned 1 whatever the values. The monitor now tests
the reduction XOR of the outputs against ``1'bx``, which Icarus evaluates
correctly, and the bench was checked against seven edited copies of the RTL
(wrong wake count, early RET, READY not gating the latches, latches open while
CLK is high, READY reset low, a latch that ignores reset, SLEEP not sampled),
all of which it fails.
