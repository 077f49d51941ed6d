// -----------------------------------------------------------------------------
// ulliq_cosim.sv  SAR ports as the analog co-simulation sees them
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

// d_cosim drives every output low until the logic first changes it, which
// would hold the code at 0, the detector off and no tap selected at the
// operating point. Every output that is high in reset (CODE5, DET_EN, tap
// select 0 and group select 4) therefore crosses inverted, and inverting
// bridges restore it, so the operating point is the state of a held reset
// (code 32, DET_EN high).
module ulliq_cosim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output logic       code5_n,
  output logic [4:0] code_low,
  output logic       done,
  output logic       det_en_n,
  output logic [7:0] tap_cross,
  output logic [7:0] group_cross
);

  localparam logic [7:0] TAP_INVERTED   = 8'b0000_0001;
  localparam logic [7:0] GROUP_INVERTED = 8'b0001_0000;

  logic [5:0] code;
  logic [7:0] tap_select;
  logic [7:0] group_select;
  logic       det_en;

`ifdef TRIM_CHECK
  ulliq_trim_check logic_block (
`else
  ulliq_sar logic_block (
`endif
    .clk          (clk),
    .rst_n        (rst_n),
    .cmp          (cmp),
    .code         (code),
    .tap_select   (tap_select),
    .group_select (group_select),
    .done         (done),
    .det_en       (det_en)
  );

  assign code5_n     = ~code[5];
  assign code_low    = code[4:0];
  assign det_en_n    = ~det_en;
  assign tap_cross   = tap_select ^ TAP_INVERTED;
  assign group_cross = group_select ^ GROUP_INVERTED;

endmodule
