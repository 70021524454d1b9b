// PGA real-number model

`timescale 1ns / 1ps

module pga_model #(
  parameter real STEP_NS = 0.02
) (
  input  real  inp,
  input  real  inn,
  input  logic sel3,
  input  logic sel2,
  input  logic sel1,
  input  logic sel0,
  output real  outp,
  output real  outn
);

  // Parameters per gain setting, from the closed-loop block runs
  real gain [0:3];         // DC gain from the input pins, V/V
  real tau [0:3];          // dominant closed-loop pole, s
  real pole_a1 [0:3];      // other poles, 1 + a1 s + a2 s^2
  real pole_a2 [0:3];
  real zero_b1 [0:3];      // zeros, 1 + b1 s + b2 s^2
  real zero_b2 [0:3];
  real noise [0:3];        // input-referred density, V/rtHz
  real compression [0:3];  // output cubic term, 1/V^2
  real slew_rise [0:3];    // differential slew rates, V/s
  real slew_fall [0:3];

  // Parameters of the output
  real clip_high;          // differential output limits, V
  real clip_low;
  real vocm;               // output common mode, V

  // States: dominant section, then the second-order section
  real dominant = 0.0;
  real second = 0.0;
  real second_rate = 0.0;
  real vout;

  integer seed = 1;
  integer setting;
  real step;
  real nan;
  real noise_scale;

  // Read one parameter file of "name value" lines
  task automatic read_parameters(input string path);
    integer file;
    integer count;
    string line;
    string name;
    real value;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "pga_model: cannot read %s", path);
    while (!$feof(file)) begin
      line = "";
      count = $fgets(line, file);
      if (count > 0 && line.len() > 1 && line[0] != "#") begin
        if ($sscanf(line, "%s %f", name, value) != 2)
          $fatal(1, "pga_model: unreadable line in %s: %s", path, line);
        store(name, value);
      end
    end
    $fclose(file);
  endtask

  task automatic store(input string name, input real value);
    bit known;
    known = 1;
    if (name == "clip_high") clip_high = value;
    else if (name == "clip_low") clip_low = value;
    else if (name == "vocm") vocm = value;
    else known = 0;
    for (int k = 0; k < 4; k++) begin
      if (name == $sformatf("gain_%0d", k)) begin gain[k] = value; known = 1; end
      if (name == $sformatf("tau_%0d", k)) begin tau[k] = value; known = 1; end
      if (name == $sformatf("pole_a1_%0d", k)) begin pole_a1[k] = value; known = 1; end
      if (name == $sformatf("pole_a2_%0d", k)) begin pole_a2[k] = value; known = 1; end
      if (name == $sformatf("zero_b1_%0d", k)) begin zero_b1[k] = value; known = 1; end
      if (name == $sformatf("zero_b2_%0d", k)) begin zero_b2[k] = value; known = 1; end
      if (name == $sformatf("noise_%0d", k)) begin noise[k] = value; known = 1; end
      if (name == $sformatf("compression_%0d", k)) begin compression[k] = value; known = 1; end
      if (name == $sformatf("slew_rise_%0d", k)) begin slew_rise[k] = value; known = 1; end
      if (name == $sformatf("slew_fall_%0d", k)) begin slew_fall[k] = value; known = 1; end
    end
    if (!known)
      $fatal(1, "pga_model: unknown parameter %s", name);
  endtask

  function automatic bit missing(input real value);
    return value != value;
  endfunction

  // Fill every parameter with NaN, so that a missing one shows
  initial begin
    string path;
    nan = $bitstoreal(64'h7ff8000000000000);
    for (int k = 0; k < 4; k++) begin
      gain[k] = nan; tau[k] = nan; pole_a1[k] = nan; pole_a2[k] = nan;
      zero_b1[k] = nan; zero_b2[k] = nan; noise[k] = nan; compression[k] = nan;
      slew_rise[k] = nan; slew_fall[k] = nan;
    end
    clip_high = nan; clip_low = nan; vocm = nan;
    if (!$value$plusargs("model_params=%s", path))
      $fatal(1, "pga_model: no +model_params=FILE");
    void'($value$plusargs("model_seed=%d", seed));
    if (!$value$plusargs("model_noise=%f", noise_scale))
      noise_scale = 1.0;
    read_parameters(path);
    for (int k = 0; k < 4; k++) begin
      if (missing(gain[k]) || missing(tau[k]) || missing(pole_a1[k]) || missing(pole_a2[k])
          || missing(zero_b1[k]) || missing(zero_b2[k]) || missing(noise[k]) || missing(compression[k])
          || missing(slew_rise[k]) || missing(slew_fall[k]))
        $fatal(1, "pga_model: %s lacks a parameter of setting %0d", path, k);
    end
    if (missing(clip_high) || missing(clip_low) || missing(vocm))
      $fatal(1, "pga_model: %s lacks an output parameter", path);
    step = STEP_NS * 1e-9;
  end

  // Decode the selects, which must be one-hot
  always_comb begin
    case ({sel3, sel2, sel1, sel0})
      4'b0001: setting = 0;
      4'b0010: setting = 1;
      4'b0100: setting = 2;
      4'b1000: setting = 3;
      default: setting = -1;
    endcase
  end

  // Slew-limited dominant pole, each edge at its own rate
  function automatic real dominant_rate(input real target, input real state, input int k);
    real rate;
    rate = (target - state) / tau[k];
    if (rate > slew_rise[k]) rate = slew_rise[k];
    if (rate < -slew_fall[k]) rate = -slew_fall[k];
    return rate;
  endfunction

  // Second-order section driven by the dominant state
  function automatic real second_acceleration(input real drive, input real state, input real rate, input int k);
    return (drive - state - pole_a1[k] * rate) / pole_a2[k];
  endfunction

  // Step the states by fourth-order Runge-Kutta
  always #(STEP_NS) begin
    real target;
    real d1, d2, d3, d4;
    real s1, s2, s3, s4;
    real r1, r2, r3, r4;
    real output_level;
    int k;
    k = setting;
    if (k < 0) begin
      outp = nan;
      outn = nan;
    end else begin

      // add the input noise, white to half the step rate
      target = gain[k] * ((inp - inn) + noise_scale * noise[k] * $sqrt(0.5 / step) * $dist_normal(seed, 0, 1000000) * 1e-6);

      d1 = dominant_rate(target, dominant, k);
      s1 = second_rate;
      r1 = second_acceleration(dominant, second, second_rate, k);

      d2 = dominant_rate(target, dominant + 0.5 * step * d1, k);
      s2 = second_rate + 0.5 * step * r1;
      r2 = second_acceleration(dominant + 0.5 * step * d1, second + 0.5 * step * s1, s2, k);

      d3 = dominant_rate(target, dominant + 0.5 * step * d2, k);
      s3 = second_rate + 0.5 * step * r2;
      r3 = second_acceleration(dominant + 0.5 * step * d2, second + 0.5 * step * s2, s3, k);

      d4 = dominant_rate(target, dominant + step * d3, k);
      s4 = second_rate + step * r3;
      r4 = second_acceleration(dominant + step * d3, second + step * s3, s4, k);

      dominant = dominant + step / 6.0 * (d1 + 2.0 * d2 + 2.0 * d3 + d4);
      second = second + step / 6.0 * (s1 + 2.0 * s2 + 2.0 * s3 + s4);
      second_rate = second_rate + step / 6.0 * (r1 + 2.0 * r2 + 2.0 * r3 + r4);

      // zeros of the second section: out = (1 + b1 s + b2 s^2) second
      output_level = second + zero_b1[k] * second_rate
                   + zero_b2[k] * second_acceleration(dominant, second, second_rate, k);

      // compress, then clip
      output_level = output_level + compression[k] * output_level * output_level * output_level;
      if (output_level > clip_high) output_level = clip_high;
      if (output_level < clip_low) output_level = clip_low;
      vout = output_level;
      outp = vocm + 0.5 * vout;
      outn = vocm - 0.5 * vout;
    end
  end

endmodule
