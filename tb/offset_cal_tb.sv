// Offset calibration around the receiver model
`timescale 1ns / 1ps

module offset_cal_tb;

  localparam real CLOCK_NS = 100.0;
  localparam int  TIMEOUT_CYCLES = 200;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       slicer;
  logic [4:0] trim;
  logic       trim_half;
  logic       done;
  real        vout;

  logic [4:0] probe_trim = 5'd16;
  logic       probe_half = 1'b0;
  real        probe_vout;

  string case_name;
  real   slicer_offset_mv;

  offset_cal dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .slicer   (slicer),
    .trim     (trim),
    .trim_half(trim_half),
    .done     (done)
  );

  uwb_rx_model chain (
    .emf      (0.0),
    .trim     (trim),
    .trim_half(trim_half),
    .en       (1'b1),
    .vout     (vout)
  );

  // second copy of the chain, swept by the bench to read the LSB and the half step
  uwb_rx_model probe (
    .emf      (0.0),
    .trim     (probe_trim),
    .trim_half(probe_half),
    .en       (1'b1),
    .vout     (probe_vout)
  );

  // bench slicer with its assumed offset
  assign slicer = (vout + slicer_offset_mv * 1.0e-3) > 0.0;

  always #(CLOCK_NS / 2.0) clk = ~clk;

  // read the probe at one setting
  task automatic read_probe(input logic [4:0] code, input logic half, output real level);
    probe_trim = code;
    probe_half = half;
    #10;
    level = probe_vout;
  endtask

  initial begin
    real low, high, centre, centre_half;
    real lsb_v, half_ratio, half_size, bound_v, residual_v;
    real low_trial, high_trial;
    int  cycles;
    int  expected_code;
    bit  pass;
    string reason;
    string requirement;
    string verdict;

    if (!$value$plusargs("case=%s", case_name))
      $fatal(1, "offset_cal_tb: no +case=NAME given");
    if (!$value$plusargs("slicer_offset_mv=%f", slicer_offset_mv))
      $fatal(1, "offset_cal_tb: no +slicer_offset_mv=VALUE given");

    // measure the LSB and the half step on the probe
    #1;
    read_probe(5'd0, 1'b0, low);
    read_probe(5'd31, 1'b0, high);
    read_probe(5'd16, 1'b0, centre);
    read_probe(5'd16, 1'b1, centre_half);
    read_probe(5'd0, 1'b1, low_trial);
    read_probe(5'd31, 1'b1, high_trial);
    lsb_v = (high - low) / 31.0;
    if (!(lsb_v > 0.0))
      $fatal(1, "offset_cal_tb: the model's LSB is %g V, not positive", lsb_v);
    half_ratio = (centre_half - centre) / lsb_v;
    half_size = half_ratio < 0.0 ? -half_ratio : half_ratio;
    bound_v = (half_size > 1.0 - half_size ? half_size : 1.0 - half_size) * lsb_v
              + (slicer_offset_mv < 0.0 ? -slicer_offset_mv : slicer_offset_mv) * 1.0e-3;

    // The end codes are what the search must give where even code 0 or code 31,
    // with the half step asserted, leaves the slicer on the same side.
    expected_code = -1;
    if (low_trial + slicer_offset_mv * 1.0e-3 > 0.0)
      expected_code = 0;
    else if (high_trial + slicer_offset_mv * 1.0e-3 < 0.0)
      expected_code = 31;

    // release reset away from a clock edge
    repeat (3) @(posedge clk);
    #(CLOCK_NS / 4.0) rst_n = 1'b1;

    // run the search
    cycles = 0;
    while (!done && cycles < TIMEOUT_CYCLES) begin
      @(posedge clk);
      cycles++;
    end
    #(CLOCK_NS / 4.0);
    residual_v = vout;

    // judge the result
    pass = 1'b1;
    reason = "";
    if (!done) begin
      pass = 1'b0;
      reason = "done never asserted";
    end else if (trim_half !== 1'b0) begin
      pass = 1'b0;
      reason = "TRIM_HALF still asserted";
    end else if (expected_code >= 0) begin
      if (trim !== expected_code[4:0]) begin
        pass = 1'b0;
        reason = $sformatf("beyond the range, must land at code %0d", expected_code);
      end
    end else if ((residual_v < 0.0 ? -residual_v : residual_v) > bound_v + 1.0e-9) begin
      pass = 1'b0;
      reason = "residual beyond the bound";
    end

    $display("lsb_mv = %.4f", lsb_v * 1.0e3);
    $display("half_step_ratio = %.4f", half_ratio);
    requirement = "";
    if (expected_code >= 0)
      requirement = $sformatf("end code %0d required, ", expected_code);
    verdict = pass ? "pass" : "fail";
    if (reason.len() > 0)
      verdict = {verdict, " (", reason, ")"};
    $display("case %s: code %0d after %0d cycles, residual %.4f mV, bound %.4f mV, %s%s",
             case_name, trim, cycles, residual_v * 1.0e3, bound_v * 1.0e3, requirement, verdict);
    $finish;
  end

endmodule
