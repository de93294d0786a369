// Foreground calibration of the Krevan stage: one inverse table per sub-range, held in a single-port SRAM.
module krevan_calib #(
  parameter int LEAST_COUNT = 32      // fewer samples in a bin and it is skipped
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               cal_ramp,
  input  logic signed [15:0] ramp_x,
  input  logic               dhi,
  input  logic               dlo,
  input  logic        [13:0] code,
  output logic signed [15:0] x_out,
  output logic               x_valid
);

  // Edges from the one that samples (dhi, dlo, code) to the one that updates x_out
  localparam int LATENCY = 4;

  // FILL LAYOUT OF A WORD
  localparam int COUNT_BITS = 13;
  localparam int CODE_SUM_BITS = 21;   // sum of code[7:0]
  localparam int INPUT_SUM_BITS = 29;  // sum of ramp_x, signed

  // FINISHED LAYOUT OF A WORD
  localparam int C_BITS = 18;          // mean code, 4 fraction bits
  localparam int X_BITS = 20;          // mean input, 4 fraction bits, signed
  localparam int S_BITS = 18;          // input LSB per code, 15 fraction bits, signed
  localparam int S_FRACTION = 15;

  localparam int DIVIDEND_BITS = 36;
  localparam int DIVISOR_BITS = 18;

  localparam logic [COUNT_BITS-1:0] COUNT_FULL = '1;
  localparam logic [S_BITS-1:0] NOMINAL_SLOPE = 18'd2 << S_FRACTION;  // gain of exactly 2

  if (LEAST_COUNT < 2 || LEAST_COUNT > 2 ** COUNT_BITS - 1) begin : g_least_count
    $error("LEAST_COUNT must lie between 2 and 8191");
  end

  // INPUT REGISTERS
  logic        [13:0] in_code;
  logic         [1:0] in_range;    // 0, 1, 2 for D = -1, 0, +1
  logic signed [15:0] in_ramp;
  logic               in_cal;

  always_ff @(posedge clk) begin
    in_code <= code;
    in_range <= {1'b0, dhi} + {1'b0, dlo};
    in_ramp <= ramp_x;
    in_cal <= rst_n & cal_ramp;
  end

  // SRAM
  logic        mem_enable, mem_write;
  logic  [7:0] mem_address;
  logic [63:0] mem_data_in, mem_data_out;

  RM_IHPSG13_1P_256x64_c2_bm_bist memory (
    .A_CLK(clk),
    .A_MEN(mem_enable),
    .A_WEN(mem_write),
    .A_REN(mem_enable & ~mem_write),
    .A_ADDR(mem_address),
    .A_DIN(mem_data_in),
    .A_DLY(1'b1),
    .A_DOUT(mem_data_out),
    .A_BM({64{1'b1}}),
    .A_BIST_CLK(1'b0),
    .A_BIST_EN(1'b0),
    .A_BIST_MEN(1'b0),
    .A_BIST_WEN(1'b0),
    .A_BIST_REN(1'b0),
    .A_BIST_ADDR(8'd0),
    .A_BIST_DIN(64'd0),
    .A_BIST_BM(64'd0)
  );

  // WORD FIELDS
  function automatic logic [63:0] table_word(input logic [C_BITS-1:0] c, input logic [X_BITS-1:0] x,
                                             input logic [S_BITS-1:0] s);
    return {{(64 - C_BITS - X_BITS - S_BITS){1'b0}}, c, x, s};
  endfunction

  wire [C_BITS-1:0] word_c = mem_data_out[S_BITS + X_BITS +: C_BITS];
  wire signed [X_BITS-1:0] word_x = mem_data_out[S_BITS +: X_BITS];
  wire signed [S_BITS-1:0] word_s = mem_data_out[0 +: S_BITS];

  wire [COUNT_BITS-1:0] word_count = mem_data_out[0 +: COUNT_BITS];
  wire [CODE_SUM_BITS-1:0] word_code_sum = mem_data_out[COUNT_BITS +: CODE_SUM_BITS];
  wire signed [INPUT_SUM_BITS-1:0] word_input_sum = mem_data_out[COUNT_BITS + CODE_SUM_BITS +: INPUT_SUM_BITS];

  // A full bin keeps its first samples, whose centroid is still a point of the transfer
  function automatic logic [63:0] accumulate(input logic [63:0] word, input logic [7:0] low_code,
                                             input logic signed [15:0] input_x);
    logic [COUNT_BITS-1:0] count;
    logic [CODE_SUM_BITS-1:0] code_sum;
    logic signed [INPUT_SUM_BITS-1:0] input_sum;
    count = word[0 +: COUNT_BITS];
    code_sum = word[COUNT_BITS +: CODE_SUM_BITS];
    input_sum = word[COUNT_BITS + CODE_SUM_BITS +: INPUT_SUM_BITS];
    if (count == COUNT_FULL)
      return word;
    return {1'b0, input_sum + INPUT_SUM_BITS'(input_x), code_sum + CODE_SUM_BITS'(low_code), count + 1'b1};
  endfunction

  // SEQUENCE
  typedef enum logic [1:0] {CLEAR, FILL, FINISH, RUN} state_t;
  typedef enum logic [3:0] {
    F_READ, F_LOAD, F_START, F_CENTRE, F_INPUT, F_SPAN, F_SLOPE, F_WRITE, F_NEXT, F_TAIL
  } step_t;

  state_t state;
  step_t step;

  // fill
  logic  [7:0] clear_address;
  logic  [1:0] phase;                 // read, hold, write
  logic        started, pending;
  logic  [7:0] pending_address;
  logic  [7:0] pending_low;
  logic signed [15:0] pending_x;

  // finishing pass, whose bin registers also hold a word in the fill
  logic        [1:0] range;
  logic        [5:0] bin, write_bin, write_from;
  logic        [1:0] found;            // valid bins so far, up to 2
  logic [COUNT_BITS-1:0] bin_count;
  logic [CODE_SUM_BITS-1:0] bin_code_sum;
  logic signed [INPUT_SUM_BITS-1:0] bin_input_sum;
  logic [C_BITS-1:0] centre_c, previous_c;
  logic signed [X_BITS-1:0] centre_x, previous_x;
  logic signed [S_BITS-1:0] slope;

  // sequential divider, one quotient bit a clock
  logic [DIVIDEND_BITS-1:0] quotient;
  logic [DIVISOR_BITS-1:0] divisor, remainder;
  logic [5:0] divide_steps;
  logic negative;

  wire [DIVISOR_BITS:0] trial = {remainder, quotient[DIVIDEND_BITS-1]};
  wire trial_fits = trial >= {1'b0, divisor};

  wire signed [X_BITS:0] rise_x = centre_x - previous_x;
  wire [X_BITS:0] rise_magnitude = rise_x[X_BITS] ? -rise_x : rise_x;
  wire [C_BITS-1:0] run_c = centre_c - previous_c;
  wire [INPUT_SUM_BITS-1:0] input_sum_magnitude = bin_input_sum[INPUT_SUM_BITS-1] ? -bin_input_sum : bin_input_sum;

  function automatic logic [X_BITS-1:0] signed_mean(input logic [DIVIDEND_BITS-1:0] magnitude, input logic minus);
    logic [X_BITS-1:0] limited;
    limited = magnitude > 2 ** (X_BITS - 1) - 1 ? X_BITS'(2 ** (X_BITS - 1) - 1) : magnitude[X_BITS-1:0];
    return minus ? -limited : limited;
  endfunction

  function automatic logic [S_BITS-1:0] signed_slope(input logic [DIVIDEND_BITS-1:0] magnitude, input logic minus);
    logic [S_BITS-1:0] limited;
    limited = magnitude > 2 ** (S_BITS - 1) - 1 ? S_BITS'(2 ** (S_BITS - 1) - 1) : magnitude[S_BITS-1:0];
    return minus ? -limited : limited;
  endfunction

  // A sub-range with fewer than two valid bins keeps the ideal transfer of gain 2
  function automatic logic [63:0] nominal_word(input logic [1:0] sub_range);
    logic signed [X_BITS-1:0] x;
    case (sub_range)
      2'd0: x = -(20'sd16384 <<< 4);
      2'd2: x = 20'sd16384 <<< 4;
      default: x = '0;
    endcase
    return table_word(18'd8192 << 4, x, NOMINAL_SLOPE);
  endfunction

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      state <= CLEAR;
      step <= F_READ;
      clear_address <= '0;
      phase <= '0;
      started <= 1'b0;
      pending <= 1'b0;
      divide_steps <= '0;
    end else begin
      if (divide_steps != 0) begin
        remainder <= trial_fits ? DIVISOR_BITS'(trial - divisor) : trial[DIVISOR_BITS-1:0];
        quotient <= {quotient[DIVIDEND_BITS-2:0], trial_fits};
        divide_steps <= divide_steps - 1'b1;
      end

      case (state)
        CLEAR: begin
          clear_address <= clear_address + 1'b1;
          if (clear_address == 8'hff)
            state <= FILL;
        end

        // A sample's word is read, held and written back over three clocks, so that no path
        // runs from the SRAM output through the adders into its input
        FILL: begin
          phase <= phase == 2'd2 ? 2'd0 : phase + 1'b1;
          if (phase == 2'd0 && in_cal) begin
            started <= 1'b1;
            pending <= 1'b1;
            pending_address <= {in_range, in_code[13:8]};
            pending_low <= in_code[7:0];
            pending_x <= in_ramp;
          end
          if (phase == 2'd1) begin
            bin_count <= word_count;
            bin_code_sum <= word_code_sum;
            bin_input_sum <= word_input_sum;
          end
          if (phase == 2'd2)
            pending <= 1'b0;
          if (started && !in_cal && !pending) begin
            state <= FINISH;
            step <= F_READ;
            range <= '0;
            bin <= '0;
            found <= '0;
            write_from <= '0;
          end
        end

        FINISH: begin
          case (step)
            F_READ: step <= F_LOAD;

            F_LOAD: begin
              bin_count <= word_count;
              bin_code_sum <= word_code_sum;
              bin_input_sum <= word_input_sum;
              step <= F_START;
            end

            F_START: begin
              if (bin_count >= LEAST_COUNT) begin
                quotient <= DIVIDEND_BITS'({bin_code_sum, 4'b0}) + DIVIDEND_BITS'(bin_count >> 1);
                divisor <= DIVISOR_BITS'(bin_count);
                remainder <= '0;
                divide_steps <= DIVIDEND_BITS;
                step <= F_CENTRE;
              end else begin
                step <= F_NEXT;
              end
            end

            F_CENTRE: if (divide_steps == 0) begin
              centre_c <= {bin, 12'b0} + C_BITS'(quotient[11:0]);
              quotient <= DIVIDEND_BITS'({input_sum_magnitude, 4'b0}) + DIVIDEND_BITS'(bin_count >> 1);
              remainder <= '0;
              divide_steps <= DIVIDEND_BITS;
              step <= F_INPUT;
            end

            F_INPUT: if (divide_steps == 0) begin
              centre_x <= signed_mean(quotient, bin_input_sum[INPUT_SUM_BITS-1]);
              if (found == 0) begin
                previous_c <= centre_c;
                previous_x <= signed_mean(quotient, bin_input_sum[INPUT_SUM_BITS-1]);
                found <= 2'd1;
                step <= F_NEXT;
              end else begin
                step <= F_SPAN;
              end
            end

            F_SPAN: begin
              quotient <= DIVIDEND_BITS'({rise_magnitude, 15'b0}) + DIVIDEND_BITS'(run_c >> 1);
              divisor <= run_c;
              negative <= rise_x[X_BITS];
              remainder <= '0;
              divide_steps <= DIVIDEND_BITS;
              write_bin <= write_from;
              step <= F_SLOPE;
            end

            F_SLOPE: if (divide_steps == 0) begin
              slope <= signed_slope(quotient, negative);
              step <= F_WRITE;
            end

            // Bins from the last written up to this one take the segment of the previous centroid
            F_WRITE: begin
              write_bin <= write_bin + 1'b1;
              if (write_bin == bin - 1'b1) begin
                previous_c <= centre_c;
                previous_x <= centre_x;
                found <= 2'd2;
                write_from <= bin;
                step <= F_NEXT;
              end
            end

            F_NEXT: begin
              bin <= bin + 1'b1;
              step <= F_READ;
              if (bin == 6'd63) begin
                write_bin <= found == 2 ? write_from : 6'd0;
                step <= F_TAIL;
              end
            end

            // The last centroid keeps the slope from its inner neighbour up to the top bin
            F_TAIL: begin
              write_bin <= write_bin + 1'b1;
              if (write_bin == 6'd63) begin
                range <= range + 1'b1;
                bin <= '0;
                found <= '0;
                write_from <= '0;
                step <= F_READ;
                if (range == 2'd2)
                  state <= RUN;
              end
            end

            default: step <= F_READ;
          endcase
        end

        default: ;
      endcase
    end
  end

  // SRAM PORT
  always_comb begin
    mem_enable = 1'b0;
    mem_write = 1'b0;
    mem_address = {in_range, in_code[13:8]};
    mem_data_in = '0;
    case (state)
      CLEAR: begin
        mem_enable = 1'b1;
        mem_write = 1'b1;
        mem_address = clear_address;
      end
      FILL: begin
        if (phase == 2'd0 && in_cal) begin
          mem_enable = 1'b1;
        end else if (phase == 2'd2 && pending) begin
          mem_enable = 1'b1;
          mem_write = 1'b1;
          mem_address = pending_address;
          mem_data_in = accumulate({1'b0, bin_input_sum, bin_code_sum, bin_count}, pending_low, pending_x);
        end
      end
      FINISH: begin
        mem_address = {range, step == F_READ ? bin : write_bin};
        mem_enable = step == F_READ || step == F_WRITE || step == F_TAIL;
        mem_write = step == F_WRITE || step == F_TAIL;
        mem_data_in = step == F_TAIL && found != 2 ? nominal_word(range) : table_word(previous_c, previous_x, slope);
      end
      RUN: mem_enable = 1'b1;
      default: ;
    endcase
  end

  // CORRECTION PIPELINE
  logic        [13:0] run_code;
  logic signed [C_BITS:0] delta;
  logic signed [X_BITS-1:0] base_c, base_d;
  logic signed [S_BITS-1:0] run_slope;
  logic signed [S_BITS+C_BITS:0] product;
  logic               valid_b, valid_c, valid_d;

  wire signed [X_BITS+S_FRACTION+2:0] corrected = (X_BITS+S_FRACTION+3)'(base_d) * (2 ** S_FRACTION)
                                                + product + (2 ** (S_FRACTION + 3));
  wire signed [X_BITS+S_FRACTION+2:0] rounded = corrected >>> (S_FRACTION + 4);

  always_ff @(posedge clk) begin
    run_code <= in_code;
    delta <= $signed({1'b0, run_code, 4'b0}) - $signed({1'b0, word_c});
    base_c <= word_x;
    run_slope <= word_s;
    product <= run_slope * delta;
    base_d <= base_c;
  end

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      valid_b <= 1'b0;
      valid_c <= 1'b0;
      valid_d <= 1'b0;
      x_valid <= 1'b0;
      x_out <= '0;
    end else begin
      valid_b <= state == RUN;
      valid_c <= valid_b;
      valid_d <= valid_c;
      x_valid <= valid_d;
      if (!valid_d)
        x_out <= '0;
      else if (rounded > 32767)
        x_out <= 16'sh7fff;
      else if (rounded < -32768)
        x_out <= 16'sh8000;
      else
        x_out <= rounded[15:0];
    end
  end

endmodule
