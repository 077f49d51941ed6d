// -----------------------------------------------------------------------------
// ulliq_sar.sv  6-bit successive-approximation trim of the filter
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module ulliq_sar (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output logic [5:0] code,
  output logic [7:0] tap_select,
  output logic [7:0] group_select,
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

  // Binary search, MSB first, then a check of k+1
  // The comparator strobes on the rising edge; its latched decision is taken
  // on the next falling edge, which also applies the next trial code.
  // cmp high means the detected error is not negative, so the trial bit clears.
  // The sixth capture applies k+1 rather than k, and the seventh keeps it only
  // on a decision to keep. k+1 is the last code the search cleared, so a last
  // decision taken in the settling of the step down from it is taken again
  // without a step. With k = 63 there is nothing above to check (top).
  logic [5:0] trial;
  logic       top;
  logic [5:0] kept;
  logic [5:0] next_code;

  assign kept = cmp ? (code & ~trial) : code;

  always_comb begin
    if (trial == 6'd0)
      next_code = (cmp && !top) ? code - 6'd1 : code;
    else if (trial == 6'd1)
      next_code = (kept == 6'd63) ? kept : kept + 6'd1;
    else
      next_code = kept | (trial >> 1);
  end

  always_ff @(negedge clk or negedge sync_n) begin
    if (!sync_n) begin
      code  <= 6'b100000;
      trial <= 6'b100000;
      top   <= 1'b0;
      done  <= 1'b0;
    end else if (!done) begin
      code  <= next_code;
      trial <= trial >> 1;
      top   <= trial == 6'd1 && kept == 6'd63;
      done  <= trial == 6'd0;
    end
  end

  // Tune DAC selects, one-hot
  // Registered from the next code rather than decoded from the code flops, so
  // that each select line makes a single edge per trial. A decoder could
  // glitch while the code bits settle and briefly join two taps on a tune line.
  always_ff @(negedge clk or negedge sync_n) begin
    if (!sync_n) begin
      tap_select   <= 8'b0000_0001;
      group_select <= 8'b0001_0000;
    end else if (!done) begin
      tap_select   <= 8'b1 << next_code[2:0];
      group_select <= 8'b1 << next_code[5:3];
    end
  end

  assign det_en = !done;

endmodule
