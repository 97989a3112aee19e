module ctrl_gates(Y, A, B, EN);
  input A;
  wire A;
  input B;
  wire B;
  input EN;
  wire EN;
  output Y;
  wire Y;
  wire _0_;
  wire _1_;
  sky130_fd_sc_hd__nor3b_1 _2_ (
    .Y(_0_),
    .C_N(EN),
    .B(B),
    .A(A)
  );
  sky130_fd_sc_hd__inv_1 _3_ (
    .A(_0_),
    .Y(_1_)
  );
  assign Y = _1_;
endmodule
