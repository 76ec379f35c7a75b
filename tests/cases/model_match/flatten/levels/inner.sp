.subckt inner A Y VDD VSS
xbuf A VSS VSS VDD VDD Y sky130_fd_sc_hd__buf_2
.ends
