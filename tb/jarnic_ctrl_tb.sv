// Self-checking bench of jarnic_ctrl: every input vector, then PD rising and falling under each TSEL code
`timescale 1ns / 1ps
`default_nettype none

module jarnic_ctrl_tb;

  // Gate-level models take one unit delay a cell, so outputs are read well after the last one
  localparam int SETTLE_NS = 20;

  logic PD, TSEL1, TSEL0;
  wire EN, ENB, DET_EN, DET_ENB, S_DET, S_DETB, S_DUM, S_DUMB, S_VREP, S_VREPB;
  int failures = 0;
  int checks = 0;

  jarnic_ctrl dut (
      .PD(PD), .TSEL1(TSEL1), .TSEL0(TSEL0),
      .EN(EN), .ENB(ENB), .DET_EN(DET_EN), .DET_ENB(DET_ENB),
      .S_DET(S_DET), .S_DETB(S_DETB), .S_DUM(S_DUM), .S_DUMB(S_DUMB),
      .S_VREP(S_VREP), .S_VREPB(S_VREPB)
  );

  // Reference decode, written as the mode table rather than as gates
  function automatic logic [9:0] expected(input logic pd, input logic [1:0] tsel);
    logic en, det, dum, vrep;
    en = !pd;
    {det, dum, vrep} = 3'b000;
    if (!pd) begin
      case (tsel)
        2'b01: det = 1'b1;
        2'b10: dum = 1'b1;
        2'b11: vrep = 1'b1;
        default: ;
      endcase
    end
    return {en, !en, det || dum, !(det || dum), det, !det, dum, !dum, vrep, !vrep};
  endfunction

  task automatic check(input string step);
    logic [9:0] want, got;
    want = expected(PD, {TSEL1, TSEL0});
    got = {EN, ENB, DET_EN, DET_ENB, S_DET, S_DETB, S_DUM, S_DUMB, S_VREP, S_VREPB};
    checks++;
    if (got !== want) begin
      failures++;
      $display("FAIL %s: PD=%b TSEL=%b%b outputs %b, expected %b (EN ENB DET_EN DET_ENB S_DET S_DETB S_DUM S_DUMB S_VREP S_VREPB)",
               step, PD, TSEL1, TSEL0, got, want);
    end
  endtask

  initial begin
    // every vector
    for (int vector = 0; vector < 8; vector++) begin
      {PD, TSEL1, TSEL0} = vector[2:0];
      #SETTLE_NS check("vector");
    end

    // PD edges under each code
    for (int code = 0; code < 4; code++) begin
      {TSEL1, TSEL0} = code[1:0];
      PD = 1'b0;
      #SETTLE_NS check("PD low before rising");
      PD = 1'b1;
      #SETTLE_NS check("PD rising");
      PD = 1'b0;
      #SETTLE_NS check("PD falling");
    end

    $display("checks %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

`default_nettype wire
