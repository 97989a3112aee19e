module ctrl_tie(HIGH);
  output HIGH;
  wire HIGH;
  sky130_fd_sc_hd__conb_1 _0_ (
    .HI(HIGH)
  );
endmodule
