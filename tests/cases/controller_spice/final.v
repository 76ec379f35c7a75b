module sample (A,
    CLK,
    OUT,
    RST_N,
    VSS,
    VDD);
 input A;
 input CLK;
 output OUT;
 input RST_N;
 inout VSS;
 inout VDD;

 wire _0_;
 wire one;
 wire clknet_0_CLK;
 wire [1:0] state;

 sky130_fd_sc_hd__fill_1 FILLER_0_0 (.VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 sky130_fd_sc_hd__conb_1 _1_ (.VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD),
    .HI(one));
 sky130_fd_sc_hd__nor3b_1 _2_ (.A(A),
    .B(state[1]),
    .C_N(one),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD),
    .Y(_0_));
 sky130_fd_sc_hd__dfrbp_1 \state_reg[1]  (.CLK(clknet_0_CLK),
    .D(_0_),
    .RESET_B(RST_N),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD),
    .Q(state[1]));
 sky130_fd_sc_hd__nand2_1 _3_ (.A(state[1]),
    .B(A),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD),
    .Y(OUT));
 sky130_fd_sc_hd__clkbuf_2 clkbuf_0_CLK (.A(CLK),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD),
    .X(clknet_0_CLK));
 sky130_fd_sc_hd__clkbuf_1 clkload0 (.A(clknet_0_CLK),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 sky130_fd_sc_hd__decap_3 FILLER_0_1 (.VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_0 (.VGND(VSS),
    .VPWR(VDD));
endmodule
