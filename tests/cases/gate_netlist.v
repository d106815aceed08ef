module chop_seq (bias_ok,
    chop,
    chop_en,
    clk,
    phase,
    ready,
    rst_n);
 input bias_ok;
 output chop;
 input chop_en;
 input clk;
 input phase;
 output ready;
 input rst_n;

 wire _000_;
 wire \state[0] ;
 wire [1:0] bus;
 wire clk_load;
 wire clknet;
 wire net1;
 wire net2;
 wire net3;
 wire net4;
 wire net5;
 wire net6;

 sky130_fd_sc_hd__clkbuf_8 clkbuf_0_clk (.A(clk),
    .X(clknet));
 sky130_fd_sc_hd__clkdlybuf4s15_1 input1 (.A(bias_ok),
    .X(net1));
 sky130_fd_sc_hd__clkdlybuf4s15_1 input2 (.A(chop_en),
    .X(net2));
 sky130_fd_sc_hd__clkdlybuf4s15_1 input3 (.A(phase),
    .X(net3));
 sky130_fd_sc_hd__clkdlybuf4s15_1 input4 (.A(rst_n),
    .X(net4));
 sky130_fd_sc_hd__dfrtp_1 \state[0]$_DFF_PN0_  (.CLK(clknet),
    .D(_000_),
    .RESET_B(net4),
    .Q(\state[0] ));
 sky130_fd_sc_hd__inv_1 _101_ (.A(\state[0] ),
    .Y(_000_));
 sky130_fd_sc_hd__mux2_1 _102_ (.A0(bus[0]),
    .A1(bus[1]),
    .S(clknet),
    .X(net5));
 sky130_fd_sc_hd__and3_1 _103_ (.A(net1),
    .B(net2),
    .C(net3),
    .X(net6));
 sky130_fd_sc_hd__buf_2 _104_ (.A(\state[0] ),
    .X(bus[0]));
 sky130_fd_sc_hd__buf_2 _105_ (.A(_000_),
    .X(bus[1]));
 sky130_fd_sc_hd__clkbuf_16 clkload0 (.A(clknet));
 sky130_fd_sc_hd__clkdlybuf4s15_1 output5 (.A(net5),
    .X(chop));
 sky130_fd_sc_hd__clkdlybuf4s15_1 output6 (.A(net6),
    .X(ready));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
 sky130_fd_sc_hd__fill_2 FILLER_1 ();
 sky130_fd_sc_hd__fill_2 FILLER_2 ();
endmodule
