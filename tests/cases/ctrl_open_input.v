module ctrl_open_input(Y, A);
  input A;
  wire A;
  output Y;
  wire Y;
  sky130_fd_sc_hd__nor2_1 _0_ (
    .A(A),
    .Y(Y)
  );
endmodule
