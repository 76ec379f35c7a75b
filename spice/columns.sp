.subckt columns RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ SAE CLKL LATCH_N WDEN RET VDD VSS

* read sense
xsense0 RBL0 SAE RET DOUT0 VDD VSS sense
xsense1 RBL1 SAE RET DOUT1 VDD VSS sense
xsense2 RBL2 SAE RET DOUT2 VDD VSS sense
xsense3 RBL3 SAE RET DOUT3 VDD VSS sense
xsense4 RBL4 SAE RET DOUT4 VDD VSS sense
xsense5 RBL5 SAE RET DOUT5 VDD VSS sense
xsense6 RBL6 SAE RET DOUT6 VDD VSS sense
xsense7 RBL7 SAE RET DOUT7 VDD VSS sense
xsense8 RBL8 SAE RET DOUT8 VDD VSS sense
xsense9 RBL9 SAE RET DOUT9 VDD VSS sense
xsense10 RBL10 SAE RET DOUT10 VDD VSS sense
xsense11 RBL11 SAE RET DOUT11 VDD VSS sense
xsense12 RBL12 SAE RET DOUT12 VDD VSS sense
xsense13 RBL13 SAE RET DOUT13 VDD VSS sense
xsense14 RBL14 SAE RET DOUT14 VDD VSS sense
xsense15 RBL15 SAE RET DOUT15 VDD VSS sense

* write drivers
xwrite0 DIN0 CLKL LATCH_N WDEN RET WBL0 WBLB0 VDD VSS write_driver
xwrite1 DIN1 CLKL LATCH_N WDEN RET WBL1 WBLB1 VDD VSS write_driver
xwrite2 DIN2 CLKL LATCH_N WDEN RET WBL2 WBLB2 VDD VSS write_driver
xwrite3 DIN3 CLKL LATCH_N WDEN RET WBL3 WBLB3 VDD VSS write_driver
xwrite4 DIN4 CLKL LATCH_N WDEN RET WBL4 WBLB4 VDD VSS write_driver
xwrite5 DIN5 CLKL LATCH_N WDEN RET WBL5 WBLB5 VDD VSS write_driver
xwrite6 DIN6 CLKL LATCH_N WDEN RET WBL6 WBLB6 VDD VSS write_driver
xwrite7 DIN7 CLKL LATCH_N WDEN RET WBL7 WBLB7 VDD VSS write_driver
xwrite8 DIN8 CLKL LATCH_N WDEN RET WBL8 WBLB8 VDD VSS write_driver
xwrite9 DIN9 CLKL LATCH_N WDEN RET WBL9 WBLB9 VDD VSS write_driver
xwrite10 DIN10 CLKL LATCH_N WDEN RET WBL10 WBLB10 VDD VSS write_driver
xwrite11 DIN11 CLKL LATCH_N WDEN RET WBL11 WBLB11 VDD VSS write_driver
xwrite12 DIN12 CLKL LATCH_N WDEN RET WBL12 WBLB12 VDD VSS write_driver
xwrite13 DIN13 CLKL LATCH_N WDEN RET WBL13 WBLB13 VDD VSS write_driver
xwrite14 DIN14 CLKL LATCH_N WDEN RET WBL14 WBLB14 VDD VSS write_driver
xwrite15 DIN15 CLKL LATCH_N WDEN RET WBL15 WBLB15 VDD VSS write_driver
.ends
