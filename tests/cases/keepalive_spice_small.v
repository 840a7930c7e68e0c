module small(clk, reset_b, d, q, flag, low);
  input clk;
  wire clk;
  input reset_b;
  wire reset_b;
  input [1:0] d;
  wire [1:0] d;
  output [1:0] q;
  wire [1:0] q;
  output flag;
  wire flag;
  output low;
  wire low;
  wire _0_;
  wire _1_;
  wire \state.next ;
  sg13g2_nand2_1 _2_ (
    .A(d[1]),
    .B(1'b1),
    .Y(_0_)
  );
  sg13g2_inv_1 _3_ (
    .A(_0_),
    .Y(\state.next )
  );
  sg13g2_dfrbpq_1 _4_ (
    .CLK(clk),
    .D(\state.next ),
    .Q(_1_),
    .RESET_B(reset_b)
  );
  assign q[1] = _1_;
  assign q[0] = d[0];
  assign flag = q[1];
  assign low = 1'b0;
endmodule
