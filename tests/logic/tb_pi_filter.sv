`timescale 1ps/1ps

module tb_pi_filter;

  `include "check.svh"

  // P of 1 lsb a count (m 16, e 10, gain 4096 / 2^16), Q of 1/8 lsb a count (m 16, e 7)
  localparam logic [8:0] PROPORTIONAL = 9'((10 << 5) | 16);
  localparam logic [8:0] INTEGRAL     = 9'((7 << 5) | 16);

  logic               ref_clk = 1'b0, rst_n = 1'b1, enable = 1'b0, negative = 1'b0, window_valid = 1'b0;
  logic               load_fine = 1'b0, load_integrator = 1'b0, band_at_slowest = 1'b0;
  logic signed [10:0] count = '0;
  logic [9:0]         load_fine_value = '0;
  logic [15:0]        load_integrator_value = '0;
  logic [9:0]         fine;
  logic [19:0]        integrator, state;
  logic               clamped, updated, band_slower, band_faster;

  pi_filter dut (
    .ref_clk, .rst_n, .enable, .wide (1'b0), .proportional (PROPORTIONAL), .integral (INTEGRAL),
    .gain_plain (16'd4096), .gain_vernier (16'd4096), .band_step (10'd200), .band_at_slowest,
    .band_at_fastest (1'b0), .count, .negative, .vernier (1'b0), .window_valid,
    .bias_plus_next ('0), .bias_minus_next ('0), .load_fine, .load_fine_value, .load_integrator,
    .load_integrator_value, .fine, .integrator, .state, .clamped, .updated, .band_slower, .band_faster
  );

  initial forever #10000 ref_clk = !ref_clk;

  // one window, then the filter's answer two falling edges later
  task automatic window(input int counts, input bit window_negative);
    @(posedge ref_clk) #1000;
    count = window_negative ? -11'(counts) : 11'(counts);
    negative = window_negative;
    window_valid = 1'b1;
    @(posedge ref_clk) #1000;
    window_valid = 1'b0;
    count = '0;
    @(negedge ref_clk) #1000;
  endtask

  task automatic preset(input int word);
    @(posedge ref_clk) #1000;
    load_fine = 1'b1;
    load_fine_value = 10'(word);
    load_integrator = 1'b1;
    load_integrator_value = 16'(word * 64);
    @(posedge ref_clk) #1000;
    load_fine = 1'b0;
    load_integrator = 1'b0;
  endtask

  int slower_pulses = 0;
  always @(negedge ref_clk) if (band_slower) slower_pulses++;

  initial begin
    #1000 rst_n = 1'b0;
    #1000 rst_n = 1'b1;
    repeat (3) @(negedge ref_clk);
    check(fine === 10'd512 && integrator === 20'(512 * 1024), "reset at mid-code");
    enable = 1'b1;

    // proportional step of 10 counts, and the integrator's eighth of it
    window(10, 1'b0);
    check(fine === 10'd522, $sformatf("10 counts move the word to %0d", fine));
    check(integrator === 20'((512 * 1024) + 1280), $sformatf("integrator %0d after 10 counts", integrator));

    // the same negative window comes back below where it started
    window(10, 1'b1);
    check(fine < 10'd512 && integrator === 20'(512 * 1024), $sformatf("negative window: word %0d", fine));

    // a window that would leave the range clamps the word and holds the integrator
    preset(1000);
    window(100, 1'b0);
    check(fine === 10'd1023 && clamped === 1'b1 && integrator === 20'(1000 * 1024), "clamped high, integrator held");
    preset(20);
    window(100, 1'b1);
    check(fine === 10'd0 && clamped === 1'b1 && integrator === 20'(20 * 1024), "clamped low, integrator held");

    // an integrator below the middle 80% steps to a slower band and raises the word by the band step
    preset(90);
    repeat (2) window(0, 1'b0);
    window(0, 1'b0);
    check(slower_pulses == 1, $sformatf("%0d band steps for an integrator at 90", slower_pulses));
    check(integrator >= 20'(280 * 1024), $sformatf("integrator %0d after the band step", integrator >> 10));

    $display("tb_pi_filter: %0d passed, %0d failed", passed, failed);
    if (failed > 0) $fatal(1, "tb_pi_filter failed");
    $finish;
  end

endmodule
