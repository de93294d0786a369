// Weighted sum of the back end's decisions, an estimate of stage 1's residue.
module krevan_correct #(
  parameter int WEIGHT_BITS = 18,  // unsigned, all fraction bits
  parameter int X_BITS = 18,       // signed
  parameter int X_FRACTION = 16    // x_be = 1.0 is a residue of +Vr
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic            [10:1] word_dhi,
  input  logic            [10:1] word_dlo,
  input  logic             [7:1] word_flash,
  input  logic                   word_valid,
  input  logic [WEIGHT_BITS-1:0] weight [2:10],   // per decision D_k
  input  logic [WEIGHT_BITS-1:0] weight_flash,    // per flash step from mid-scale
  output logic signed [X_BITS-1:0] x_be,
  output logic                   dhi1,
  output logic                   dlo1,
  output logic                   x_valid
);

  // Edges from word_valid to x_valid
  localparam int LATENCY = 2;

  // SUM
  // Every term is doubled so that the flash's half step (F - 3.5) stays an integer: 2 F - 7.
  localparam int SUM_BITS = WEIGHT_BITS + 8;
  localparam int SHIFT = WEIGHT_BITS + 1 - X_FRACTION;

  if (SHIFT < 1) begin : g_fraction
    $error("X_FRACTION must be at most WEIGHT_BITS");
  end

  logic signed [SUM_BITS-1:0] terms [2:11];
  logic signed [SUM_BITS-1:0] sum;
  logic         [3:0] flash_count;
  logic               dhi1_sum, dlo1_sum, valid_sum;

  always_comb begin
    flash_count = '0;
    for (int i = 1; i <= 7; i++)
      flash_count = flash_count + 4'(word_flash[i]);
  end

  always_ff @(posedge clk) begin
    for (int k = 2; k <= 10; k++) begin
      case ({word_dhi[k], word_dlo[k]})
        2'b11: terms[k] <= SUM_BITS'({weight[k], 1'b0});
        2'b00: terms[k] <= -SUM_BITS'({weight[k], 1'b0});
        default: terms[k] <= '0;
      endcase
    end
    terms[11] <= $signed({1'b0, weight_flash}) * ($signed({1'b0, flash_count, 1'b0}) - 6'sd7);
    dhi1_sum <= word_dhi[1];
    dlo1_sum <= word_dlo[1];
  end

  always_comb begin
    sum = SUM_BITS'(1) <<< (SHIFT - 1);
    for (int k = 2; k <= 11; k++)
      sum = sum + terms[k];
  end

  // OUTPUT
  localparam logic signed [X_BITS-1:0] X_MAX = {1'b0, {(X_BITS - 1){1'b1}}};
  localparam logic signed [X_BITS-1:0] X_MIN = {1'b1, {(X_BITS - 1){1'b0}}};

  wire signed [SUM_BITS-1:0] rounded = sum >>> SHIFT;

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      valid_sum <= 1'b0;
      x_valid <= 1'b0;
      x_be <= '0;
      dhi1 <= 1'b0;
      dlo1 <= 1'b0;
    end else begin
      valid_sum <= word_valid;
      x_valid <= valid_sum;
      if (!valid_sum) begin
        x_be <= '0;
        dhi1 <= 1'b0;
        dlo1 <= 1'b0;
      end else begin
        x_be <= rounded > SUM_BITS'(X_MAX) ? X_MAX : rounded < SUM_BITS'(X_MIN) ? X_MIN : rounded[X_BITS-1:0];
        dhi1 <= dhi1_sum;
        dlo1 <= dlo1_sum;
      end
    end
  end

endmodule
