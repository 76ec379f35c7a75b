.include array_core.sp
.include decoder.sp
.include columns.sp
.include regulator.sp

.subckt vanrow_core CLK A0 A1 A2 A3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ VREF IREF RDEN WREN RET VDD VDDR VSS

* periphery on VDDP, switched off in sleep; ISO holds its outputs while VDDP is down, and RETA
* lets the bitlines restore as VDDP comes back
xpower RET VDDP ISO RETA VDD VSS power_switch

xtiming CLK RDEN WREN ISO RETA REPLICA CLKL SAE PRE_N LATCH_N WDEN VDDP VDD VSS timing

xdecoder A0 A1 A2 A3 CLKL LATCH_N RDEN WREN ISO
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ REPLICA VDDP VDD VSS decoder

xarray_core RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ PRE_N VDDA VDDP VSS array_core

xcolumns RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ SAE CLKL LATCH_N WDEN ISO RETA VDDP VDD VSS columns

xregulator VREF IREF RET VDDA VDDR VSS regulator

* estimated wire loads, control lines along the 16 columns and the driver column
cw_clkl CLKL VSS 30f
cw_sae SAE VSS 15f
cw_latch_n LATCH_N VSS 25f
cw_wden WDEN VSS 15f
cw_rden RDEN VSS 15f
cw_wren WREN VSS 15f
cw_iso ISO VSS 30f
cw_reta RETA VSS 15f

* PRE_N from the timing block to the array's edge; its run along the columns is in the drawn array_core
cw_pre_n PRE_N VSS 5f
.ends
