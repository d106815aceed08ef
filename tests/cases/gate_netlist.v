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

 sky130_fd_sc_hd__dfrtp_1 \state[0]$_DFF_PN0_  (.CLK(clk),
    .D(_000_),
    .RESET_B(rst_n),
    .Q(\state[0] ));
 sky130_fd_sc_hd__inv_1 _101_ (.A(\state[0] ),
    .Y(_000_));
 sky130_fd_sc_hd__mux2_1 _102_ (.A0(bus[0]),
    .A1(bus[1]),
    .S(clk),
    .X(chop));
 sky130_fd_sc_hd__and3_1 _103_ (.A(bias_ok),
    .B(chop_en),
    .C(phase),
    .X(ready));
 sky130_fd_sc_hd__buf_2 _104_ (.A(\state[0] ),
    .X(bus[0]));
 sky130_fd_sc_hd__buf_2 _105_ (.A(_000_),
    .X(bus[1]));
 sky130_fd_sc_hd__clkbuf_16 clkload0 (.A(clk));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
 sky130_fd_sc_hd__fill_2 FILLER_1 ();
 sky130_fd_sc_hd__fill_2 FILLER_2 ();
endmodule
