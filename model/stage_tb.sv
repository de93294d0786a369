// Testbench that drives the stage model, and the calibration when it is compiled in, from a stimulus file.
`timescale 1ns/1ps

module stage_tb;

  localparam real PERIOD = 12.5;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  real vin = 0.0, slope = 0.0;
  logic dhi, dlo;
  logic [13:0] code;
  logic cal_ramp = 1'b0;
  logic signed [15:0] ramp_x = '0;
  logic signed [15:0] x_out;
  logic x_valid;

  krevan_stage stage (.clk, .vin, .slope, .dhi, .dlo, .code);

`ifdef CALIBRATION
  krevan_calib calib (.clk, .rst_n, .cal_ramp, .ramp_x, .dhi, .dlo, .code, .x_out, .x_valid);
`else
  assign x_out = '0;
  assign x_valid = 1'b0;
`endif

  always #(PERIOD / 2) clk = ~clk;

  // STIMULUS AND RECORD
  // Each line is one sample: vin (V), slope (V/s), cal_ramp, ramp_x. The calibration sees ramp_x
  // and cal_ramp one clock late, beside the code and decisions of the same sample.
  string stimulus_path, record_path;
  integer stimulus, record, count, fields, reset_cycles;
  real next_vin, next_slope;
  integer next_cal, next_ramp, held_cal, held_ramp;

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus_path)) $fatal(1, "stage_tb: +stimulus is missing");
    if (!$value$plusargs("record=%s", record_path)) $fatal(1, "stage_tb: +record is missing");
    if (!$value$plusargs("reset_cycles=%d", reset_cycles)) reset_cycles = 4;
    stimulus = $fopen(stimulus_path, "r");
    if (stimulus == 0) $fatal(1, "stage_tb: cannot open %s", stimulus_path);
    record = $fopen(record_path, "w");
    if (record == 0) $fatal(1, "stage_tb: cannot open %s", record_path);

    // RESET
    repeat (reset_cycles) @(negedge clk);
    rst_n = 1'b1;

    // SAMPLES
    count = 0;
    held_cal = 0;
    held_ramp = 0;
    while (!$feof(stimulus)) begin
      fields = $fscanf(stimulus, "%f %f %d %d\n", next_vin, next_slope, next_cal, next_ramp);
      if (fields != 4) begin
        if (!$feof(stimulus) || fields > 0) $fatal(1, "stage_tb: line %0d of the stimulus is not four numbers", count + 1);
        break;
      end
      vin = next_vin;
      slope = next_slope;
      cal_ramp = held_cal[0];
      ramp_x = held_ramp[15:0];
      held_cal = next_cal;
      held_ramp = next_ramp;
      @(posedge clk);
      @(negedge clk);
      $fdisplay(record, "%0d %0d %0d %0d %0d", dhi, dlo, code, x_out, x_valid);
      count = count + 1;
    end
    $fclose(record);
    $display("stage_tb: %0d samples", count);
    $finish;
  end

endmodule
