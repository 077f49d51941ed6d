// -----------------------------------------------------------------------------
// ulliq_cosim.sv  SAR ports as the analog co-simulation sees them
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

// d_cosim drives every output low until the logic first changes it, which
// would hold the code at 0 and the detector off at the operating point. CODE5
// and DET_EN therefore cross inverted, and inverting bridges restore them, so
// the operating point is the state of a held reset (code 32, DET_EN high).
module ulliq_cosim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output logic       code5_n,
  output logic [4:0] code_low,
  output logic       done,
  output logic       det_en_n
);

  logic [5:0] code;
  logic       det_en;

`ifdef TRIM_CHECK
  ulliq_trim_check logic_block (
`else
  ulliq_sar logic_block (
`endif
    .clk    (clk),
    .rst_n  (rst_n),
    .cmp    (cmp),
    .code   (code),
    .done   (done),
    .det_en (det_en)
  );

  assign code5_n  = ~code[5];
  assign code_low = code[4:0];
  assign det_en_n = ~det_en;

endmodule
