// -----------------------------------------------------------------------------
// ulliq_sar_reset_tb.sv  unknown outputs of the SAR after reset
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module ulliq_sar_reset_tb;

  localparam real HALF_PERIOD = 10.0;

  // RST_N is asserted with an edge at time 0, as a power-on reset does, and
  // the comparator output is unknown until its first strobe.
  logic       clk      = 1'b1;
  logic       clock_on = 1'b1;
  logic       rst_n;
  logic       cmp      = 1'bx;
  logic [7:0] pattern  = 8'hb5;
  logic [5:0] code;
  logic [7:0] tap_select;
  logic [7:0] group_select;
  logic       done;
  logic       det_en;

  int samples  = 0;
  int unknowns = 0;

  // Clock, first falling edge at 10 ns
  always begin
    #(HALF_PERIOD);
    if (clock_on)
      clk = ~clk;
  end

  // Comparator decisions, strobed on the rising edge
  always @(posedge clk) begin
    cmp     <= pattern[0];
    pattern <= {pattern[6:0], pattern[7] ^ pattern[5] ^ pattern[4] ^ pattern[3]};
  end

  ulliq_sar dut (
    .clk          (clk),
    .rst_n        (rst_n),
    .cmp          (cmp),
    .code         (code),
    .tap_select   (tap_select),
    .group_select (group_select),
    .done         (done),
    .det_en       (det_en)
  );

  // Output sampling
  function automatic int unknown_bits();
    int count;
    logic [23:0] outputs;

    count   = 0;
    outputs = {code, tap_select, group_select, done, det_en};
    foreach (outputs[i])
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        count++;
    return count;
  endfunction

  task automatic sample(input string context_name);
    int count;

    count = unknown_bits();
    samples++;
    unknowns += count;
    if (count > 0)
      $display("UNKNOWN %0t ps, %s: code %b, tap %b, group %b, done %b, det_en %b",
               $time, context_name, code, tap_select, group_select, done, det_en);
  endtask

  task automatic sample_for(input string context_name, input real span);
    repeat ($rtoi(span)) begin
      #1;
      sample(context_name);
    end
  endtask

  // Stimulus
  initial begin : stimulus

    // Power-on reset
    // The assertion is a nonblocking update, so every flop is already waiting
    // on its reset edge when it comes.
    rst_n <= 1'b0;
    #0.1;
    sample("power-up, 0.1 ns after assertion");
    sample_for("power-up, before the first falling edge", 9.0);
    @(negedge clk);
    #0.1;
    sample("power-up, first falling edge");
    sample_for("power-up, in reset", 60.0);

    // Release and search
    @(negedge clk);
    #1.0;
    rst_n = 1'b1;
    sample_for("search after power-up", 220.0);

    // Reset pulse between clock edges
    @(posedge clk);
    #3.3;
    rst_n = 1'b0;
    #0.2;
    sample("reset pulse, 0.2 ns after assertion");
    sample_for("reset pulse, in reset", 45.0);
    @(negedge clk);
    #7.0;
    rst_n = 1'b1;
    sample_for("search after reset pulse", 220.0);

    // Reset pulse mid-search
    @(negedge clk);
    #1.0;
    rst_n = 1'b0;
    #0.2;
    sample("reset mid-search, 0.2 ns after assertion");
    sample_for("reset mid-search, in reset", 30.0);
    @(negedge clk);
    #0.001;
    rst_n = 1'b1;
    sample_for("search after mid-search reset", 220.0);

    // Reset pulse with CLK stopped
    @(posedge clk);
    clock_on = 1'b0;
    #25.0;
    rst_n = 1'b0;
    #0.2;
    sample("reset with CLK stopped, 0.2 ns after assertion");
    sample_for("reset with CLK stopped", 30.0);
    clock_on = 1'b1;
    sample_for("reset with CLK restarted", 50.0);
    @(negedge clk);
    #1.0;
    rst_n = 1'b1;
    sample_for("search after stopped-clock reset", 220.0);

    $display("samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
