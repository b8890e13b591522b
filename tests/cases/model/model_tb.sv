// Model test bench

`timescale 1ps / 1fs

module model_tb;

  real emf, vout;
  logic [4:0] trim;
  logic trim_half;
  logic en;

  uwb_rx_model dut (.emf(emf), .trim(trim), .trim_half(trim_half), .en(en), .vout(vout));

  initial begin
    int code, half, steps, step_ps, fall_ps, rise_ps;
    real amplitude, frequency, sum, squares, mean;

    emf = 0.0;
    trim = 5'd16;
    trim_half = 1'b0;
    en = 1'b1;
    if (!$value$plusargs("model_step_ps=%d", step_ps))
      step_ps = 5;
    if (!$value$plusargs("amplitude=%f", amplitude))
      amplitude = 0.0;
    if (!$value$plusargs("frequency=%f", frequency))
      frequency = 4e9;
    if (!$value$plusargs("steps=%d", steps))
      steps = 20000;

    // leave EN undriven
    if ($test$plusargs("float_en")) begin
      en = 1'bz;
      #(10 * step_ps * 1ps);
      $display("level_low = %.12e", vout);
      $finish;
    end

    // EN low from fall_ps to rise_ps, with every output sample printed
    if ($value$plusargs("fall_ps=%d", fall_ps)) begin
      if (!$value$plusargs("rise_ps=%d", rise_ps))
        $fatal(1, "model_tb: +fall_ps needs +rise_ps");
      #(step_ps * 500fs);
      for (int index = 0; index < steps; index++) begin
        en = ($realtime >= fall_ps && $realtime < rise_ps) ? 1'b0 : 1'b1;
        emf = amplitude * $sin(2.0 * 3.14159265358979 * frequency * $realtime * 1.0e-12);
        #(step_ps * 1ps);
        $display("sample %.1f %.12e %0d", $realtime, vout, en);
      end
      $finish;
    end

    // DC levels of one code with TRIM_HALF low and high
    if ($value$plusargs("code=%d", code)) begin
      trim = code[4:0];
      #(10 * step_ps * 1ps);
      $display("level_low = %.12e", vout);
      trim_half = 1'b1;
      #1ps;
      $display("level_high = %.12e", vout);
      $finish;
    end

    // mean and rms over the second half of a tone or of silence
    sum = 0.0;
    squares = 0.0;
    #(step_ps * 500fs);
    for (int index = 0; index < steps; index++) begin
      emf = amplitude * $sin(2.0 * 3.14159265358979 * frequency * $realtime * 1.0e-12);
      #(step_ps * 1ps);
      if (index >= steps / 2) begin
        sum += vout;
        squares += vout * vout;
      end
    end
    mean = sum / (steps - steps / 2);
    $display("mean = %.12e", mean);
    $display("rms = %.12e", $sqrt(squares / (steps - steps / 2) - mean * mean));
    $finish;
  end

endmodule
