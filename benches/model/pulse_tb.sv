// Model bench, one monocycle

`timescale 1ps / 1fs

module pulse_tb;

  real emf, vout;
  logic [4:0] trim;
  logic trim_half;

  uwb_rx_model dut (.emf(emf), .trim(trim), .trim_half(trim_half), .en(1'b1), .vout(vout));

  real times [$];
  real levels [$];
  real scale;
  real baseline, high, low;
  int count;

  // read the stimulus points, time in s and unit-peak level
  task automatic load_stimulus();
    string file_name;
    string line;
    real time_s, level;
    int handle;

    if (!$value$plusargs("stimulus=%s", file_name))
      $fatal(1, "pulse_tb: no +stimulus=FILE given");
    if (!$value$plusargs("emf_peak=%f", scale))
      $fatal(1, "pulse_tb: no +emf_peak=V given");
    handle = $fopen(file_name, "r");
    if (handle == 0)
      $fatal(1, "pulse_tb: cannot open %s", file_name);
    while (!$feof(handle)) begin
      line = "";
      void'($fgets(line, handle));
      if ($sscanf(line, "%f %f", time_s, level) == 2) begin
        times.push_back(time_s * 1.0e12);
        levels.push_back(level);
      end
    end
    $fclose(handle);
    if (times.size() < 2)
      $fatal(1, "pulse_tb: %s holds no stimulus points", file_name);
  endtask

  // linear interpolation of the stimulus at time now_ps
  function automatic real stimulus(input real now_ps);
    int index;
    if (now_ps <= times[0] || now_ps >= times[times.size() - 1])
      return 0.0;
    index = 0;
    while (times[index + 1] < now_ps)
      index++;
    return levels[index] + (levels[index + 1] - levels[index])
      * (now_ps - times[index]) / (times[index + 1] - times[index]);
  endfunction

  initial begin
    int unsigned step_ps;

    emf = 0.0;
    trim = 5'd16;
    trim_half = 1'b0;
    load_stimulus();
    if (!$value$plusargs("model_step_ps=%d", step_ps))
      step_ps = 5;

    // drive the source half a step off the model's clock
    baseline = 0.0;
    count = 0;
    high = -1.0e9;
    low = 1.0e9;
    #(step_ps * 500fs);
    while ($realtime < 130000.0) begin
      emf = scale * stimulus($realtime);
      #(step_ps * 1ps);

      // baseline before the pulse and both extremes after it
      if ($realtime >= 40000.0 && $realtime <= 95000.0) begin
        baseline += vout;
        count++;
      end
      if ($realtime >= 100000.0) begin
        if (vout > high) high = vout;
        if (vout < low) low = vout;
      end
    end
    baseline /= count;
    $display("model_baseline = %.9e", baseline);
    $display("model_high = %.9e", high);
    $display("model_low = %.9e", low);
    $finish;
  end

endmodule
