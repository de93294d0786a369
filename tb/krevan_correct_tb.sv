// Testbench of the alignment and correction behind an ideal pipeline of unequal stage gains.
`timescale 1ns/1ps

module krevan_correct_tb;

  localparam real PERIOD = 12.5;
  localparam real VR = 0.5;
  localparam int CONVERSIONS = 4000;
  localparam int WEIGHT_BITS = 18;
  localparam int X_FRACTION = 16;
  localparam int WORD_EDGES = 7;       // rising edges from a conversion's own period to its word
  localparam int RESET_EDGE = 4;       // first rising edge with rst_n high
  localparam int SECOND_RESET = 2500;  // conversion near which reset is asserted again
  localparam int SEED = 7;


  // Comparator decision time after the sampling instant, ns
  localparam real DECIDE_MIN = 0.03, DECIDE_MAX = 0.84;

  // CLOCK AND DEVICES
  // clk is phi1, high 0.25 to 6.25 ns of each period
  logic clk = 1'b0;
  initial begin
    #0.25;
    forever begin
      clk = 1'b1;
      #(PERIOD / 2);
      clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  logic rst_n = 1'b0, garble = 1'b0;
  logic [10:1] dhi, dlo;
  logic [7:1] flash;
  logic [10:1] word_dhi, word_dlo;
  logic [7:1] word_flash;
  logic word_valid;
  logic [WEIGHT_BITS-1:0] weight [2:10];
  logic [WEIGHT_BITS-1:0] weight_flash;
  logic [WEIGHT_BITS-1:0] dut_weight [2:10];
  logic [WEIGHT_BITS-1:0] dut_weight_flash;
  logic signed [17:0] x_be;
  logic dhi1, dlo1, x_valid;

  wire [10:1] dut_dhi = garble ? 'x : dhi;
  wire [10:1] dut_dlo = garble ? 'x : dlo;
  wire [7:1] dut_flash = garble ? 'x : flash;

  always_comb begin
    for (int k = 2; k <= 10; k++)
      dut_weight[k] = garble ? 'x : weight[k];
    dut_weight_flash = garble ? 'x : weight_flash;
  end

  krevan_align align (
    .clk, .rst_n, .dhi(dut_dhi), .dlo(dut_dlo), .flash(dut_flash), .word_dhi, .word_dlo, .word_flash, .word_valid
  );

  krevan_correct correct (
    .clk, .rst_n, .word_dhi, .word_dlo, .word_flash, .word_valid, .weight(dut_weight),
    .weight_flash(dut_weight_flash), .x_be, .dhi1, .dlo1, .x_valid
  );

  // IDEAL PIPELINE
  // Stage gains 1 to 10; stage 1's only shapes the residue that the back end sees
  function automatic real gain(input int k);
    case (k)
      1: return 1.85;
      2: return 1.83;
      3: return 1.87;
      4: return 1.86;
      5: return 1.84;
      6: return 1.88;
      7: return 1.82;
      8: return 1.85;
      9: return 1.86;
      default: return 1.83;
    endcase
  endfunction

  int seed = SEED;
  real residue1 [CONVERSIONS];         // stage 1's residue, V
  logic [10:1] pipe_hi [CONVERSIONS], pipe_lo [CONVERSIONS];
  logic [7:1] pipe_flash [CONVERSIONS];
  real gain_product;                   // stages 2 to 10

  function automatic real uniform();
    return $dist_uniform(seed, 0, 1000000) / 1.0e6;
  endfunction

  task automatic convert(input int n, input real vin);
    real v;
    int decision;
    v = vin;
    for (int k = 1; k <= 10; k++) begin
      pipe_hi[n][k] = v > VR / 4;
      pipe_lo[n][k] = v > -VR / 4;
      decision = v > VR / 4 ? 1 : v > -VR / 4 ? 0 : -1;
      v = gain(k) * (v - decision * VR / 2);
      if (k == 1)
        residue1[n] = v;
    end
    for (int j = 1; j <= 7; j++)
      pipe_flash[n][j] = v > (j - 4) * VR / 4;
  endtask

  // Inputs over the full scale, with every tenth one on a sub-range edge of stage 1
  initial begin
    for (int n = 0; n < CONVERSIONS; n++)
      convert(n, n % 10 == 3 ? (n % 20 == 3 ? VR / 4 : -VR / 4) : (2 * uniform() - 1) * VR);
  end

  // STAGE OUTPUTS
  // A stage's outputs go unknown at its sampling instant and take the new decision after a random
  // comparator delay; before its first conversion a stage holds D = 0
  for (genvar k = 1; k <= 11; k++) begin : g_stage
    localparam real FIRST = PERIOD * ((k - 1) / 2) + (k % 2 == 1 ? 6.00 : 11.90);
    int stage_seed = SEED + 100 * k;
    initial begin
      if (k <= 10) begin
        dhi[k] = 1'b0;
        dlo[k] = 1'b1;
      end else begin
        flash = 7'b0001111;
      end
      #(FIRST);
      for (int n = 0; n < CONVERSIONS; n++) begin
        real delay;
        delay = DECIDE_MIN + (DECIDE_MAX - DECIDE_MIN) * $dist_uniform(stage_seed, 0, 1000) / 1000.0;
        if (k <= 10) begin
          dhi[k] = 1'bx;
          dlo[k] = 1'bx;
        end else begin
          flash = 'x;
        end
        #(delay);
        if (k <= 10) begin
          dhi[k] = pipe_hi[n][k];
          dlo[k] = pipe_lo[n][k];
        end else begin
          flash = pipe_flash[n];
        end
        #(PERIOD - delay);
      end
    end
  end

  // RESULTS
  int failures = 0;

  task automatic report(input string name, input bit pass, input string detail);
    $display("check %s: %s (%s)", name, pass ? "pass" : "FAIL", detail);
    if (!pass)
      failures++;
  endtask

  // WEIGHTS
  // The true weights of the pipeline above, rounded to the weight word
  longint weight_code [2:11];

  initial begin
    real product;
    product = 1.0;
    for (int k = 2; k <= 10; k++) begin
      weight_code[k] = longint'($floor(0.5 / product * 2.0 ** WEIGHT_BITS + 0.5));
      product = product * gain(k);
    end
    gain_product = product;
    weight_code[11] = longint'($floor(0.25 / product * 2.0 ** WEIGHT_BITS + 0.5));
    for (int k = 2; k <= 10; k++)
      weight[k] = WEIGHT_BITS'(weight_code[k]);
    weight_flash = WEIGHT_BITS'(weight_code[11]);
  end

  function automatic longint expected_code(input int n);
    longint sum;
    int ones;
    sum = 0;
    for (int k = 2; k <= 10; k++)
      sum += 2 * weight_code[k] * (pipe_hi[n][k] + pipe_lo[n][k] - 1);
    ones = 0;
    for (int j = 1; j <= 7; j++)
      ones += pipe_flash[n][j];
    sum += weight_code[11] * (2 * ones - 7);
    return (sum + 4) >>> 3;
  endfunction

  // OUTPUT WATCH
  // After rising edge m the word holds conversion m - 7 and x_be conversion m - 9
  int edge_count = -1, release_edge = RESET_EDGE, words = 0, bad_words = 0, sums = 0, bad_sums = 0;
  int valid_errors = 0, unknown_events = 0, reset_low = 0, first_bad = -1;
  real worst_error = 0.0, bound;
  bit released = 0, in_reset = 1;

  always @(posedge clk) begin
    edge_count++;
    #0.1;
    if (released && ($isunknown({word_dhi, word_dlo, word_flash, word_valid, x_be, dhi1, dlo1, x_valid})))
      unknown_events++;
    if (in_reset) begin
      if (word_valid !== 1'b0 || x_valid !== 1'b0 || x_be !== '0)
        reset_low++;
    end else begin
      if (word_valid !== (edge_count >= release_edge + 6) || x_valid !== (edge_count >= release_edge + 8))
        valid_errors++;
      if (word_valid === 1'b1 && edge_count - WORD_EDGES < CONVERSIONS) begin
        int n;
        n = edge_count - WORD_EDGES;
        words++;
        if (word_dhi !== pipe_hi[n] || word_dlo !== pipe_lo[n] || word_flash !== pipe_flash[n]) begin
          bad_words++;
          if (first_bad < 0)
            first_bad = n;
        end
      end
      if (x_valid === 1'b1 && edge_count - WORD_EDGES - 2 < CONVERSIONS) begin
        int n;
        real error;
        n = edge_count - WORD_EDGES - 2;
        sums++;
        if (x_be !== expected_code(n) || dhi1 !== pipe_hi[n][1] || dlo1 !== pipe_lo[n][1])
          bad_sums++;
        error = x_be / 2.0 ** X_FRACTION - residue1[n] / VR;
        if (error < 0)
          error = -error;
        if (error > worst_error)
          worst_error = error;
      end
    end
  end

  // SEQUENCE
  initial begin
    // first reset, released between edges 3 and 4
    #(PERIOD * 3 + 3.0);
    rst_n = 1'b1;
    in_reset = 0;
    released = 1;

    // reset in operation with unknown decisions and weights
    #(PERIOD * (SECOND_RESET - 3));
    garble = 1'b1;
    rst_n = 1'b0;
    @(posedge clk);
    in_reset = 1;
    repeat (3) @(posedge clk);
    #3.0;
    rst_n = 1'b1;
    garble = 1'b0;
    release_edge = edge_count + 1;
    in_reset = 0;

    #(PERIOD * (CONVERSIONS - SECOND_RESET + 2));
    bound = 0.5 * VR / 4 / gain_product / VR + 12.0 / 2.0 ** (WEIGHT_BITS + 1) + 1.0 / 2.0 ** (X_FRACTION + 1);

    report("aligned_words", words > CONVERSIONS - 30 && bad_words == 0,
           $sformatf("%0d of %0d words unlike the pipeline's conversion, first at %0d", bad_words, words, first_bad));
    report("correction_sum", sums > CONVERSIONS - 30 && bad_sums == 0,
           $sformatf("%0d of %0d sums unlike the weighted sum of their word", bad_sums, sums));
    report("correction_error", sums > CONVERSIONS - 30 && worst_error <= bound,
           $sformatf("worst %.3g of Vr against stage 1's residue, limit %.3g (half a flash step)", worst_error, bound));
    report("align_valid", valid_errors == 0 && reset_low == 0,
           $sformatf("%0d edges with a valid flag off its latency, %0d in reset with a valid flag or x_be set",
                     valid_errors, reset_low));
    report("align_unknown_outputs", unknown_events == 0,
           $sformatf("%0d edges with an unknown output after the first release", unknown_events));
    $display("failures = %0d", failures);
    $display("bench done after %0d samples", CONVERSIONS);
    $finish;
  end

endmodule
