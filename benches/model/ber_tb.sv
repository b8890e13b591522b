// Model bit-error bench

`timescale 1ps / 1fs

module ber_tb;

  localparam real PI = 3.14159265358979;

  real emf, vout;
  logic [4:0] trim;
  logic trim_half;

  uwb_rx_model dut (.emf(emf), .trim(trim), .trim_half(trim_half), .en(1'b1), .vout(vout));

  // unit-peak Gaussian monocycle, as the stimulus generator draws it
  function automatic real monocycle(input real offset_ps, input real tau_ps);
    real x;
    x = offset_ps / tau_ps;
    if (x > 6.0 || x < -6.0)
      return 0.0;
    return x * $exp(0.5 * (1.0 - x * x));
  endfunction

  initial begin
    int step_ps, window_ps, delay_ps, preamble, max_bits, max_errors;
    int bits, errors, errors_one, errors_zero, ones, steps, sample_step, centre_step;
    logic [6:0] prbs;
    real emf_peak, step_v, tau_ps, zero_level, threshold, sample, peak, peak_time;
    bit bit_value, decided, quiet;

    emf = 0.0;
    trim = 5'd16;
    trim_half = 1'b0;

    // read the run
    if (!$value$plusargs("model_step_ps=%d", step_ps)) step_ps = 5;
    if (!$value$plusargs("emf_peak=%f", emf_peak)) $fatal(1, "ber_tb: no +emf_peak=V");
    if (!$value$plusargs("window_ps=%d", window_ps)) window_ps = 10000;
    if (!$value$plusargs("delay_ps=%d", delay_ps)) delay_ps = 0;
    if (!$value$plusargs("step_v=%f", step_v)) step_v = 0.0;
    if (!$value$plusargs("preamble=%d", preamble)) preamble = 200;
    if (!$value$plusargs("max_bits=%d", max_bits)) max_bits = 100000;
    if (!$value$plusargs("max_errors=%d", max_errors)) max_errors = 100;
    quiet = $test$plusargs("find_peak");
    tau_ps = 1.0e12 / (2.0 * PI * 4.0e9);
    steps = window_ps / step_ps;
    centre_step = steps / 4;
    sample_step = centre_step + delay_ps / step_ps;
    if (sample_step >= steps)
      $fatal(1, "ber_tb: sample delay beyond the bit window");

    // find the noise-free peak of one pulse and its delay from the pulse centre
    if (quiet) begin
      peak = -1.0e9;
      peak_time = 0.0;
      zero_level = 0.0;
      #(step_ps * 500fs);
      for (int index = 0; index < 2 * steps; index++) begin
        emf = emf_peak * monocycle(real'((index - steps - centre_step) * step_ps), tau_ps);
        #(step_ps * 1ps);
        if (index == steps - 1) zero_level = vout;
        if (index >= steps && vout > peak) begin
          peak = vout;
          peak_time = real'((index - steps - centre_step) * step_ps);
        end
      end
      $display("zero_level = %.9e", zero_level);
      $display("peak_level = %.9e", peak);
      $display("peak_delay_ps = %.1f", peak_time);
      $finish;
    end

    // preamble of zeros, whose mean is the slicer's calibrated zero
    zero_level = 0.0;
    #(step_ps * 500fs);
    for (int bit_index = 0; bit_index < preamble; bit_index++)
      for (int index = 0; index < steps; index++) begin
        #(step_ps * 1ps);
        if (index == sample_step) zero_level += vout;
      end
    zero_level /= preamble;
    threshold = zero_level + step_v / 2.0;

    // PRBS7 bits until the error count or the bit count is reached
    prbs = 7'h5a;
    bits = 0;
    ones = 0;
    errors = 0;
    errors_one = 0;
    errors_zero = 0;
    while (bits < max_bits && errors < max_errors) begin
      bit_value = prbs[6] ^ prbs[5];
      prbs = {prbs[5:0], bit_value};
      for (int index = 0; index < steps; index++) begin
        emf = bit_value ? emf_peak * monocycle(real'((index - centre_step) * step_ps), tau_ps) : 0.0;
        #(step_ps * 1ps);
        if (index == sample_step) sample = vout;
      end
      decided = sample > threshold;
      bits++;
      if (bit_value) ones++;
      if (decided != bit_value) begin
        errors++;
        if (bit_value) errors_one++;
        else errors_zero++;
      end
    end
    $display("bits = %0d", bits);
    $display("ones = %0d", ones);
    $display("errors = %0d", errors);
    $display("errors_one = %0d", errors_one);
    $display("errors_zero = %0d", errors_zero);
    $display("zero_level = %.9e", zero_level);
    $display("threshold = %.9e", threshold);
    $finish;
  end

endmodule
