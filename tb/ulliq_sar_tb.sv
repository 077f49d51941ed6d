// -----------------------------------------------------------------------------
// ulliq_sar_tb.sv  self-checking bench of the SAR around the loop model
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module ulliq_sar_tb;

  localparam real CLOCK_PERIOD  = 20.0;
  localparam real DONE_LATEST   = 180.0;
  localparam real DONE_EARLIEST = 160.0;
  localparam real DONE_TIMEOUT  = 400.0;
  localparam int  HOLD_CYCLES   = 12;

  // Release of RST_N after a falling edge of CLK, in ns
  localparam int  PHASES = 10;
  real release_phase [PHASES] = '{0.001, 0.5, 1.0, 4.9, 9.999, 10.0, 10.001, 15.0, 19.0, 19.999};

  logic       clk          = 1'b1;
  logic       rst_n        = 1'b0;
  logic       cmp;
  logic       cmp_model;
  logic       cmp_forced   = 1'b0;
  logic       cmp_override = 1'b0;
  logic [5:0] code;
  logic [7:0] tap_select;
  logic [7:0] group_select;
  logic       done;
  logic       det_en;

  // Decision inverted at one capture, counted from 1; 0 inverts none
  int  wrong_capture = 0;

  int  checks      = 0;
  int  failures    = 0;
  int  runs        = 0;
  real latest_done = 0.0;

  // Clock, first falling edge at 10 ns
  always #(CLOCK_PERIOD / 2.0) clk = ~clk;

  // Falling edges of CLK since the release of RST_N
  // The first two clock the synchroniser, so capture n takes the decision
  // present while the count reads n + 1.
  int edges = 0;

  always @(negedge clk or negedge rst_n)
    if (!rst_n)
      edges <= 0;
    else
      edges <= edges + 1;

  // Device and loop
  logic inverted;

  assign inverted = wrong_capture != 0 && edges == wrong_capture + 1;
  assign cmp      = cmp_override ? cmp_forced : cmp_model ^ inverted;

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

  ulliq_loop_model loop (
    .clk    (clk),
    .code   (code),
    .det_en (det_en),
    .cmp    (cmp_model)
  );

  // Check bookkeeping
  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %0t ps: %s", $time, what);
    end
  endtask

  // DONE and code stay put once DONE has settled
  bit done_settled = 1'b0;

  always @(posedge done) begin
    #0.001;
    done_settled = rst_n && done;
  end

  always @(negedge rst_n) done_settled = 1'b0;

  always @(code or tap_select or group_select or done or det_en) begin
    if (done_settled && rst_n) begin
      failures++;
      $display("FAIL %0t ps: output moved after DONE (code %0d, done %b, det_en %b)",
               $time, code, done, det_en);
    end
  end

  // Selects follow the code
  // Checked 1 ps after any change, once the power-up reset has been seen, so
  // that flops updated in the same time step are compared together.
  bit selects_checked = 1'b0;

  function automatic bit one_hot(input logic [7:0] value);
    return !$isunknown(value) && value != 8'd0 && (value & (value - 8'd1)) == 8'd0;
  endfunction

  always @(code or tap_select or group_select) begin
    if (selects_checked) begin
      #0.001;
      check(one_hot(tap_select) && one_hot(group_select),
            $sformatf("selects not one-hot: tap %b, group %b", tap_select, group_select));
      check(!$isunknown(code) && tap_select === 8'd1 << code[2:0]
            && group_select === 8'd1 << code[5:3],
            $sformatf("selects tap %b, group %b do not match code %0d",
                      tap_select, group_select, code));
    end
  end

  // Code applied by the sixth capture, the one the check decides on
  logic [5:0] check_code;

  always @(negedge clk) begin
    #1;
    if (rst_n && edges == 8)
      check_code = code;
  end

  // Expected bracket
  // The final code k must have e(k) < 0 <= e(k+1), or sit on a rail that the
  // crossing lies beyond.
  function automatic bit bracketed(input int k);
    if (k == 63)
      return loop.error_mv(63) < 0.0;
    if (k == 0 && loop.error_mv(0) >= 0.0)
      return 1'b1;
    return loop.error_mv(k) < 0.0 && loop.error_mv(k + 1) >= 0.0;
  endfunction

  // Crossing of the error placed at a fractional code
  function automatic real phase0_for_crossing(input real gain, input real span,
                                              input real offset, input real crossing);
    return offset / gain - span * (31.5 - crossing) / 31.5;
  endfunction

  // Reset state
  task automatic check_reset_state(input string context_name);
    check(code === 6'd32, $sformatf("%s: code %0d in reset, not 32", context_name, code));
    check(done === 1'b0, $sformatf("%s: DONE %b in reset", context_name, done));
    check(det_en === 1'b1, $sformatf("%s: det_en %b in reset", context_name, det_en));
    check(tap_select === 8'b0000_0001 && group_select === 8'b0001_0000,
          $sformatf("%s: selects tap %b, group %b in reset", context_name, tap_select,
                    group_select));
  endtask

  // Release and wait for DONE
  task automatic release_and_wait(input real phase, output real done_ns);
    real released;

    @(negedge clk);
    #(phase);
    rst_n    = 1'b1;
    released = $realtime;

    fork : wait_done
      begin
        @(posedge done);
        disable wait_done;
      end
      begin
        #(DONE_TIMEOUT);
        disable wait_done;
      end
    join

    done_ns = done ? $realtime - released : -1.0;
    if (done_ns > latest_done)
      latest_done = done_ns;
  endtask

  // Held after DONE
  // The comparator is overridden with a toggling pattern to show that the
  // code ignores it once DONE is high.
  task automatic check_hold(input string context_name, input logic [5:0] final_code);
    cmp_override = 1'b1;
    repeat (HOLD_CYCLES) begin
      @(posedge clk);
      cmp_forced = $urandom_range(1, 0);
      @(negedge clk);
      #1;
      check(code === final_code && done === 1'b1,
            $sformatf("%s: code %0d or DONE %b moved after DONE", context_name, code, done));
      check(det_en === 1'b0, $sformatf("%s: det_en %b after DONE", context_name, det_en));
    end
    cmp_override = 1'b0;
  endtask

  // After DONE: the code holds, and a reset restores the reset state
  task automatic finish_search(input string context_name, input logic [5:0] final_code);
    check_hold(context_name, final_code);
    rst_n = 1'b0;
    #1;
    check_reset_state({context_name, ", after DONE"});
    @(negedge clk);
  endtask

  // One search against the model
  task automatic search(input string context_name, input real gain, input real span,
                        input real phase0, input real offset, input real phase);
    real        done_ns;
    logic [5:0] final_code;

    loop.configure(gain, span, phase0, offset);
    runs++;

    release_and_wait(phase, done_ns);
    #1;
    final_code = code;

    check(done_ns > 0.0, $sformatf("%s: no DONE within %0.0f ns", context_name, DONE_TIMEOUT));
    check(done_ns <= DONE_LATEST && done_ns >= DONE_EARLIEST,
          $sformatf("%s: DONE %0.3f ns after release, release %0.3f ns after a falling edge",
                    context_name, done_ns, phase));
    check(!$isunknown(final_code) && bracketed(final_code),
          $sformatf("%s: final code %0d, e(k) = %0.3f mV, e(k+1) = %0.3f mV", context_name,
                    final_code, loop.error_mv(final_code), loop.error_mv(final_code + 1)));
    finish_search(context_name, final_code);
  endtask

  // One search against a stuck comparator
  task automatic stuck_search(input logic level, input real phase);
    real   done_ns;
    string context_name;

    context_name = $sformatf("comparator stuck at %b", level);
    cmp_override = 1'b1;
    cmp_forced   = level;
    runs++;

    release_and_wait(phase, done_ns);
    #1;
    check(done_ns > 0.0 && done_ns <= DONE_LATEST,
          $sformatf("%s: DONE %0.3f ns after release", context_name, done_ns));
    check(code === (level ? 6'd0 : 6'd63),
          $sformatf("%s: code %0d, not on its rail", context_name, code));
    check(det_en === 1'b0, $sformatf("%s: det_en %b after DONE", context_name, det_en));

    cmp_override = 1'b0;
    rst_n = 1'b0;
    @(negedge clk);
  endtask

  // One search with one decision inverted
  // The final code and the code under check are given, because an inverted
  // decision moves the search off the bracket of the noiseless model.
  task automatic forced_search(input string context_name, input real crossing,
                               input int capture, input int expected_check,
                               input int expected_code, input real phase);
    real        done_ns;
    logic [5:0] final_code;

    loop.configure(8.0, 10.0, phase0_for_crossing(8.0, 10.0, 0.0, crossing), 0.0);
    wrong_capture = capture;
    check_code    = 6'bx;
    runs++;

    release_and_wait(phase, done_ns);
    #1;
    final_code    = code;
    wrong_capture = 0;

    check(done_ns <= DONE_LATEST && done_ns >= DONE_EARLIEST,
          $sformatf("%s: DONE %0.3f ns after release", context_name, done_ns));
    check(check_code === expected_check[5:0],
          $sformatf("%s: check of code %0d, not %0d", context_name, check_code,
                    expected_check));
    check(final_code === expected_code[5:0],
          $sformatf("%s: final code %0d, not %0d", context_name, final_code, expected_code));
    finish_search(context_name, final_code);
  endtask

  // Reset asserted during a search
  task automatic interrupted_search(input int edges, input real assert_phase);
    string context_name;
    real   done_ns;
    real   gain;
    real   span;
    real   offset;

    context_name = $sformatf("reset %0.1f ns after falling edge %0d", assert_phase, edges);
    gain   = 8.0;
    span   = 10.0;
    offset = 0.0;
    loop.configure(gain, span, phase0_for_crossing(gain, span, offset, 5.5), offset);

    @(negedge clk);
    #1.0;
    rst_n = 1'b1;
    repeat (edges) @(negedge clk);
    #(assert_phase);
    rst_n = 1'b0;
    #0.2;
    check_reset_state({context_name, ", async assert"});

    repeat (2) @(negedge clk);
    #1;
    check_reset_state({context_name, ", held"});

    search({context_name, ", restart"}, gain, span,
           phase0_for_crossing(gain, span, offset, 50.5), offset, 1.0);
  endtask

  // Stimulus
  real gains   [3] = '{8.0, 5.0, 12.0};
  real spans   [3] = '{10.0, 8.0, 12.0};
  real offsets [3] = '{0.0, 2.5, -3.0};
  int  odd_codes  [4] = '{1, 13, 37, 61};
  int  even_codes [4] = '{0, 14, 36, 62};

  initial begin : stimulus
    real crossing;
    int  index;

    index = 0;
    repeat (2) @(negedge clk);
    #1;
    check_reset_state("power-up");
    selects_checked = 1'b1;

    // Crossing at every code and beyond both ends
    foreach (gains[g]) begin
      for (int k = -1; k <= 63; k++) begin
        crossing = k + 0.5;
        search($sformatf("gain %0.1f, crossing %0.2f", gains[g], crossing),
               gains[g], spans[g], phase0_for_crossing(gains[g], spans[g], offsets[g], crossing),
               offsets[g], release_phase[index % PHASES]);
        index++;
      end
    end

    // Crossing close to a code
    for (int k = 0; k < 63; k += 7) begin
      foreach (offsets[o]) begin
        crossing = k + 0.02 + 0.96 * o / 2.0;
        search($sformatf("crossing %0.2f", crossing), 8.0, 10.0,
               phase0_for_crossing(8.0, 10.0, offsets[o], crossing), offsets[o],
               release_phase[index % PHASES]);
        index++;
      end
    end

    // Sixth decision wrong
    // Above an odd code the wrong decision clears the bit of the code just
    // below the crossing, as a step down from the code above would, and the
    // check restores it. Above an even code it keeps the code above, and the
    // check confirms that code, whose neighbours still bracket the crossing.
    foreach (odd_codes[c]) begin
      forced_search($sformatf("sixth decision wrong, crossing %0d.02", odd_codes[c]),
                    odd_codes[c] + 0.02, 6, odd_codes[c], odd_codes[c],
                    release_phase[index % PHASES]);
      index++;
    end
    foreach (even_codes[c]) begin
      forced_search($sformatf("sixth decision wrong, crossing %0d.02", even_codes[c]),
                    even_codes[c] + 0.02, 6, even_codes[c] + 2 > 63 ? 63 : even_codes[c] + 2,
                    even_codes[c] + 1, release_phase[index % PHASES]);
      index++;
    end

    // Rails
    // Beyond code 63 the check holds 63 whatever it decides, and below code 0
    // it steps to 1 and keeps it only on a decision to keep.
    foreach (release_phase[p]) begin
      forced_search("crossing beyond 63", 63.5, 0, 63, 63, release_phase[p]);
      forced_search("crossing beyond 63, sixth decision wrong", 63.5, 6, 63, 63,
                    release_phase[p]);
      forced_search("crossing beyond 63, check decision wrong", 63.5, 7, 63, 63,
                    release_phase[p]);
      forced_search("crossing below 0", -0.5, 0, 1, 0, release_phase[p]);
      forced_search("crossing below 0, check decision wrong", -0.5, 7, 1, 1,
                    release_phase[p]);
    end

    // Far outside the trim span
    foreach (release_phase[p]) begin
      search("phase 40 deg high", 8.0, 10.0, 40.0, 0.0, release_phase[p]);
      search("phase 40 deg low", 8.0, 10.0, -40.0, 0.0, release_phase[p]);
    end

    // Missing LO
    foreach (release_phase[p]) begin
      search("missing LO, positive offset", 0.0, 10.0, 0.0, 3.0, release_phase[p]);
      search("missing LO, negative offset", 0.0, 10.0, 0.0, -3.0, release_phase[p]);
      stuck_search(1'b1, release_phase[p]);
      stuck_search(1'b0, release_phase[p]);
    end

    // Reset during the synchroniser, the search and after DONE
    for (int edges = 0; edges <= 9; edges++) begin
      interrupted_search(edges, 3.0);
      interrupted_search(edges, 13.0);
    end

    $display("latest DONE %0.3f ns after release", latest_done);
    $display("runs = %0d", runs);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // Watchdog
  initial begin
    #2ms;
    $display("bench stopped by its watchdog");
    $finish;
  end

endmodule
