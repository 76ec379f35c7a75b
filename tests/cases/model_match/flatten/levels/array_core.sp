.subckt array_core A VDD VSS
.ends
