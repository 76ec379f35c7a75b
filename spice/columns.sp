.subckt columns RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ SAE CLKL LATCH_N WDEN ISO RETA VDDP VDD VSS

* read sense
xsense0 RBL0 SAE ISO DOUT0 VDDP VDD VSS sense
xsense1 RBL1 SAE ISO DOUT1 VDDP VDD VSS sense
xsense2 RBL2 SAE ISO DOUT2 VDDP VDD VSS sense
xsense3 RBL3 SAE ISO DOUT3 VDDP VDD VSS sense
xsense4 RBL4 SAE ISO DOUT4 VDDP VDD VSS sense
xsense5 RBL5 SAE ISO DOUT5 VDDP VDD VSS sense
xsense6 RBL6 SAE ISO DOUT6 VDDP VDD VSS sense
xsense7 RBL7 SAE ISO DOUT7 VDDP VDD VSS sense
xsense8 RBL8 SAE ISO DOUT8 VDDP VDD VSS sense
xsense9 RBL9 SAE ISO DOUT9 VDDP VDD VSS sense
xsense10 RBL10 SAE ISO DOUT10 VDDP VDD VSS sense
xsense11 RBL11 SAE ISO DOUT11 VDDP VDD VSS sense
xsense12 RBL12 SAE ISO DOUT12 VDDP VDD VSS sense
xsense13 RBL13 SAE ISO DOUT13 VDDP VDD VSS sense
xsense14 RBL14 SAE ISO DOUT14 VDDP VDD VSS sense
xsense15 RBL15 SAE ISO DOUT15 VDDP VDD VSS sense

* write drivers, their headers released by RETA, so that the write bitlines restore while
* VDDP comes up at wake
xwrite0 DIN0 CLKL LATCH_N WDEN RETA WBL0 WBLB0 VDDP VDD VSS write_driver
xwrite1 DIN1 CLKL LATCH_N WDEN RETA WBL1 WBLB1 VDDP VDD VSS write_driver
xwrite2 DIN2 CLKL LATCH_N WDEN RETA WBL2 WBLB2 VDDP VDD VSS write_driver
xwrite3 DIN3 CLKL LATCH_N WDEN RETA WBL3 WBLB3 VDDP VDD VSS write_driver
xwrite4 DIN4 CLKL LATCH_N WDEN RETA WBL4 WBLB4 VDDP VDD VSS write_driver
xwrite5 DIN5 CLKL LATCH_N WDEN RETA WBL5 WBLB5 VDDP VDD VSS write_driver
xwrite6 DIN6 CLKL LATCH_N WDEN RETA WBL6 WBLB6 VDDP VDD VSS write_driver
xwrite7 DIN7 CLKL LATCH_N WDEN RETA WBL7 WBLB7 VDDP VDD VSS write_driver
xwrite8 DIN8 CLKL LATCH_N WDEN RETA WBL8 WBLB8 VDDP VDD VSS write_driver
xwrite9 DIN9 CLKL LATCH_N WDEN RETA WBL9 WBLB9 VDDP VDD VSS write_driver
xwrite10 DIN10 CLKL LATCH_N WDEN RETA WBL10 WBLB10 VDDP VDD VSS write_driver
xwrite11 DIN11 CLKL LATCH_N WDEN RETA WBL11 WBLB11 VDDP VDD VSS write_driver
xwrite12 DIN12 CLKL LATCH_N WDEN RETA WBL12 WBLB12 VDDP VDD VSS write_driver
xwrite13 DIN13 CLKL LATCH_N WDEN RETA WBL13 WBLB13 VDDP VDD VSS write_driver
xwrite14 DIN14 CLKL LATCH_N WDEN RETA WBL14 WBLB14 VDDP VDD VSS write_driver
xwrite15 DIN15 CLKL LATCH_N WDEN RETA WBL15 WBLB15 VDDP VDD VSS write_driver
.ends
