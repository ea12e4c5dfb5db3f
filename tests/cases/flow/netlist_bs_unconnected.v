module decimator (bs,
    clk,
    dvalid,
    rst_n,
    dout);
 input bs;
 input clk;
 output dvalid;
 input rst_n;
 output [15:0] dout;

 wire net1;
 wire clknet_0_clk;
 wire \filter.bs_held ;

 sg13g2_buf_1 input1 (.A(rst_n),
    .X(net1));
 sg13g2_buf_8 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sg13g2_dfrbpq_1 \filter.integ1[0]$_DFF_PN0_  (.D(\filter.bs_held ),
    .RESET_B(net1),
    .CLK(clknet_0_clk),
    .Q(dvalid));
 sg13g2_tielo \filter.tie_bs  (.L_LO(\filter.bs_held ));
 assign dout[0] = dvalid;
endmodule
