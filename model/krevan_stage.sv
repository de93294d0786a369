// Real-number model of the Krevan stage and an ideal 14-bit back end, one sample a clock.
`timescale 1ns/1ps

module krevan_stage (
  input  logic        clk,
  input  real         vin,    // differential input at the sampling instant, V
  input  real         slope,  // its slope there, V/s
  output logic        dhi,
  output logic        dlo,
  output logic [13:0] code    // back end, offset binary over -vr to +vr
);

  localparam real VR = 0.5;           // differential reference, full scale is 2 VR peak to peak
  localparam real T_AMP = 4.95e-9;    // phi2 rise to the residue read by the next stage
  localparam integer BACK_END_BITS = 14;

  // PARAMETERS OF THE CORNER
  real g_inf, loop_gain, tau, cubic, offset;
  real delay0, delay1, delay2;
  real noise, threshold_high, threshold_low, memory;
  integer seed;

  function automatic real required(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "krevan_stage: plusarg +%s is missing", name);
    return value;
  endfunction

  initial begin
    g_inf = required("g_inf");
    loop_gain = required("loop_gain");
    tau = required("tau_ns") * 1e-9;
    cubic = required("cubic");                  // 1/V^2 of the residue
    offset = required("offset_mv") * 1e-3;      // at the residue
    delay0 = required("delay_ps") * 1e-12;      // tracking delay d(v) = d0 + d1 v + d2 v^2
    delay1 = required("delay_lin_ps") * 1e-12;
    delay2 = required("delay_quad_ps") * 1e-12;
    noise = required("noise_uv") * 1e-6;        // input-referred rms
    threshold_high = required("thr_hi_mv") * 1e-3;
    threshold_low = required("thr_lo_mv") * 1e-3;
    memory = required("memory_uv") * 1e-6;      // input-referred, per step of the next stage's level
    if (!$value$plusargs("seed=%d", seed))
      $fatal(1, "krevan_stage: plusarg +seed is missing");
  end

  // SAMPLE
  real sampled, amplified, residue, gain;
  integer level, next_level;

  function automatic real gaussian();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  function automatic integer next_stage(input real value);
    if (value > VR / 4) return 1;
    if (value < -VR / 4) return -1;
    return 0;
  endfunction

  initial next_level = 0;

  always @(posedge clk) begin
    sampled = vin - (delay0 + delay1 * vin + delay2 * vin * vin) * slope + noise * gaussian();

    // SUB-ADC AND RESIDUE
    dhi <= sampled > threshold_high;
    dlo <= sampled > threshold_low;
    level = (sampled > threshold_high) + (sampled > threshold_low) - 1;
    gain = g_inf * loop_gain / (1.0 + loop_gain) * (1.0 - $exp(-T_AMP / tau));
    amplified = gain * (sampled - level * VR / 2 + memory * next_level);
    residue = amplified + cubic * amplified ** 3 + offset;

    // The next stage holds its previous level until this phi2
    next_level = next_stage(residue);

    // BACK END
    code <= quantize(residue);
  end

  function automatic logic [13:0] quantize(input real value);
    real scaled;
    scaled = $floor((value + VR) / (2 * VR) * (1 << BACK_END_BITS));
    if (scaled < 0) scaled = 0;
    if (scaled > (1 << BACK_END_BITS) - 1) scaled = (1 << BACK_END_BITS) - 1;
    return BACK_END_BITS'($rtoi(scaled));
  endfunction

endmodule
