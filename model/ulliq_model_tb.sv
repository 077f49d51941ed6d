// -----------------------------------------------------------------------------
// ulliq_model_tb.sv  calibration of the real-number model
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module ulliq_model_tb;

  localparam real CLOCK_PERIOD = 20.0;
  localparam real RELEASE      = 11.1;
  localparam real TIMEOUT      = 400.0;
  localparam real AFTER_DONE   = 20.0;

  logic       clk   = 1'b1;
  logic       rst_n = 1'b0;
  logic [5:0] code;
  logic       done;
  logic       det_en;
  logic       cmp;

  string path;
  real   done_time;
  int    final_code;
  real   ratio;
  real   error_below;
  real   error_above;
  real   image_rejection;
  int    bracket;

  // Clock, first falling edge at 10 ns
  always #(CLOCK_PERIOD / 2.0) clk = ~clk;

  ulliq_model dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .code   (code),
    .done   (done),
    .det_en (det_en),
    .cmp    (cmp)
  );

  initial begin
    if (!$value$plusargs("parameters=%s", path)) begin
      $fatal(1, "model: no +parameters=FILE");
    end
    if (dut.load(path) != 0) begin
      $fatal(1, "model: parameter file %s refused", path);
    end

    // Filter and detector at every code
    if ($test$plusargs("sweep")) begin
      for (int k = 0; k < 64; k++) begin
        dut.evaluate(k);
        $display("sweep %2d %9.4f %9.4f %9.5f %9.5f %10.6f", k, dut.filter_offset,
                 dut.phase_offset, dut.filter_amplitude_i, dut.filter_amplitude_q,
                 dut.detected_error);
      end
    end

    // Reset released 1 ns after the first falling edge of CLK
    #(RELEASE) rst_n = 1'b1;

    fork
      begin
        @(posedge done);
        done_time = $realtime;
      end
      begin
        #(TIMEOUT);
        $fatal(1, "model: no DONE within %0.0f ns", TIMEOUT);
      end
    join_any
    disable fork;

    #(AFTER_DONE);
    final_code = code;
    dut.evaluate(final_code);

    // Image rejection from the amplitude ratio and phase offset
    ratio = dut.output_amplitude_q / dut.output_amplitude_i;
    image_rejection = 10.0 * $log10((1.0 + 2.0 * ratio * $cos(dut.phase_offset * dut.PI / 180.0) + ratio * ratio)
                                  / (1.0 - 2.0 * ratio * $cos(dut.phase_offset * dut.PI / 180.0) + ratio * ratio));

    // Detected error at the neighbouring codes
    bracket = 0;
    if (final_code > 0 && final_code < 63) begin
      dut.evaluate(final_code - 1);
      error_below = dut.detected_error;
      dut.evaluate(final_code + 1);
      error_above = dut.detected_error;
      bracket = ((error_below < 0.0) != (error_above < 0.0)) ? 1 : 0;
    end
    dut.evaluate(final_code);

    $display("model_code = %0d", final_code);
    $display("model_done_ns = %.4f", done_time - RELEASE);
    $display("model_phase_offset_deg = %.6f", dut.phase_offset);
    $display("model_phase_err_deg = %.6f", dut.phase_offset < 0.0 ? -dut.phase_offset : dut.phase_offset);
    $display("model_filter_offset_deg = %.6f", dut.filter_offset);
    $display("model_imbalance_db = %.6f", 20.0 * $log10(ratio < 1.0 ? 1.0 / ratio : ratio));
    $display("model_irr_db = %.4f", image_rejection);
    $display("model_bracket = %0d", bracket);
    $display("model_limiter_clamps = %0d", dut.limiter_clamps);
    $finish;
  end

endmodule
