// -----------------------------------------------------------------------------
// ulliq_sar.sv  6-bit successive-approximation trim of the filter
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module ulliq_sar (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output logic [5:0] code,
  output logic       done,
  output logic       det_en
);

  // Reset synchroniser, falling edge of CLK
  logic sync_meta;
  logic sync_n;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sync_meta <= 1'b0;
      sync_n    <= 1'b0;
    end else begin
      sync_meta <= 1'b1;
      sync_n    <= sync_meta;
    end
  end

  // Binary search, MSB first
  // The comparator strobes on the rising edge; its latched decision is taken
  // on the next falling edge, which also applies the next trial code.
  // cmp high means the detected error is not negative, so the trial bit clears.
  logic [5:0] trial;

  always_ff @(negedge clk or negedge sync_n) begin
    if (!sync_n) begin
      code  <= 6'b100000;
      trial <= 6'b100000;
      done  <= 1'b0;
    end else if (!done) begin
      code  <= (cmp ? (code & ~trial) : code) | (trial >> 1);
      trial <= trial >> 1;
      done  <= trial[0];
    end
  end

  assign det_en = !done;

endmodule
