module controller (CLK,
    EN,
    RDEN,
    READY,
    RET,
    RST_N,
    SLEEP,
    WE,
    WREN);
 input CLK;
 input EN;
 output RDEN;
 output READY;
 output RET;
 input RST_N;
 input SLEEP;
 input WE;
 output WREN;

 wire clknet_0_CLK;
 wire _00_;
 wire _01_;
 wire _02_;
 wire _03_;
 wire _04_;
 wire _05_;
 wire _06_;
 wire _07_;
 wire _08_;
 wire _09_;
 wire _10_;
 wire _11_;
 wire _12_;
 wire sleep_sampled;
 wire clknet_1_0__leaf_CLK;
 wire clknet_1_1__leaf_CLK;
 wire net2;
 wire net3;
 wire [1:0] wake_count;

 sky130_fd_sc_hd__clkinv_1 _13_ (.A(sleep_sampled),
    .Y(_06_));
 sky130_fd_sc_hd__nand2_1 _14_ (.A(EN),
    .B(READY),
    .Y(_07_));
 sky130_fd_sc_hd__and3_1 _15_ (.A(EN),
    .B(READY),
    .C(WE),
    .X(_03_));
 sky130_fd_sc_hd__nor2_1 _16_ (.A(WE),
    .B(_07_),
    .Y(_00_));
 sky130_fd_sc_hd__and3b_1 _17_ (.A_N(sleep_sampled),
    .B(wake_count[1]),
    .C(wake_count[0]),
    .X(_08_));
 sky130_fd_sc_hd__nor2_1 _18_ (.A(READY),
    .B(_08_),
    .Y(_09_));
 sky130_fd_sc_hd__nor2_1 _19_ (.A(SLEEP),
    .B(_09_),
    .Y(_01_));
 sky130_fd_sc_hd__and2_0 _20_ (.A(sleep_sampled),
    .B(SLEEP),
    .X(_02_));
 sky130_fd_sc_hd__nor2_1 _21_ (.A(READY),
    .B(SLEEP),
    .Y(_10_));
 sky130_fd_sc_hd__o21ai_0 _22_ (.A1(wake_count[0]),
    .A2(_06_),
    .B1(_10_),
    .Y(_11_));
 sky130_fd_sc_hd__a21oi_1 _23_ (.A1(wake_count[0]),
    .A2(_06_),
    .B1(_11_),
    .Y(_04_));
 sky130_fd_sc_hd__a21oi_1 _24_ (.A1(wake_count[0]),
    .A2(_06_),
    .B1(wake_count[1]),
    .Y(_12_));
 sky130_fd_sc_hd__nor4_1 _25_ (.A(READY),
    .B(SLEEP),
    .C(_08_),
    .D(_12_),
    .Y(_05_));
 sky130_fd_sc_hd__dfrtp_1 _26_ (.D(_04_),
    .Q(wake_count[0]),
    .RESET_B(net2),
    .CLK(clknet_1_0__leaf_CLK));
 sky130_fd_sc_hd__dfrtp_1 _27_ (.D(_05_),
    .Q(wake_count[1]),
    .RESET_B(net2),
    .CLK(clknet_1_0__leaf_CLK));
 sky130_fd_sc_hd__dlrtn_4 _28_ (.D(_03_),
    .Q(WREN),
    .RESET_B(RST_N),
    .GATE_N(clknet_1_1__leaf_CLK));
 sky130_fd_sc_hd__dlrtn_4 _29_ (.D(_00_),
    .Q(RDEN),
    .RESET_B(RST_N),
    .GATE_N(clknet_1_1__leaf_CLK));
 sky130_fd_sc_hd__dfrtp_4 _30_ (.D(_02_),
    .Q(RET),
    .RESET_B(net2),
    .CLK(clknet_1_1__leaf_CLK));
 sky130_fd_sc_hd__dfstp_4 _31_ (.D(_01_),
    .Q(READY),
    .SET_B(net3),
    .CLK(clknet_1_1__leaf_CLK));
 sky130_fd_sc_hd__dfrtp_1 _32_ (.D(SLEEP),
    .Q(sleep_sampled),
    .RESET_B(net2),
    .CLK(clknet_1_0__leaf_CLK));
 sky130_fd_sc_hd__clkbuf_2 clkbuf_0_CLK (.A(CLK),
    .X(clknet_0_CLK));
 sky130_fd_sc_hd__clkbuf_2 clkbuf_1_0__f_CLK (.A(clknet_0_CLK),
    .X(clknet_1_0__leaf_CLK));
 sky130_fd_sc_hd__clkbuf_2 clkbuf_1_1__f_CLK (.A(clknet_0_CLK),
    .X(clknet_1_1__leaf_CLK));
 sky130_fd_sc_hd__clkbuf_1 clkload0 (.A(clknet_1_0__leaf_CLK));
 sky130_fd_sc_hd__dlygate4sd3_1 hold2 (.A(RST_N),
    .X(net2));
 sky130_fd_sc_hd__dlygate4sd3_1 hold3 (.A(RST_N),
    .X(net3));
endmodule
