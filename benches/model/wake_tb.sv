// Model bench, wake from standby

`timescale 1ps / 1fs

module wake_tb;

  real emf, vout;
  logic [4:0] trim;
  logic trim_half;
  logic en;

  uwb_rx_model dut (.emf(emf), .trim(trim), .trim_half(trim_half), .en(en), .vout(vout));

  real times [$];
  real levels [$];
  real edge_times [$];
  real edge_levels [$];
  real scale;

  // read time and value pairs, time in s, for the stimulus or for EN
  task automatic load_pairs(input string option);
    string file_name;
    string line;
    real time_s, value;
    int handle;

    if (!$value$plusargs({option, "=%s"}, file_name))
      $fatal(1, "wake_tb: no +%s=FILE given", option);
    handle = $fopen(file_name, "r");
    if (handle == 0)
      $fatal(1, "wake_tb: cannot open %s", file_name);
    while (!$feof(handle)) begin
      line = "";
      void'($fgets(line, handle));
      if ($sscanf(line, "%f %f", time_s, value) == 2) begin
        if (option == "stimulus") begin
          times.push_back(time_s * 1.0e12);
          levels.push_back(value);
        end else begin
          edge_times.push_back(time_s * 1.0e12);
          edge_levels.push_back(value);
        end
      end
    end
    $fclose(handle);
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

  // EN level of the last edge at or before now_ps
  function automatic logic enable(input real now_ps);
    real level;
    level = edge_levels[0];
    for (int index = 0; index < edge_times.size(); index++)
      if (edge_times[index] <= now_ps)
        level = edge_levels[index];
    return level > 0.5;
  endfunction

  initial begin
    int unsigned step_ps;
    int handle;
    real stop_ps;
    string wave_name;

    emf = 0.0;
    trim = 5'd16;
    trim_half = 1'b0;
    load_pairs("stimulus");
    load_pairs("enable");
    if (times.size() < 2 || edge_times.size() < 1)
      $fatal(1, "wake_tb: the stimulus or the EN file holds too few points");
    en = enable(0.0);
    if (!$value$plusargs("emf_peak=%f", scale))
      $fatal(1, "wake_tb: no +emf_peak=V given");
    if (!$value$plusargs("stop_ps=%f", stop_ps))
      $fatal(1, "wake_tb: no +stop_ps=TIME given");
    if (!$value$plusargs("wave=%s", wave_name))
      $fatal(1, "wake_tb: no +wave=FILE given");
    if (!$value$plusargs("model_step_ps=%d", step_ps))
      step_ps = 5;
    handle = $fopen(wave_name, "w");
    if (handle == 0)
      $fatal(1, "wake_tb: cannot write %s", wave_name);

    // drive half a step off the model's clock and write each output sample
    $fdisplay(handle, " time en vout");
    #(step_ps * 500fs);
    while ($realtime < stop_ps) begin
      emf = scale * stimulus($realtime);
      en = enable($realtime);
      #(step_ps * 1ps);
      $fdisplay(handle, " %.6e %0d %.9e", $realtime * 1.0e-12, en, vout);
    end
    $fclose(handle);
    $finish;
  end

endmodule
