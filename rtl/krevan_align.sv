// Delays each stage's decision so that one word per conversion holds D1 to D10 and the flash code.
module krevan_align (
  input  logic        clk,         // phi1: high 0.25 to 6.25 ns of the 12.5 ns period
  input  logic        rst_n,
  input  logic [10:1] dhi,
  input  logic [10:1] dlo,
  input  logic  [7:1] flash,       // thermometer code f1..f7
  output logic [10:1] word_dhi,
  output logic [10:1] word_dlo,
  output logic  [7:1] word_flash,
  output logic        word_valid
);

  // Rising edges from stage 1's capture of a conversion to its word
  localparam int LATENCY = 6;

  // CAPTURE
  // Odd stages and the flash decide when phi1e falls (6.00 ns) and even stages when phi2e falls
  // (11.90 ns); each SR latch settles within about 0.84 ns and then holds until the next decision,
  // a period later. An odd stage's output is therefore stable from about 6.9 to 18.5 ns and an
  // even stage's from about 12.8 to 24.4 ns. Odd stages and the flash are latched on the next
  // rising clk edge (12.75 ns), even stages on the next falling edge (18.75 ns), each about 5.9 ns
  // from either end of its window.
  logic [5:1] odd_hi, odd_lo;      // stages 1, 3, 5, 7, 9
  logic [5:1] even_hi, even_lo;    // stages 2, 4, 6, 8, 10
  logic [7:1] flash_in;

  always_ff @(posedge clk) begin
    for (int i = 1; i <= 5; i++) begin
      odd_hi[i] <= dhi[2 * i - 1];
      odd_lo[i] <= dlo[2 * i - 1];
    end
    flash_in <= flash;
  end

  always_ff @(negedge clk) begin
    for (int i = 1; i <= 5; i++) begin
      even_hi[i] <= dhi[2 * i];
      even_lo[i] <= dlo[2 * i];
    end
  end

  // DELAY LINES
  // Stage k's sample of a conversion lands (k - 1)/2 periods after stage 1's. Each stage enters
  // its line on the rising edge after its capture and leaves it at the tap that puts every bit of
  // one conversion into the word on the same edge: tap (9 - k)/2 for odd k, 5 - k/2 for even k.
  logic [1:0] line [1:10][0:4];    // {dhi, dlo}, tap 0 first

  always_ff @(posedge clk) begin
    for (int i = 1; i <= 5; i++) begin
      line[2 * i - 1][0] <= {odd_hi[i], odd_lo[i]};
      line[2 * i][0] <= {even_hi[i], even_lo[i]};
    end
    for (int k = 1; k <= 10; k++)
      for (int t = 1; t <= 4; t++)
        line[k][t] <= line[k][t - 1];
  end

  logic [10:1] aligned_hi, aligned_lo;

  for (genvar k = 1; k <= 10; k++) begin : g_tap
    localparam int TAP = k % 2 == 1 ? (9 - k) / 2 : 5 - k / 2;
    assign aligned_hi[k] = line[k][TAP][1];
    assign aligned_lo[k] = line[k][TAP][0];
  end

  // WORD
  logic [2:0] filled;

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      filled <= '0;
      word_valid <= 1'b0;
      word_dhi <= '0;
      word_dlo <= '0;
      word_flash <= '0;
    end else begin
      if (filled != 3'(LATENCY))
        filled <= filled + 1'b1;
      word_valid <= filled == 3'(LATENCY);
      word_dhi <= filled == 3'(LATENCY) ? aligned_hi : '0;
      word_dlo <= filled == 3'(LATENCY) ? aligned_lo : '0;
      word_flash <= filled == 3'(LATENCY) ? flash_in : '0;
    end
  end

endmodule
