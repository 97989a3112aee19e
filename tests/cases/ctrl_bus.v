module ctrl_bus(Y, A);
  input [1:0] A;
  wire [1:0] A;
  output Y;
  wire Y;
  sky130_fd_sc_hd__nor2_1 _0_ (
    .A(A[0]),
    .B(A[1]),
    .Y(Y)
  );
endmodule
