module sinc3 (bs,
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
 wire net2;
 wire clknet_0_clk;

 sg13g2_buf_1 input1 (.A(bs),
    .X(net1));
 sg13g2_buf_1 input2 (.A(rst_n),
    .X(net2));
 sg13g2_buf_8 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sg13g2_dfrbpq_1 \integ1[0]$_DFF_PN0_  (.D(net1),
    .RESET_B(net2),
    .CLK(clknet_0_clk),
    .Q(dvalid));
 assign dout[0] = dvalid;
endmodule
