module ctrl_unknown_cell(Y, A);
  input A;
  wire A;
  output Y;
  wire Y;
  sky130_fd_sc_hd__nonesuch_1 _0_ (
    .A(A),
    .Y(Y)
  );
endmodule
