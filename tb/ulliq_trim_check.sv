// -----------------------------------------------------------------------------
// ulliq_trim_check.sv  SAR, then steps to codes k-1 and k+1
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module ulliq_trim_check (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output logic [5:0] code,
  output logic [7:0] tap_select,
  output logic [7:0] group_select,
  output logic       done,
  output logic       det_en
);

  logic [5:0] search_code;
  logic [7:0] search_tap_select;
  logic [7:0] search_group_select;
  logic       search_det_en;

  ulliq_sar search (
    .clk          (clk),
    .rst_n        (rst_n),
    .cmp          (cmp),
    .code         (search_code),
    .tap_select   (search_tap_select),
    .group_select (search_group_select),
    .done         (done),
    .det_en       (search_det_en)
  );

  // Falling edges of CLK since DONE
  logic [1:0] periods;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      periods <= 2'd0;
    else if (done && periods != 2'd3)
      periods <= periods + 2'd1;
  end

  // Code k until DONE, then k-1 for one period and k+1 after it, with the
  // detector held on. A railed k stays railed. The steps after DONE decode
  // their own selects, which cannot glitch in a zero-delay simulation.
  always_comb begin
    det_en = 1'b1;
    if (!done)
      code = search_code;
    else if (periods == 2'd0)
      code = (search_code == 6'd0) ? 6'd0 : search_code - 6'd1;
    else
      code = (search_code == 6'd63) ? 6'd63 : search_code + 6'd1;
  end

  always_comb begin
    if (!done) begin
      tap_select   = search_tap_select;
      group_select = search_group_select;
    end else begin
      tap_select   = 8'b1 << (code & 6'd7);
      group_select = 8'b1 << (code >> 3);
    end
  end

endmodule
