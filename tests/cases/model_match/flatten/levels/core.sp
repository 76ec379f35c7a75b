.include array_core.sp
.include "inner.sp"
.subckt core A Y VDD VSS
xinner A Y VDD VSS inner
xarray_core A VDD VSS array_core
.ends
