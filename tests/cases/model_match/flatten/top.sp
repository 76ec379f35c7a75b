.include levels/core.sp
.subckt top A Y VDD VSS
xcore A Y VDD VSS core
.ends
