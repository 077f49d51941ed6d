// -----------------------------------------------------------------------------
// ulliq_model.sv  real-number model of the ULLIQ trim loop
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module ulliq_model (
  input  logic       clk,
  input  logic       rst_n,
  output logic [5:0] code,
  output logic       done,
  output logic       det_en,
  output logic       cmp
);

  localparam int  CODES  = 64;
  localparam int  LEVELS = 16;
  localparam real PI     = 3.14159265358979;

  // ---------------------------------------------------------------------------
  // Parameters from block runs
  // ---------------------------------------------------------------------------
  // Amplitudes are differential peaks in volts, phases in degrees. rc_i and
  // rc_q are the one-pole time constants of the I (low-pass) and Q (high-pass)
  // paths at each code, as seen from the filter input at the LO frequency.
  real frequency;
  real drive;
  real rc_i [0:CODES-1];
  real rc_q [0:CODES-1];
  real scale_i;
  real scale_q;

  int  levels;
  real limiter_input  [0:LEVELS-1];
  real limiter_phase  [0:LEVELS-1];
  real limiter_output [0:LEVELS-1];

  real detector_gain;
  real detector_offset;
  real comparator_offset;
  int  comparator_sense;

  int  limiter_clamps;

  // Reads "name value" and "name index value" lines and returns the number of
  // problems found, so that the bench refuses a partial file
  function automatic int load(input string path);
    int    handle;
    int    count;
    int    index;
    int    problems;
    real   value;
    string name;
    bit    seen_i [0:CODES-1];
    bit    seen_q [0:CODES-1];
    bit    seen_scalar [0:7];

    problems = 0;
    levels   = 0;
    foreach (seen_i[k]) begin
      seen_i[k] = 1'b0;
      seen_q[k] = 1'b0;
    end
    foreach (seen_scalar[k]) seen_scalar[k] = 1'b0;

    handle = $fopen(path, "r");
    if (handle == 0) begin
      $display("model: cannot open parameter file %s", path);
      return 1;
    end

    while (!$feof(handle)) begin
      count = $fscanf(handle, "%s", name);
      if (count != 1) break;

      // tables
      if (name == "rc_i" || name == "rc_q" || name == "limiter") begin
        count = $fscanf(handle, "%d", index);
        if (count != 1 || index < 0 || index >= CODES
            || (name == "limiter" && index >= LEVELS)) begin
          $display("model: bad index after %s", name);
          problems++;
          break;
        end
        if (name == "limiter") begin
          count = $fscanf(handle, "%f %f %f", limiter_input[index],
                          limiter_phase[index], limiter_output[index]);
          if (count != 3) problems++;
          if (index + 1 > levels) levels = index + 1;
          continue;
        end
        count = $fscanf(handle, "%f", value);
        if (count != 1) problems++;
        if (name == "rc_i") begin
          rc_i[index]   = value;
          seen_i[index] = 1'b1;
        end else begin
          rc_q[index]   = value;
          seen_q[index] = 1'b1;
        end
        continue;
      end

      // scalars
      count = $fscanf(handle, "%f", value);
      if (count != 1) begin
        $display("model: no number after %s", name);
        problems++;
        break;
      end
      if      (name == "frequency")         begin frequency         = value; seen_scalar[0] = 1'b1; end
      else if (name == "drive")             begin drive             = value; seen_scalar[1] = 1'b1; end
      else if (name == "scale_i")           begin scale_i           = value; seen_scalar[2] = 1'b1; end
      else if (name == "scale_q")           begin scale_q           = value; seen_scalar[3] = 1'b1; end
      else if (name == "detector_gain")     begin detector_gain     = value; seen_scalar[4] = 1'b1; end
      else if (name == "detector_offset")   begin detector_offset   = value; seen_scalar[5] = 1'b1; end
      else if (name == "comparator_offset") begin comparator_offset = value; seen_scalar[6] = 1'b1; end
      else if (name == "comparator_sense")  begin comparator_sense  = $rtoi(value); seen_scalar[7] = 1'b1; end
      else begin
        $display("model: unknown parameter %s", name);
        problems++;
      end
    end
    $fclose(handle);

    foreach (seen_i[k])
      if (!seen_i[k] || !seen_q[k]) begin
        $display("model: no time constant for code %0d", k);
        problems++;
      end
    foreach (seen_scalar[k])
      if (!seen_scalar[k]) begin
        $display("model: scalar parameter %0d missing", k);
        problems++;
      end
    if (comparator_sense != 1 && comparator_sense != -1) begin
      $display("model: comparator sense must be +1 or -1");
      problems++;
    end
    if (levels < 2) begin
      $display("model: fewer than two limiter levels");
      problems++;
    end
    for (int k = 1; k < levels; k++)
      if (limiter_input[k] <= limiter_input[k - 1]) begin
        $display("model: limiter levels not rising at %0d", k);
        problems++;
      end
    return problems;
  endfunction

  // ---------------------------------------------------------------------------
  // Helpers
  // ---------------------------------------------------------------------------
  function automatic real degrees(input real radians);
    return radians * 180.0 / PI;
  endfunction

  // Into -180..180
  function automatic real wrap(input real angle);
    real result;
    result = angle;
    while (result > 180.0)   result -= 360.0;
    while (result <= -180.0) result += 360.0;
    return result;
  endfunction

  // Linear in the logarithm of the input amplitude, held at the end levels
  function automatic real limiter_lookup(input real amplitude, input bit phase);
    int  k;
    real fraction;
    if (amplitude <= limiter_input[0] || amplitude >= limiter_input[levels - 1]) begin
      limiter_clamps++;
      k = (amplitude <= limiter_input[0]) ? 0 : levels - 1;
      return phase ? limiter_phase[k] : limiter_output[k];
    end
    k = 0;
    while (limiter_input[k + 1] < amplitude) k++;
    fraction = $ln(amplitude / limiter_input[k]) / $ln(limiter_input[k + 1] / limiter_input[k]);
    if (phase)
      return limiter_phase[k] + fraction * (limiter_phase[k + 1] - limiter_phase[k]);
    return limiter_output[k] + fraction * (limiter_output[k + 1] - limiter_output[k]);
  endfunction

  // ---------------------------------------------------------------------------
  // Filter, limiters and detector at one code
  // ---------------------------------------------------------------------------
  // I takes the low-pass path, 1 / (1 + j w RC), and Q the high-pass path,
  // j w RC / (1 + j w RC). Each limiter adds a phase and sets a swing that
  // depend on its input amplitude (AM-to-PM). The detector is linear in the
  // phase offset of Q against I at the switch gates.
  real filter_phase_i;
  real filter_phase_q;
  real filter_amplitude_i;
  real filter_amplitude_q;
  real filter_offset;
  real output_phase_i;
  real output_phase_q;
  real output_amplitude_i;
  real output_amplitude_q;
  real phase_offset;
  real detected_error;

  task automatic evaluate(input int k);
    real omega;
    real x_i;
    real x_q;

    omega = 2.0 * PI * frequency;
    x_i   = omega * rc_i[k];
    x_q   = omega * rc_q[k];

    filter_phase_i     = -degrees($atan(x_i));
    filter_phase_q     = 90.0 - degrees($atan(x_q));
    filter_amplitude_i = drive * scale_i / $sqrt(1.0 + x_i * x_i);
    filter_amplitude_q = drive * scale_q * x_q / $sqrt(1.0 + x_q * x_q);
    filter_offset      = wrap(filter_phase_q - filter_phase_i - 90.0);

    output_phase_i     = filter_phase_i + limiter_lookup(filter_amplitude_i, 1'b1);
    output_phase_q     = filter_phase_q + limiter_lookup(filter_amplitude_q, 1'b1);
    output_amplitude_i = limiter_lookup(filter_amplitude_i, 1'b0);
    output_amplitude_q = limiter_lookup(filter_amplitude_q, 1'b0);
    phase_offset       = wrap(output_phase_q - output_phase_i - 90.0);

    detected_error     = detector_gain * phase_offset + detector_offset;
  endtask

  // ---------------------------------------------------------------------------
  // Loop
  // ---------------------------------------------------------------------------
  initial limiter_clamps = 0;

  // StrongARM strobe on the rising edge of CLK while the detector is on. A
  // sense of +1 decides high when the error is above the offset. The latch
  // holds its decision when DET_EN falls.
  initial cmp = 1'b0;

  always @(posedge clk)
    if (det_en && !$isunknown(code)) begin
      evaluate(code);
      cmp <= (comparator_sense * (detected_error - comparator_offset)) >= 0.0;
    end

  // The model reads the code, so the DAC selects are left open.
  ulliq_sar search (
    .clk          (clk),
    .rst_n        (rst_n),
    .cmp          (cmp),
    .code         (code),
    .tap_select   (),
    .group_select (),
    .done         (done),
    .det_en       (det_en)
  );

endmodule
