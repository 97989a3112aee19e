// Jarnic test-mode and power-down decode.
// PD powers the LNA down and overrides TSEL, which picks what the test bus carries:
// 00 nothing, 01 DET, 10 DUM, 11 VREP. The detector runs only for DET and DUM, and every
// switch control has its complement for the transmission gates.
// PD gates every select directly, so a high PD forces them low even while a TSEL pin floats.

module jarnic_ctrl (
    input  logic PD,
    input  logic TSEL1,
    input  logic TSEL0,
    output logic EN,
    output logic ENB,
    output logic DET_EN,
    output logic DET_ENB,
    output logic S_DET,
    output logic S_DETB,
    output logic S_DUM,
    output logic S_DUMB,
    output logic S_VREP,
    output logic S_VREPB
);

  // power-down
  assign EN  = ~PD;
  assign ENB = PD;

  // test-bus selects
  assign S_DET  = ~PD & ~TSEL1 &  TSEL0;
  assign S_DUM  = ~PD &  TSEL1 & ~TSEL0;
  assign S_VREP = ~PD &  TSEL1 &  TSEL0;

  assign S_DETB  = ~S_DET;
  assign S_DUMB  = ~S_DUM;
  assign S_VREPB = ~S_VREP;

  // detector enable
  assign DET_EN  = S_DET | S_DUM;
  assign DET_ENB = ~DET_EN;

endmodule
