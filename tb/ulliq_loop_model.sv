// -----------------------------------------------------------------------------
// ulliq_loop_model.sv  real-number model of the analog trim loop
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module ulliq_loop_model (
  input  logic       clk,
  input  logic [5:0] code,
  input  logic       det_en,
  output logic       cmp
);

  // Loop parameters
  real gain_mv_per_deg = 8.0;
  real span_deg        = 10.0;
  real phase0_deg      = 0.0;
  real offset_mv       = 0.0;

  function automatic void configure(input real gain, input real span,
                                    input real phase0, input real offset);
    gain_mv_per_deg = gain;
    span_deg        = span;
    phase0_deg      = phase0;
    offset_mv       = offset;
  endfunction

  // Filter phase of Q against I, falling with the code
  function automatic real phase_deg(input integer k);
    return span_deg * (31.5 - k) / 31.5 + phase0_deg;
  endfunction

  // Detected error at the comparator
  function automatic real error_mv(input integer k);
    return -gain_mv_per_deg * phase_deg(k) + offset_mv;
  endfunction

  // StrongARM comparator
  // The output powers up unknown and keeps its last decision between strobes.
  // With the detector powered down it is held low.
  initial cmp = 1'bx;

  always @(posedge clk) begin
    if (!det_en)
      cmp <= 1'b0;
    else if ($isunknown(code))
      cmp <= 1'bx;
    else
      cmp <= error_mv(code) >= 0.0;
  end

endmodule
