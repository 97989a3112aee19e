// Power-down test of jarnic_ctrl: PD held high from time zero while TSEL is undriven, x or z
`timescale 1ns / 1ps
`default_nettype none

module jarnic_ctrl_reset_tb;

  localparam int SETTLE_NS = 20;

  // PD is high from the start, and the TSEL drivers stay x until the first loop assigns them
  logic PD = 1'b1;
  logic tsel1_drive, tsel0_drive;
  wire TSEL1 = tsel1_drive;
  wire TSEL0 = tsel0_drive;
  wire EN, ENB, DET_EN, DET_ENB, S_DET, S_DETB, S_DUM, S_DUMB, S_VREP, S_VREPB;
  logic levels[4] = '{1'b0, 1'b1, 1'bx, 1'bz};
  int unknown_outputs = 0;
  int failures = 0;

  jarnic_ctrl dut (
      .PD(PD), .TSEL1(TSEL1), .TSEL0(TSEL0),
      .EN(EN), .ENB(ENB), .DET_EN(DET_EN), .DET_ENB(DET_ENB),
      .S_DET(S_DET), .S_DETB(S_DETB), .S_DUM(S_DUM), .S_DUMB(S_DUMB),
      .S_VREP(S_VREP), .S_VREPB(S_VREPB)
  );

  // Powered down: only ENB, DET_ENB and the select complements are high
  localparam logic [9:0] POWER_DOWN = 10'b01_01_01_01_01;

  task automatic check(input string step);
    logic [9:0] got;
    got = {EN, ENB, DET_EN, DET_ENB, S_DET, S_DETB, S_DUM, S_DUMB, S_VREP, S_VREPB};
    for (int bit_index = 0; bit_index < 10; bit_index++) begin
      if ($isunknown(got[bit_index])) unknown_outputs++;
    end
    if ($isunknown(got)) begin
      $display("UNKNOWN %s: TSEL=%b%b outputs %b (EN ENB DET_EN DET_ENB S_DET S_DETB S_DUM S_DUMB S_VREP S_VREPB)",
               step, TSEL1, TSEL0, got);
    end else if (got !== POWER_DOWN) begin
      failures++;
      $display("FAIL %s: TSEL=%b%b outputs %b, expected %b", step, TSEL1, TSEL0, got, POWER_DOWN);
    end
  endtask

  initial begin
    // start-up, nothing but PD driven
    #SETTLE_NS check("start-up");

    // every mix of 0, 1, x and z on the two select pins
    foreach (levels[i]) begin
      foreach (levels[j]) begin
        tsel1_drive = levels[i];
        tsel0_drive = levels[j];
        #SETTLE_NS check("held");
      end
    end

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

`default_nettype wire
