/* Routed flop with an escaped state net, tap, fill, decap and antenna diode cells */

module flop (clk,
    d,
    q);
 input clk;
 input d;
 output q;

 wire \state[0] ;
 wire clknet_0_clk;
 wire net1;

 sky130_fd_sc_hd__clkbuf_8 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sky130_fd_sc_hd__clkbuf_1 clkload0 (.A(clknet_0_clk));
 sky130_fd_sc_hd__dfxtp_1 \state[0]$_DFF_P_  (.D(net1),
    .Q(\state[0] ),
    .CLK(clknet_0_clk));
 sky130_fd_sc_hd__buf_1 input1 (.A(d),
    .X(net1));
 sky130_fd_sc_hd__buf_1 output2 (.A(\state[0] ),
    .X(q));
 sky130_fd_sc_hd__diode_2 ANTENNA_input1_A (.DIODE(d));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_0 ();
 sky130_fd_sc_hd__decap_4 FILLER_0_1 ();
 sky130_fd_sc_hd__fill_1 FILLER_0_2 ();
endmodule
