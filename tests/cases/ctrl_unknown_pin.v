module ctrl_unknown_pin(Y, A);
  input A;
  wire A;
  output Y;
  wire Y;
  sky130_fd_sc_hd__inv_1 _0_ (
    .A(A),
    .Z(Y)
  );
endmodule
