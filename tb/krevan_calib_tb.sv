// Testbench of the calibration logic behind the real-number model of the stage.
`timescale 1ns/1ps

module krevan_calib_tb;

  localparam real PERIOD = 12.5;
  localparam real X_LSB = 1.0 / 65536;     // ramp_x and x_out, V
  localparam real FULL_SCALE = 0.5;
  localparam int HISTORY = 64;
  localparam int FINISH_LIMIT = 100000;    // clocks from the ramp's end to x_valid
  localparam int LEAST_COUNT = 32;         // samples below which a bin must be skipped

  // Sample tags
  localparam int IDLE = 0, RAMP = 1, SWEEP = 2, SINE = 3, SETTLE = 4, CODES = 5;

  // Thin-bin ramp: a fast stretch leaves bins 29 to 34 of D = 0 with 2 or 3 samples each
  localparam real FAST_START = -0.030, FAST_STOP = 0.028;
  localparam int FAST_STEP = 64;           // ramp_x steps a clock in the stretch
  localparam int CODE_FIRST = 27 * 256, CODE_LAST = 37 * 256 - 1;   // D = 0 codes read back
  localparam real THIN_LIMIT = 0.1e-3;     // against the first tables, V

  // CLOCK, MODEL AND DEVICE
  logic clk = 1'b0;
  always #(PERIOD / 2) clk = ~clk;

  real vin = 0.0, slope = 0.0;
  logic dhi, dlo;
  logic [13:0] code;

  krevan_stage stage (.clk, .vin, .slope, .dhi, .dlo, .code);

  logic rst_n = 1'b0, cal_ramp = 1'b0, garble = 1'b0, forced = 1'b0;
  logic [15:0] forced_word = '0;         // {dhi, dlo, code}
  logic signed [15:0] ramp_x = '0;
  logic signed [15:0] x_out;
  logic x_valid;

  // Garbling drives unknown data inputs during a reset, forcing drives chosen codes
  wire dut_dhi = garble ? 1'bx : forced ? forced_word[15] : dhi;
  wire dut_dlo = garble ? 1'bx : forced ? forced_word[14] : dlo;
  wire [13:0] dut_code = garble ? 14'bx : forced ? forced_word[13:0] : code;
  wire signed [15:0] dut_ramp_x = garble ? 16'bx : ramp_x;
  wire dut_cal_ramp = garble ? 1'bx : cal_ramp;

  krevan_calib dut (
    .clk, .rst_n, .cal_ramp(dut_cal_ramp), .ramp_x(dut_ramp_x), .dhi(dut_dhi), .dlo(dut_dlo), .code(dut_code),
    .x_out, .x_valid
  );

  int latency;
  initial latency = dut.LATENCY;

  // RESULTS
  int failures = 0;

  task automatic report(input string name, input bit pass, input string detail);
    $display("check %s: %s (%s)", name, pass ? "pass" : "FAIL", detail);
    if (!pass)
      failures++;
  endtask

  // UNKNOWN OUTPUTS AFTER THE FIRST RELEASE
  bit released = 0;
  int unknown_events = 0;
  realtime first_unknown = 0;

  always @(x_out, x_valid, posedge clk, negedge clk)
    if (released && ($isunknown(x_out) || $isunknown(x_valid))) begin
      if (unknown_events == 0)
        first_unknown = $realtime;
      unknown_events++;
    end

  // SAMPLE HISTORY
  // Sample k is set up before rising edge k, coded by the model there, taken by the device one
  // edge later and seen at x_out after the device's latency, so it is read latency + 2 falling edges on.
  int sample = 0;
  real truth [HISTORY];
  int tag [HISTORY];
  logic ramp_flag [HISTORY];
  logic [15:0] coarse_code [HISTORY];    // {dhi, dlo, code}
  logic [15:0] chosen_code [HISTORY];    // forced {dhi, dlo, code} of a CODES sample

  // per tag: worst error, sum of squares, valid and invalid outputs
  real worst [6], squares [6];
  int counted [6], invalid [6];
  int dump = 0;
  int code_outputs [$];

  // ramp watch
  bit ramp_done = 0, valid_early = 0, valid_dropped = 0, valid_seen = 0;
  int ramp_end_sample = 0, valid_sample = 0;
  int ramp_codes [3][2];                 // least and greatest code of each sub-range on the ramp

  function automatic logic signed [15:0] to_ramp(input real value);
    int level;
    level = $rtoi($floor(value / X_LSB + 0.5));
    return level > 32767 ? 16'sd32767 : level < -32768 ? -16'sd32768 : 16'(level);
  endfunction

  function automatic int slot(input int k);
    return ((k % HISTORY) + HISTORY) % HISTORY;
  endfunction

  task automatic take_output();
    int k, t;
    real error;
    k = sample - latency - 2;
    if (k < 0)
      return;
    t = tag[slot(k)];
    if (x_valid === 1'b1) begin
      if (!valid_seen) begin
        valid_seen = 1;
        valid_sample = k;
        if (!ramp_done)
          valid_early = 1;
      end
    end else if (valid_seen && rst_n) begin
      valid_dropped = 1;
    end
    if (t == IDLE || t == RAMP || t == SETTLE)
      return;
    if (x_valid !== 1'b1) begin
      invalid[t]++;
      return;
    end
    if (t == CODES) begin
      code_outputs.push_back(x_out);
      counted[t]++;
      return;
    end
    error = x_out * X_LSB - truth[slot(k)];
    if (error < 0)
      error = -error;
    if (error > worst[t])
      worst[t] = error;
    squares[t] += error * error;
    counted[t]++;
    if (dump != 0 && t == SWEEP)
      $fdisplay(dump, "%.9f %0d %0d %0d %0d", truth[slot(k)], x_out, coarse_code[slot(k)][15],
                coarse_code[slot(k)][14], coarse_code[slot(k)][13:0]);
  endtask

  // One clock: read the output due now, give the device the model's last sample, set up the next
  task automatic step(input real value, input real rate, input int sample_tag);
    int previous, sub_range;
    @(negedge clk);
    take_output();
    if (sample > 0) begin
      previous = slot(sample - 1);
      forced = tag[previous] == CODES;
      if (forced)
        forced_word = chosen_code[previous];
      coarse_code[previous] = forced ? forced_word : {dhi, dlo, code};
      cal_ramp = ramp_flag[previous];
      ramp_x = to_ramp(truth[previous]);
      if (ramp_flag[previous]) begin
        sub_range = dhi + dlo;
        if (code < ramp_codes[sub_range][0])
          ramp_codes[sub_range][0] = code;
        if (code > ramp_codes[sub_range][1])
          ramp_codes[sub_range][1] = code;
      end
    end
    vin = value;
    slope = rate;
    truth[slot(sample)] = value;
    tag[slot(sample)] = sample_tag;
    ramp_flag[slot(sample)] = sample_tag == RAMP;
    sample++;
  endtask

  task automatic idle(input int clocks, input real level);
    repeat (clocks)
      step(level, 0.0, IDLE);
  endtask

  // STIMULI
  // The ramp moves in whole LSBs of ramp_x, one a clock outside the fast stretch, so every
  // sample's input is exact
  task automatic stretched_ramp(input real start, input real stop, input real fast_start, input real fast_stop,
                                input int fast_step);
    int first, last, fast_first, fast_last;
    first = $rtoi($floor(start / X_LSB + 0.5));
    last = $rtoi($floor(stop / X_LSB + 0.5));
    fast_first = $rtoi($floor(fast_start / X_LSB + 0.5));
    fast_last = $rtoi($floor(fast_stop / X_LSB + 0.5));
    for (int i = 0; i < 3; i++) begin
      ramp_codes[i][0] = 16383;
      ramp_codes[i][1] = 0;
    end
    for (int level = first; level <= last; level += level >= fast_first && level < fast_last ? fast_step : 1)
      step(level * X_LSB, 0.0, RAMP);
    ramp_done = 1;
    ramp_end_sample = sample - 1;
  endtask

  task automatic ramp(input real start, input real stop);
    stretched_ramp(start, stop, 0.0, 0.0, 1);
  endtask

  task automatic finish();
    int clocks;
    clocks = 0;
    while (!valid_seen && clocks < FINISH_LIMIT) begin
      step(0.0, 0.0, SETTLE);
      clocks++;
    end
  endtask

  // The tables must be complete by the time x_valid is first seen
  task automatic wait_valid(input string name);
    finish();
    table_words(name);
    idle(latency + 2, 0.0);
  endtask

  // Every code from first to last of one sub-range, driven straight into the device
  task automatic read_codes(input int sub_range, input int first, input int last);
    for (int c = first; c <= last; c++) begin
      chosen_code[slot(sample)] = {sub_range == 2, sub_range >= 1, 14'(c)};
      step(0.0, 0.0, CODES);
    end
    idle(latency + 2, 0.0);
  endtask

  task automatic sweep(input int points);
    for (int i = 0; i < points; i++)
      step(-FULL_SCALE + 2.0 * FULL_SCALE * i / (points - 1), 0.0, SWEEP);
    idle(latency + 2, 0.0);
  endtask

  task automatic sine(input int cycles, input int points, input real amplitude);
    real phase;
    for (int i = 0; i < points; i++) begin
      phase = 2.0 * 3.141592653589793 * cycles * i / points;
      step(amplitude * $sin(phase), amplitude * 2.0 * 3.141592653589793 * cycles / (points * PERIOD * 1e-9)
           * $cos(phase), SINE);
    end
    idle(latency + 2, 0.0);
  endtask

  task automatic reset(input int clocks);
    rst_n = 1'b0;
    idle(clocks, 0.0);
    rst_n = 1'b1;
    released = 1;
  endtask

  // SRAM PATTERN
  // The device relies on a one-clock read, a write seen by the next read and an output that
  // holds while idle; the kit's model is checked for all three on a macro of its own.
  logic pattern_enable = 1'b0, pattern_write = 1'b0;
  logic [7:0] pattern_address = '0;
  logic [63:0] pattern_in = '0, pattern_out;

  RM_IHPSG13_1P_256x64_c2_bm_bist pattern_memory (
    .A_CLK(clk), .A_MEN(pattern_enable), .A_WEN(pattern_write), .A_REN(pattern_enable & ~pattern_write),
    .A_ADDR(pattern_address), .A_DIN(pattern_in), .A_DLY(1'b1), .A_DOUT(pattern_out),
    .A_BM({64{1'b1}}), .A_BIST_CLK(1'b0), .A_BIST_EN(1'b0), .A_BIST_MEN(1'b0), .A_BIST_WEN(1'b0),
    .A_BIST_REN(1'b0), .A_BIST_ADDR(8'd0), .A_BIST_DIN(64'd0), .A_BIST_BM(64'd0)
  );

  function automatic logic [63:0] pattern(input int address, input bit inverted);
    logic [63:0] word;
    word = {8{address[7:0]}} ^ (64'h0123_4567_89ab_cdef << (address % 64));
    return inverted ? ~word : word;
  endfunction

  task automatic memory_access(input bit write, input int address, input logic [63:0] data);
    @(negedge clk);
    pattern_enable = 1'b1;
    pattern_write = write;
    pattern_address = address[7:0];
    pattern_in = data;
    @(negedge clk);
    pattern_enable = 1'b0;
    pattern_write = 1'b0;
  endtask

  task automatic pattern_test();
    int errors;
    logic [63:0] held;
    errors = 0;
    for (int pass = 0; pass < 2; pass++) begin
      for (int a = 0; a < 256; a++)
        memory_access(1, a, pattern(a, pass));
      for (int a = 0; a < 256; a++) begin
        memory_access(0, a, '0);
        if (pattern_out !== pattern(a, pass))
          errors++;
      end
    end
    held = pattern_out;
    repeat (3) @(negedge clk);
    if (pattern_out !== held)
      errors++;
    memory_access(1, 17, 64'hdead_beef_0bad_f00d);
    memory_access(0, 17, '0);
    if (pattern_out !== 64'hdead_beef_0bad_f00d)
      errors++;
    report("sram_pattern", errors == 0, $sformatf("%0d words of 2 x 256 and 2 accesses wrong", errors));
  endtask

  // Every word of the three sub-ranges must be known and finished: top byte clear and a slope
  // of 1 to 4 input LSB a code (2.14 at the typical gain)
  task automatic table_words(input string name);
    int unknown, foreign;
    logic [63:0] word;
    unknown = 0;
    foreign = 0;
    for (int a = 0; a < 192; a++) begin
      word = dut.memory.i_SRAM_1P_behavioral_bm_bist.memory[a];
      if ($isunknown(word))
        unknown++;
      else if (word[63:56] != 0 || word[17:15] == 3'd0 || word[17])
        foreign++;
    end
    report(name, unknown == 0 && foreign == 0,
           $sformatf("%0d unknown, %0d unfinished of 192 words", unknown, foreign));
  endtask

  // THIN BINS
  int bin_counts [192];
  int reference_outputs [$];

  // Taken 10 clocks after the ramp, when its last sample is written back and the finishing pass
  // is still more than 150 clocks from its first write
  task automatic read_counts();
    logic [63:0] word;
    for (int a = 0; a < 192; a++) begin
      word = dut.memory.i_SRAM_1P_behavioral_bm_bist.memory[a];
      bin_counts[a] = $isunknown(word) ? -1 : int'(word[12:0]);
    end
  endtask

  // A bin under LEAST_COUNT must carry the word of the nearest valid bin below it, or of the
  // first valid bin where none lies below
  task automatic thin_bin_check();
    int thin, stretch_thin, unlike, lonely, first_valid, last_valid, valid_bins, source, compared;
    real error, worst_error;
    logic [63:0] word, source_word;
    thin = 0;
    stretch_thin = 0;
    unlike = 0;
    lonely = 0;
    for (int r = 0; r < 3; r++) begin
      valid_bins = 0;
      first_valid = -1;
      for (int b = 0; b < 64; b++)
        if (bin_counts[r * 64 + b] >= LEAST_COUNT) begin
          valid_bins++;
          if (first_valid < 0)
            first_valid = b;
        end
      if (valid_bins < 2) begin
        lonely++;
        continue;
      end

      last_valid = -1;
      for (int b = 0; b < 64; b++) begin
        if (bin_counts[r * 64 + b] >= LEAST_COUNT) begin
          last_valid = b;
          continue;
        end
        source = last_valid >= 0 ? last_valid : first_valid;
        word = dut.memory.i_SRAM_1P_behavioral_bm_bist.memory[r * 64 + b];
        source_word = dut.memory.i_SRAM_1P_behavioral_bm_bist.memory[r * 64 + source];
        if (word !== source_word || $isunknown(word))
          unlike++;
        if (bin_counts[r * 64 + b] >= 2) begin
          thin++;
          if (r == 1 && b >= CODE_FIRST / 256 && b <= CODE_LAST / 256)
            stretch_thin++;
        end
      end
    end

    compared = code_outputs.size() < reference_outputs.size() ? code_outputs.size() : reference_outputs.size();
    worst_error = 0.0;
    for (int i = 0; i < compared; i++) begin
      error = (code_outputs[i] - reference_outputs[i]) * X_LSB;
      if (error < 0)
        error = -error;
      if (error > worst_error)
        worst_error = error;
    end

    report("thin_bins", stretch_thin >= 4 && lonely == 0 && unlike == 0 && invalid[CODES] == 0
                        && code_outputs.size() == CODE_LAST - CODE_FIRST + 1
                        && reference_outputs.size() == CODE_LAST - CODE_FIRST + 1 && worst_error < THIN_LIMIT,
           $sformatf("%0d bins of 2 to %0d samples, %0d of them in D = 0 codes %0d to %0d, %0d unlike their valid neighbour, %0d sub-ranges under 2 valid bins, worst %.3f mV against the first tables over %0d codes, limit %.3f mV",
                     thin, LEAST_COUNT - 1, stretch_thin, CODE_FIRST, CODE_LAST, unlike, lonely, worst_error * 1e3,
                     compared, THIN_LIMIT * 1e3));
  endtask

  // SEQUENCES
  string mode, dump_name;
  real ramp_start, ramp_stop;
  int sweep_points;

  function automatic real real_arg(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "krevan_calib_tb: plusarg +%s is missing", name);
    return value;
  endfunction

  task automatic valid_checks(input string name);
    string detail;
    detail = $sformatf("rose %0d samples after the ramp's end", valid_sample - ramp_end_sample);
    if (!valid_seen)
      detail = "never rose";
    if (valid_early)
      detail = {detail, ", before the end"};
    if (valid_dropped)
      detail = {detail, ", fell again"};
    report(name, ramp_done && valid_seen && !valid_early && !valid_dropped
                 && valid_sample - ramp_end_sample < FINISH_LIMIT, detail);
  endtask

  task automatic logic_bench();
    int clocks;
    bit low, cleared;

    pattern_test();

    reset(4);
    idle(300, -FULL_SCALE);
    ramp(-FULL_SCALE, FULL_SCALE - X_LSB);
    wait_valid("tables_at_valid");
    valid_checks("valid_after_ramp");

    sweep(4096);
    report("static_sweep", counted[SWEEP] == 4096 && worst[SWEEP] < 1.5e-3 && invalid[SWEEP] == 0,
           $sformatf("worst %.3f mV over %0d levels, limit 1.5 mV", worst[SWEEP] * 1e3, counted[SWEEP]));

    sine(41, 4096, FULL_SCALE * 0.891);
    report("sine", counted[SINE] == 4096 && worst[SINE] < 1.5e-3 && invalid[SINE] == 0
                   && $sqrt(squares[SINE] / counted[SINE]) < 0.4e-3,
           $sformatf("worst %.3f mV, rms %.3f mV over %0d samples, limits 1.5 and 0.4 mV",
                     worst[SINE] * 1e3, $sqrt(squares[SINE] / (counted[SINE] > 0 ? counted[SINE] : 1)) * 1e3,
                     counted[SINE]));

    // The first tables' outputs over the thin-bin stretch, for reference
    read_codes(1, CODE_FIRST, CODE_LAST);
    reference_outputs = code_outputs;
    code_outputs.delete();

    // Reset in operation with unknown data inputs and cal_ramp, then no ramp
    garble = 1'b1;
    valid_seen = 0;
    rst_n = 1'b0;
    @(posedge clk);
    #1 low = x_valid === 1'b0;
    cleared = x_out === '0;
    idle(3, 0.0);
    rst_n = 1'b1;
    clocks = 0;
    repeat (2000) begin
      @(posedge clk);
      #1 if (x_valid !== 1'b0)
        low = 0;
      if (x_out !== '0)
        cleared = 0;
      if (clocks++ == 300)
        garble = 1'b0;
    end
    report("reset_in_operation", low && cleared,
           "x_valid low and x_out zero from the first edge in reset through 2000 clocks without a ramp, cal_ramp unknown for 300");

    // A second calibration must start from cleared words, not from the first tables
    ramp_done = 0;
    valid_early = 0;
    valid_dropped = 0;
    ramp(-FULL_SCALE, FULL_SCALE - X_LSB);
    wait_valid("second_tables_at_valid");
    valid_checks("valid_after_second_ramp");
    worst[SWEEP] = 0.0;
    counted[SWEEP] = 0;
    invalid[SWEEP] = 0;
    sweep(1024);
    report("second_sweep", counted[SWEEP] == 1024 && worst[SWEEP] < 1.5e-3 && invalid[SWEEP] == 0,
           $sformatf("worst %.3f mV over %0d levels, limit 1.5 mV", worst[SWEEP] * 1e3, counted[SWEEP]));

    // A third calibration whose fast stretch leaves thin bins
    valid_seen = 0;
    ramp_done = 0;
    valid_early = 0;
    valid_dropped = 0;
    reset(4);
    idle(300, -FULL_SCALE);
    stretched_ramp(-FULL_SCALE, FULL_SCALE - X_LSB, FAST_START, FAST_STOP, FAST_STEP);
    idle(10, 0.0);
    read_counts();
    finish();
    idle(latency + 2, 0.0);
    read_codes(1, CODE_FIRST, CODE_LAST);
    thin_bin_check();

    report("unknown_outputs", unknown_events == 0,
           $sformatf("%0d unknown events after the first release, first at %.1f ns", unknown_events, first_unknown));
  endtask

  task automatic calib_bench();
    ramp_start = real_arg("ramp_start");
    ramp_stop = real_arg("ramp_stop");
    if (!$value$plusargs("sweep_points=%d", sweep_points))
      $fatal(1, "krevan_calib_tb: plusarg +sweep_points is missing");
    if (!$value$plusargs("dump=%s", dump_name))
      $fatal(1, "krevan_calib_tb: plusarg +dump is missing");
    dump = $fopen(dump_name, "w");
    if (dump == 0)
      $fatal(1, "krevan_calib_tb: can't write %s", dump_name);

    reset(4);
    idle(300, ramp_start);
    ramp(ramp_start, ramp_stop);
    for (int i = 0; i < 3; i++)
      $display("ramp_codes %0d = %0d %0d", i - 1, ramp_codes[i][0], ramp_codes[i][1]);
    wait_valid("tables_at_valid");
    valid_checks("valid_after_ramp");
    sweep(sweep_points);
    $fclose(dump);
    report("sweep_complete", counted[SWEEP] == sweep_points && invalid[SWEEP] == 0,
           $sformatf("%0d of %0d levels valid", counted[SWEEP], sweep_points));
    report("unknown_outputs", unknown_events == 0, $sformatf("%0d events", unknown_events));
  endtask

  initial begin
    for (int t = 0; t < 6; t++) begin
      worst[t] = 0.0;
      squares[t] = 0.0;
      counted[t] = 0;
      invalid[t] = 0;
    end
    if (!$value$plusargs("mode=%s", mode))
      $fatal(1, "krevan_calib_tb: plusarg +mode is missing");
    if (mode == "logic")
      logic_bench();
    else if (mode == "calib")
      calib_bench();
    else
      $fatal(1, "krevan_calib_tb: unknown mode %s", mode);
    $display("failures = %0d", failures);
    $display("bench done after %0d samples", sample);
    $finish;
  end

endmodule
