`timescale 1ps/1ps

module tb_lms_cal;

  `include "check.svh"

  localparam int RATIO = 20 * 65536 + 6554;

  logic               ref_clk = 1'b0, rst_n = 1'b1, load = 1'b0, enable = 1'b0;
  logic [2:0]         trim = 3'd2;
  logic [15:0]        gain_vernier = 16'd1400;
  logic signed [17:0] residue = '0;
  logic               residue_valid = 1'b0, residue_negative = 1'b0;
  logic signed [19:0] residue_prediction = '0;
  logic [1:0]         residue_mode = 2'd2;

  logic               tdc_load, trim_exhausted, gain_exhausted, zero_measured;
  logic [2:0]         trim_value;
  logic [15:0]        gain_plain_value, gain_vernier_value;
  logic signed [15:0] offset_fixed_value, offset_plain_value, offset_vernier_value;

  lms_cal dut (
    .ref_clk, .rst_n, .load, .enable, .gain_enable (1'b1), .measure (1'b0), .locked (1'b1), .remeasure (1'b0),
    .ratio (21'(RATIO)), .trim,
    .gain_plain (16'd5269), .gain_vernier, .offset_fixed (16'sd8398), .offset_plain (16'sd165),
    .offset_vernier (16'sd165),
    .vernier_trim_step (16'sd79), .residue, .residue_valid, .residue_prediction, .residue_negative,
    .residue_mode, .tdc_load, .trim_value, .gain_plain_value, .gain_vernier_value, .offset_fixed_value,
    .offset_plain_value,
    .offset_vernier_value, .trim_exhausted, .gain_exhausted, .zero_measured, .vernier_trusted ()
  );

  initial forever #10000 ref_clk = !ref_clk;

  task automatic windows(input int n, input logic [1:0] window_mode, input int error_on_positive);
    for (int k = 0; k < n; k++) begin
      @(posedge ref_clk) #1000;
      residue_mode = window_mode;
      residue_prediction = k % 2 ? 20'sd40000 : -20'sd40000;
      residue = k % 2 ? 18'(error_on_positive) : -18'(error_on_positive);
      residue_valid = 1'b1;
    end
    @(posedge ref_clk) #1000 residue_valid = 1'b0;
  endtask

  task automatic late_windows(input int n, input logic [1:0] window_mode);
    for (int k = 0; k < n; k++) begin
      @(posedge ref_clk) #1000;
      residue_mode = window_mode;
      residue_prediction = '0;
      residue = 18'sd40;
      residue_negative = k % 2;
      residue_valid = 1'b1;
    end
    @(posedge ref_clk) #1000 residue_valid = 1'b0;
  endtask

  initial begin
    #1000 rst_n = 1'b0;
    #1000 rst_n = 1'b1;
    @(posedge ref_clk) #1000 load = 1'b1;
    @(posedge ref_clk) #1000 load = 1'b0;
    enable = 1'b1;

    // a residue that follows the prediction means the gain is too high, and it falls
    windows(200, 2'd2, 40);
    check(gain_plain_value < 16'd5269, $sformatf("plain gain %0d after a residue in phase with the prediction", gain_plain_value));
    windows(400, 2'd2, -40);
    check(gain_plain_value > 16'd5269, $sformatf("plain gain %0d after a residue against the prediction", gain_plain_value));

    // A Vernier step of 1400 / 2^16 periods is 21 ps at 20.1, above the window. The trim walks down a
    // code every 16 Vernier windows and runs out at code 0.
    windows(16 * 5, 2'd1, 0);
    check(trim_exhausted === 1'b1 && trim_value === 3'd0, $sformatf("trim exhausted at code %0d", trim_value));
    check(!gain_exhausted, "gains in range");

    // a fresh load with the Vernier gain inside its window
    gain_vernier = 16'd659;
    @(posedge ref_clk) #1000 load = 1'b1;
    @(posedge ref_clk) #1000 load = 1'b0;

    // signed windows near zero that read the phase late move the fixed offset down, and the 32nd ends
    // the measurement
    begin
      logic signed [15:0] start_offset;
      start_offset = offset_fixed_value;
      late_windows(31, 2'd3);
      check(offset_fixed_value < start_offset && !zero_measured,
            $sformatf("fixed offset %0d from %0d after 31 late zero windows, measured %b",
                      offset_fixed_value, start_offset, zero_measured));
      late_windows(1, 2'd3);
      check(zero_measured === 1'b1, "fixed offset measured after 32 zero windows");
    end

    // Late Vernier windows move the Vernier offset up until a trim check has found the gain in its
    // window, whatever their sign input, and the fixed offset down from then on.
    begin
      logic signed [15:0] start_offset, start_vernier;
      start_offset = offset_fixed_value;
      start_vernier = offset_vernier_value;
      late_windows(8, 2'd1);
      check(offset_fixed_value == start_offset,
            $sformatf("fixed offset %0d from %0d after late Vernier windows before the gain is judged",
                      offset_fixed_value, start_offset));
      check(offset_vernier_value == start_vernier + 16'sd1,
            $sformatf("Vernier offset %0d from %0d after 8 windows 40 / 2^12 late", offset_vernier_value,
                      start_vernier));
      windows(16, 2'd1, 0);
      check(trim_value === 3'd2 && !trim_exhausted, $sformatf("trim %0d kept with the gain in its window", trim_value));
      start_offset = offset_fixed_value;
      start_vernier = offset_vernier_value;
      late_windows(64, 2'd1);
      check(offset_fixed_value < start_offset,
            $sformatf("fixed offset %0d from %0d after late Vernier windows", offset_fixed_value, start_offset));
      check(offset_vernier_value == start_vernier,
            $sformatf("Vernier offset %0d from %0d once the gain is trusted", offset_vernier_value, start_vernier));
    end

    $display("tb_lms_cal: %0d passed, %0d failed", passed, failed);
    if (failed > 0) $fatal(1, "tb_lms_cal failed");
    $finish;
  end

endmodule
