.subckt decoder A0 A1 A2 A3 CLKL LATCH_N RDEN WREN ISO
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ REPLICA VDDP VDD VSS

* address latches
xlatch0 A0 LATCH_N CLKL AL0 ALB0 VDDP VDD VSS address_latch
xlatch1 A1 LATCH_N CLKL AL1 ALB1 VDDP VDD VSS address_latch
xlatch2 A2 LATCH_N CLKL AL2 ALB2 VDDP VDD VSS address_latch
xlatch3 A3 LATCH_N CLKL AL3 ALB3 VDDP VDD VSS address_latch

* predecode
xpredecode_low AL1 AL0 PA0 PA1 PA2 PA3 VDDP VDD VSS predecoder
xpredecode_high AL3 AL2 PB0 PB1 PB2 PB3 VDDP VDD VSS predecoder

* row drivers
xrow0 PA0 PB0 RDEN WREN CLKL ISO RWL0 WWL0 VDDP VDD VSS row_driver
xrow1 PA1 PB0 RDEN WREN CLKL ISO RWL1 WWL1 VDDP VDD VSS row_driver
xrow2 PA2 PB0 RDEN WREN CLKL ISO RWL2 WWL2 VDDP VDD VSS row_driver
xrow3 PA3 PB0 RDEN WREN CLKL ISO RWL3 WWL3 VDDP VDD VSS row_driver
xrow4 PA0 PB1 RDEN WREN CLKL ISO RWL4 WWL4 VDDP VDD VSS row_driver
xrow5 PA1 PB1 RDEN WREN CLKL ISO RWL5 WWL5 VDDP VDD VSS row_driver
xrow6 PA2 PB1 RDEN WREN CLKL ISO RWL6 WWL6 VDDP VDD VSS row_driver
xrow7 PA3 PB1 RDEN WREN CLKL ISO RWL7 WWL7 VDDP VDD VSS row_driver
xrow8 PA0 PB2 RDEN WREN CLKL ISO RWL8 WWL8 VDDP VDD VSS row_driver
xrow9 PA1 PB2 RDEN WREN CLKL ISO RWL9 WWL9 VDDP VDD VSS row_driver
xrow10 PA2 PB2 RDEN WREN CLKL ISO RWL10 WWL10 VDDP VDD VSS row_driver
xrow11 PA3 PB2 RDEN WREN CLKL ISO RWL11 WWL11 VDDP VDD VSS row_driver
xrow12 PA0 PB3 RDEN WREN CLKL ISO RWL12 WWL12 VDDP VDD VSS row_driver
xrow13 PA1 PB3 RDEN WREN CLKL ISO RWL13 WWL13 VDDP VDD VSS row_driver
xrow14 PA2 PB3 RDEN WREN CLKL ISO RWL14 WWL14 VDDP VDD VSS row_driver
xrow15 PA3 PB3 RDEN WREN CLKL ISO RWL15 WWL15 VDDP VDD VSS row_driver

* replica row: selected on every cycle, its far end times the falling edge
xrow_replica VSS VSS VDD VSS CLKL ISO REPLICA REPLICA_WWL VDDP VDD VSS row_driver
xreplica_load REPLICA VSS replica_load
cw_replica REPLICA VSS 10.24f

* estimated wire loads, predecode lines across the driver column
cw_pa0 PA0 VSS 8f
cw_pa1 PA1 VSS 8f
cw_pa2 PA2 VSS 8f
cw_pa3 PA3 VSS 8f
cw_pb0 PB0 VSS 8f
cw_pb1 PB1 VSS 8f
cw_pb2 PB2 VSS 8f
cw_pb3 PB3 VSS 8f
.ends
