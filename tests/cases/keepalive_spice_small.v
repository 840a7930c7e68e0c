module small (clk,
    reset,
    seg,
    awake);
 input clk;
 input reset;
 input [1:0] seg;
 output [1:0] awake;

 wire _000_;
 wire [0:0] held;
 wire \segment[0].access ;

 sg13g2_nor2_1 _001_ (.A(seg[1]),
    .B(seg[0]),
    .Y(\segment[0].access ));
 sg13g2_dfrbpq_1 _002_ (.RESET_B(_000_),
    .D(\segment[0].access ),
    .Q(held[0]),
    .CLK(clk));
 sg13g2_inv_1 _003_ (.A(reset),
    .Y(_000_));
 sg13g2_buf_1 output1 (.A(held[0]),
    .X(awake[0]));
 sg13g2_nand2_1 _004_ (.A(held[0]),
    .B(seg[1]),
    .Y(awake[1]));
endmodule
