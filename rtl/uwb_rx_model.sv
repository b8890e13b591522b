// UWB receiver real-number model

`timescale 1ps / 1fs

module uwb_rx_model (
  input  real        emf,        // differential EMF of the 100-ohm source, V
  input  logic [4:0] trim,
  input  logic       trim_half,
  input  logic       en,
  output real        vout        // OUTP - OUTN, V
);

  localparam real PI = 3.14159265358979;
  localparam int COUNT = 22;

  // parameter names, in the order that the model bench writes them
  string names [COUNT] = '{
    "divider", "rf_gain", "rf_center_hz", "rf_q", "rf_pole_hz",
    "law_k2", "law_k4", "law_k6", "law_k8", "law_vmax",
    "bb_pole1_hz", "bb_pole2_hz",
    "offset_v", "lsb_v", "half_step_ratio",
    "rf_noise_v_rthz", "bb_noise_v_rms",
    "standby_offset_v", "wake_kick_v", "wake_tau_s", "wake_step_ratio", "wake_window_s"
  };
  real values [COUNT];
  bit found [COUNT];

  real divider, rf_gain, rf_center_hz, rf_q, rf_pole_hz;
  real law_k2, law_k4, law_k6, law_k8, law_vmax;
  real bb_pole1_hz, bb_pole2_hz;
  real offset_v, lsb_v, half_step_ratio;
  real rf_noise_v_rthz, bb_noise_v_rms;
  real standby_offset_v, wake_kick_v, wake_tau_s, wake_step_ratio, wake_window_s;

  // time step and noise
  int unsigned step_ps;
  real dt;
  bit noise_on;
  int unsigned noise_state;
  real rf_noise_sigma, bb_noise_sigma;

  // filter coefficients and states
  real bp_b0, bp_a1, bp_a2;
  real bp_x1, bp_x2, bp_y1, bp_y2;
  real lp_k, lp_w;
  real gate, gate_x1;
  real p1_k, p1_w, p1_x1, p1_y;
  real p2_k, p2_w, p2_x1, p2_y;
  real detected;
  real dc_level;

  // power-down state
  bit awake;
  realtime rise_time;
  real rf_scale;
  real wake_offset;

  // load the parameter file
  task automatic load_parameters();
    string file_name;
    string line;
    string name;
    real value;
    int handle;
    int fields;
    int index;
    bit known;

    if (!$value$plusargs("model_params=%s", file_name))
      $fatal(1, "uwb_rx_model: no +model_params=FILE given");
    handle = $fopen(file_name, "r");
    if (handle == 0)
      $fatal(1, "uwb_rx_model: cannot open parameter file %s", file_name);

    while (!$feof(handle)) begin
      line = "";
      void'($fgets(line, handle));
      name = "";
      fields = $sscanf(line, "%s %f", name, value);
      if (fields <= 0 || name.len() == 0 || name.substr(0, 0) == "#")
        continue;
      if (fields != 2)
        $fatal(1, "uwb_rx_model: garbled line in %s: %s", file_name, line);
      known = 0;
      for (index = 0; index < COUNT; index++)
        if (names[index] == name) begin
          values[index] = value;
          found[index] = 1;
          known = 1;
        end
      if (!known)
        $fatal(1, "uwb_rx_model: unknown parameter %s in %s", name, file_name);
    end
    $fclose(handle);

    for (index = 0; index < COUNT; index++)
      if (!found[index])
        $fatal(1, "uwb_rx_model: parameter %s missing from %s", names[index], file_name);

    divider         = values[0];
    rf_gain         = values[1];
    rf_center_hz    = values[2];
    rf_q            = values[3];
    rf_pole_hz      = values[4];
    law_k2          = values[5];
    law_k4          = values[6];
    law_k6          = values[7];
    law_k8          = values[8];
    law_vmax        = values[9];
    bb_pole1_hz     = values[10];
    bb_pole2_hz     = values[11];
    offset_v        = values[12];
    lsb_v           = values[13];
    half_step_ratio = values[14];
    rf_noise_v_rthz = values[15];
    bb_noise_v_rms  = values[16];
    standby_offset_v = values[17];
    wake_kick_v      = values[18];
    wake_tau_s       = values[19];
    wake_step_ratio  = values[20];
    wake_window_s    = values[21];
    if (wake_tau_s < 0.0 || wake_window_s < 0.0)
      $fatal(1, "uwb_rx_model: wake_tau_s and wake_window_s must not be negative");
  endtask

  // uniform draw in (0, 1) from a 32-bit xorshift
  function automatic real uniform();
    noise_state ^= noise_state << 13;
    noise_state ^= noise_state >> 17;
    noise_state ^= noise_state << 5;
    return (real'(noise_state) + 0.5) / 4294967296.0;
  endfunction

  // standard normal draw by Box-Muller
  function automatic real normal();
    real radius;
    radius = $sqrt(-2.0 * $ln(uniform()));
    return radius * $cos(2.0 * PI * uniform());
  endfunction

  // detection law, an even polynomial held flat beyond its fitted range
  function automatic real law(input real v);
    real x, x2;
    x = v;
    if (x > law_vmax) x = law_vmax;
    if (x < -law_vmax) x = -law_vmax;
    x2 = x * x;
    return x2 * (law_k2 + x2 * (law_k4 + x2 * (law_k6 + x2 * law_k8)));
  endfunction

  // bilinear constant, prewarped at w
  // Prewarping is dropped where w nears the step's Nyquist frequency, because the
  // tangent grows without bound there. The plain bilinear map stays stable at any step.
  function automatic real warped(input real w);
    if (w * dt / 2.0 < 1.0)
      return w / $tan(w * dt / 2.0);
    return 2.0 / dt;
  endfunction

  // bilinear coefficients of every filter
  task automatic set_filters();
    real w0, bw, k, d, w_bb, nyquist, enbw;

    if (rf_center_hz * dt > 0.05)
      $warning("uwb_rx_model: a %0d ps step is too coarse for the RF path, which then reads low",
               step_ps);

    // RF band-pass, prewarped at its centre
    w0 = 2.0 * PI * rf_center_hz;
    bw = w0 / rf_q;
    k = warped(w0);
    d = k * k + bw * k + w0 * w0;
    bp_b0 = rf_gain * bw * k / d;
    bp_a1 = 2.0 * (w0 * w0 - k * k) / d;
    bp_a2 = (k * k - bw * k + w0 * w0) / d;

    // RF low-pass pole
    lp_w = 2.0 * PI * rf_pole_hz;
    lp_k = warped(lp_w);

    // baseband poles
    p1_w = 2.0 * PI * bb_pole1_hz;
    p1_k = warped(p1_w);
    p2_w = 2.0 * PI * bb_pole2_hz;
    p2_k = warped(p2_w);

    // Size each white source for the step's Nyquist band. The baseband source sits ahead of
    // the two poles and is scaled by their noise bandwidth, so the output holds bb_noise_v_rms.
    nyquist = 1.0 / (2.0 * dt);
    enbw = PI / 2.0 * bb_pole1_hz * bb_pole2_hz / (bb_pole1_hz + bb_pole2_hz);
    rf_noise_sigma = rf_noise_v_rthz * $sqrt(nyquist);
    bb_noise_sigma = bb_noise_v_rms * $sqrt(nyquist / enbw);
  endtask

  // RF gate and output offset from EN
  // A pulse in the first wake_window_s after EN rises is scaled by the step ratio
  // measured in that window, and the output offset decays from the measured kick.
  task automatic follow_enable();
    real since;

    if (en !== 1'b0 && en !== 1'b1)
      $fatal(1, "uwb_rx_model: en is %b, not driven to 0 or 1", en);
    if (en == 1'b0) begin
      awake = 0;
      rf_scale = 0.0;
      wake_offset = standby_offset_v;
      return;
    end
    if (!awake) begin
      awake = 1;
      rise_time = $realtime;
    end
    if (rise_time < 0)
      return;
    since = ($realtime - rise_time) * 1.0e-12;
    rf_scale = since < wake_window_s ? wake_step_ratio : 1.0;
    wake_offset = wake_tau_s > 0.0 ? wake_kick_v * $exp(-since / wake_tau_s) : 0.0;
  endtask

  // one step of the signal path
  task automatic advance();
    real port, band, x_gate, squared;

    // divider and RF band-pass, off in standby
    port = divider * emf;
    if (noise_on)
      port += rf_noise_sigma * normal();
    if (!awake)
      port = 0.0;
    band = bp_b0 * (port - bp_x2) - bp_a1 * bp_y1 - bp_a2 * bp_y2;
    bp_x2 = bp_x1;
    bp_x1 = port;
    bp_y2 = bp_y1;
    bp_y1 = band;
    x_gate = (lp_w * (band + gate_x1) - (lp_w - lp_k) * gate) / (lp_k + lp_w);
    gate_x1 = band;
    gate = x_gate;

    // squarer and baseband noise
    squared = rf_scale * law(gate);
    if (noise_on)
      squared += bb_noise_sigma * normal();

    // baseband poles at SQ/REF and at the output
    p1_y = (p1_w * (squared + p1_x1) - (p1_w - p1_k) * p1_y) / (p1_k + p1_w);
    p1_x1 = squared;
    p2_y = (p2_w * (p1_y + p2_x1) - (p2_w - p2_k) * p2_y) / (p2_k + p2_w);
    p2_x1 = p1_y;
    detected = p2_y;
  endtask

  // DC path, exact at any step
  always @(*) begin
    dc_level = offset_v + (real'(trim) - 16.0) * lsb_v + (trim_half ? half_step_ratio * lsb_v : 0.0);
    vout = dc_level + detected + wake_offset;
  end

  initial begin
    int unsigned seed;

    detected = 0.0;
    bp_x1 = 0.0; bp_x2 = 0.0; bp_y1 = 0.0; bp_y2 = 0.0;
    gate = 0.0; gate_x1 = 0.0;
    p1_x1 = 0.0; p1_y = 0.0; p2_x1 = 0.0; p2_y = 0.0;
    awake = 1;
    rise_time = -1.0;
    rf_scale = 1.0;
    wake_offset = 0.0;
    load_parameters();

    // read the step and the noise seed
    if (!$value$plusargs("model_step_ps=%d", step_ps))
      step_ps = 5;
    if (step_ps == 0)
      $fatal(1, "uwb_rx_model: +model_step_ps must be positive");
    dt = real'(step_ps) * 1.0e-12;
    noise_on = $value$plusargs("model_noise_seed=%d", seed);
    noise_state = noise_on ? (seed * 32'd2654435761) ^ 32'h5eed1234 : 32'd1;
    if (noise_state == 0)
      noise_state = 32'h5eed1234;
    set_filters();

    // run the internal clock
    forever begin
      #(step_ps * 1ps);
      follow_enable();
      advance();
    end
  end

endmodule
