`timescale 1ps/1ps

module tb_cfg_regs;

  `include "check.svh"

  logic        ref_clk = 1'b0, ckv = 1'b0, rst_n = 1'b1;
  logic [4:0]  int_word = 5'd20;
  logic [15:0] frac_word = 16'd6554;
  logic [1:0]  mode = 2'd1;
  logic        reg_write = 1'b0;
  logic [3:0]  reg_address = '0;
  logic [15:0] reg_data = '0;

  logic        cfg_error, word_new, word_valid, word_settled, ckv_integer;
  logic [4:0]  word_int, ckv_int_word;
  logic [1:0]  word_mode;
  logic [20:0] ratio;
  logic [15:0] ckv_frac_word, reg_read_data, write_value, gain_plain, gain_vernier, fine_gain;
  logic        close, start, lms_freeze, plain_only, write_fine, write_integrator;
  logic [5:0]  band;
  logic [2:0]  trim;
  logic [8:0]  proportional, integral;
  logic signed [15:0] offset_fixed, offset_plain, offset_vernier, vernier_trim_step;
  logic [9:0]  band_step;
  logic        band_load = 1'b0, band_slower = 1'b0, band_faster = 1'b0;
  int          words_taken = 0;

  cfg_regs dut (
    .ref_clk, .ckv, .rst_n, .ckv_rst_n (rst_n), .int_word, .frac_word, .mode, .cfg_error, .word_new,
    .word_valid, .word_settled, .word_int, .word_mode, .ratio, .ckv_int_word, .ckv_frac_word, .ckv_integer,
    .reg_write, .reg_address, .reg_data, .reg_read_data, .close, .start, .lms_freeze, .plain_only,
    .write_fine, .write_integrator, .write_value, .band, .trim, .proportional, .integral, .gain_plain,
    .gain_vernier, .offset_fixed, .offset_plain, .offset_vernier, .vernier_trim_step, .fine_gain, .band_step,
    .band_load, .band_value (6'd0), .band_slower, .band_faster, .gains_load (1'b0), .proportional_value ('0),
    .integral_value ('0), .fine_gain_load (1'b0), .fine_gain_value ('0), .band_step_load (1'b0),
    .band_step_value ('0), .scale_load (1'b0), .gain_plain_scaled ('0), .gain_vernier_scaled ('0),
    .offset_plain_scaled ('0), .offset_vernier_scaled ('0), .tdc_load (1'b0), .trim_value ('0), .gain_plain_value ('0), .gain_vernier_value ('0),
    .offset_fixed_value ('0), .offset_plain_value ('0), .offset_vernier_value ('0),
    .fine (10'd300), .integrator (16'd1234), .state (4'd3), .fail_step (4'd0), .lock (1'b1), .lol (1'b0),
    .cal_fail (1'b0)
  );

  initial forever #10000 ref_clk = !ref_clk;
  initial forever #25000 ckv = !ckv;

  int errors_raised = 0;
  always @(negedge ref_clk) if (word_new) words_taken++;
  always @(posedge cfg_error) errors_raised++;

  task automatic write(input logic [3:0] address, input logic [15:0] data);
    @(posedge ref_clk) #1000;
    reg_address = address;
    reg_data    = data;
    reg_write   = 1'b1;
    @(posedge ref_clk) #1000;
    reg_write   = 1'b0;
  endtask

  task automatic settle();
    repeat (12) @(posedge ref_clk);
  endtask

  initial begin
    #1000 rst_n = 1'b0;
    #1000 rst_n = 1'b1;
    settle();
    check(word_valid && !cfg_error && words_taken == 1, "first word taken");
    check(errors_raised == 0, "no error raised by the reset");
    check(ratio === 21'(20 * 65536 + 6554) && ckv_int_word === 5'd20 && ckv_frac_word === 16'd6554,
          "word in both domains");

    // out of range: below 15.0, above 22.0, and the reserved mode; the last word stays
    int_word = 5'd14;
    settle();
    check(cfg_error && words_taken == 1 && ratio === 21'(20 * 65536 + 6554), "14.1 refused, 20.1 kept");
    int_word = 5'd22;
    settle();
    check(cfg_error && words_taken == 1, "22.1 refused");
    frac_word = 16'd0;
    settle();
    check(!cfg_error && words_taken == 2 && ratio === 21'(22 * 65536), "22.0 taken");
    mode = 2'd2;
    settle();
    check(cfg_error && words_taken == 2, "reserved mode refused");
    mode = 2'd0;
    int_word = 5'd15;
    frac_word = 16'd777;
    settle();
    check(!cfg_error && ckv_integer && ratio === 21'(15 * 65536), "integer mode takes the integer word alone");

    // registers: write and read back; writes of the fine word go to the filter
    write(4'd1, 16'h0523);
    check(band === 6'h23 && trim === 3'd5, "band and trim written");
    reg_address = 4'd1;
    #1000 check(reg_read_data === 16'h0523, "codes read back");
    write(4'd7, 16'd5000);
    check(gain_plain === 16'd5000, "plain gain written");
    write(4'd2, 16'd700);
    check(write_fine === 1'b1 && write_value === 16'd700, "fine word handed to the filter");
    reg_address = 4'd14;
    #1000 check(reg_read_data[0] === 1'b1 && reg_read_data[2] === cfg_error, "status read back");
    write(4'd0, 16'h0001);
    check(close === 1'b1, "close command");
    @(negedge ref_clk) #1000 check(close === 1'b0, "close is a pulse");

    $display("tb_cfg_regs: %0d passed, %0d failed", passed, failed);
    if (failed > 0) $fatal(1, "tb_cfg_regs failed");
    $finish;
  end

endmodule
