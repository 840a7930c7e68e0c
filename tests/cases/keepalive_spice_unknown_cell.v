module small(a, y);
  input a;
  output y;
  wire _0_;
  sg13g2_inv_1 _1_ (
    .A(a),
    .Y(_0_)
  );
  sg13g2_nocell_1 _2_ (
    .A(_0_),
    .Y(y)
  );
endmodule
