* bench input drivers: kit buffers from the PWL sources, on their own supply
.subckt drivers src_clk src_rst_n src_en src_we src_sleep src_a0 src_a1 src_a2 src_a3
+ src_din0 src_din1 src_din2 src_din3 src_din4 src_din5 src_din6 src_din7 src_din8 src_din9 src_din10 src_din11 src_din12 src_din13 src_din14 src_din15
+ clk rst_n en we sleep a0 a1 a2 a3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ vddio vss
xbuf_clk src_clk vss vss vddio vddio clk sky130_fd_sc_hd__buf_2
xbuf_rst_n src_rst_n vss vss vddio vddio rst_n sky130_fd_sc_hd__buf_2
xbuf_en src_en vss vss vddio vddio en sky130_fd_sc_hd__buf_2
xbuf_we src_we vss vss vddio vddio we sky130_fd_sc_hd__buf_2
xbuf_sleep src_sleep vss vss vddio vddio sleep sky130_fd_sc_hd__buf_2
xbuf_a0 src_a0 vss vss vddio vddio a0 sky130_fd_sc_hd__buf_2
xbuf_a1 src_a1 vss vss vddio vddio a1 sky130_fd_sc_hd__buf_2
xbuf_a2 src_a2 vss vss vddio vddio a2 sky130_fd_sc_hd__buf_2
xbuf_a3 src_a3 vss vss vddio vddio a3 sky130_fd_sc_hd__buf_2
xbuf_din0 src_din0 vss vss vddio vddio din0 sky130_fd_sc_hd__buf_2
xbuf_din1 src_din1 vss vss vddio vddio din1 sky130_fd_sc_hd__buf_2
xbuf_din2 src_din2 vss vss vddio vddio din2 sky130_fd_sc_hd__buf_2
xbuf_din3 src_din3 vss vss vddio vddio din3 sky130_fd_sc_hd__buf_2
xbuf_din4 src_din4 vss vss vddio vddio din4 sky130_fd_sc_hd__buf_2
xbuf_din5 src_din5 vss vss vddio vddio din5 sky130_fd_sc_hd__buf_2
xbuf_din6 src_din6 vss vss vddio vddio din6 sky130_fd_sc_hd__buf_2
xbuf_din7 src_din7 vss vss vddio vddio din7 sky130_fd_sc_hd__buf_2
xbuf_din8 src_din8 vss vss vddio vddio din8 sky130_fd_sc_hd__buf_2
xbuf_din9 src_din9 vss vss vddio vddio din9 sky130_fd_sc_hd__buf_2
xbuf_din10 src_din10 vss vss vddio vddio din10 sky130_fd_sc_hd__buf_2
xbuf_din11 src_din11 vss vss vddio vddio din11 sky130_fd_sc_hd__buf_2
xbuf_din12 src_din12 vss vss vddio vddio din12 sky130_fd_sc_hd__buf_2
xbuf_din13 src_din13 vss vss vddio vddio din13 sky130_fd_sc_hd__buf_2
xbuf_din14 src_din14 vss vss vddio vddio din14 sky130_fd_sc_hd__buf_2
xbuf_din15 src_din15 vss vss vddio vddio din15 sky130_fd_sc_hd__buf_2
.ends

* data output load: a kit buffer input and 20 fF on each bit
.subckt dout_loads dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vddio vss
xload0 dout0 vss vss vddio vddio sink0 sky130_fd_sc_hd__buf_1
cload0 dout0 vss 20f
xload1 dout1 vss vss vddio vddio sink1 sky130_fd_sc_hd__buf_1
cload1 dout1 vss 20f
xload2 dout2 vss vss vddio vddio sink2 sky130_fd_sc_hd__buf_1
cload2 dout2 vss 20f
xload3 dout3 vss vss vddio vddio sink3 sky130_fd_sc_hd__buf_1
cload3 dout3 vss 20f
xload4 dout4 vss vss vddio vddio sink4 sky130_fd_sc_hd__buf_1
cload4 dout4 vss 20f
xload5 dout5 vss vss vddio vddio sink5 sky130_fd_sc_hd__buf_1
cload5 dout5 vss 20f
xload6 dout6 vss vss vddio vddio sink6 sky130_fd_sc_hd__buf_1
cload6 dout6 vss 20f
xload7 dout7 vss vss vddio vddio sink7 sky130_fd_sc_hd__buf_1
cload7 dout7 vss 20f
xload8 dout8 vss vss vddio vddio sink8 sky130_fd_sc_hd__buf_1
cload8 dout8 vss 20f
xload9 dout9 vss vss vddio vddio sink9 sky130_fd_sc_hd__buf_1
cload9 dout9 vss 20f
xload10 dout10 vss vss vddio vddio sink10 sky130_fd_sc_hd__buf_1
cload10 dout10 vss 20f
xload11 dout11 vss vss vddio vddio sink11 sky130_fd_sc_hd__buf_1
cload11 dout11 vss 20f
xload12 dout12 vss vss vddio vddio sink12 sky130_fd_sc_hd__buf_1
cload12 dout12 vss 20f
xload13 dout13 vss vss vddio vddio sink13 sky130_fd_sc_hd__buf_1
cload13 dout13 vss 20f
xload14 dout14 vss vss vddio vddio sink14 sky130_fd_sc_hd__buf_1
cload14 dout14 vss 20f
xload15 dout15 vss vss vddio vddio sink15 sky130_fd_sc_hd__buf_1
cload15 dout15 vss 20f
.ends
