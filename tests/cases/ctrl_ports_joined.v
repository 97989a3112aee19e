module ctrl_ports_joined(Y, A);
  input A;
  wire A;
  output Y;
  wire Y;
  assign Y = A;
endmodule
