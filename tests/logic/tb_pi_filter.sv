`timescale 1ps/1ps

module tb_pi_filter;

  `include "check.svh"

  logic ref_clk = 1'b0, rst_n = 1'b1;
  logic signed [10:0] signed_count = '0;
  logic signed [31:0] bias = '0;
  logic vernier = 1'b0;
  logic [1:0] window_valid = '0;
  logic [9:0] fine [2];
  logic [15:0] integrator [2];
  logic [1:0] clamped;

  // round numbers for hand-computed responses (a stage is 1/16 period, a Vernier step 1/32),
  // and the loop's own gains
  localparam real KP = 2.0 * 3.141592653589793 * 2.0e6 / 85.0e3;
  localparam real KI = KP * 2.0 * 3.141592653589793 * 0.5e6 / 50.0e6;
  localparam real POLE = 1.0 - $exp(-2.0 * 3.141592653589793 * 8.0e6 / 50.0e6);

  pi_filter #(.KP(64.0), .KI(8.0), .POLE(0.5), .FINE_INIT(512), .STAGE_PS(62.5), .VERNIER_PS(31.25), .TDCO_PS(1000.0))
  round_gains (
    .ref_clk, .rst_n, .signed_count, .vernier, .bias, .window_valid (window_valid[0]),
    .fine (fine[0]), .integrator (integrator[0]), .clamped (clamped[0]));

  pi_filter #(.KP(KP), .KI(KI), .POLE(POLE), .FINE_INIT(512), .STAGE_PS(80.0), .VERNIER_PS(10.0), .TDCO_PS(995.0))
  loop_gains (
    .ref_clk, .rst_n, .signed_count, .vernier, .bias, .window_valid (window_valid[1]),
    .fine (fine[1]), .integrator (integrator[1]), .clamped (clamped[1]));

  initial forever begin
    #10000 ref_clk = 1'b1;
    #10000 ref_clk = 1'b0;
  end

  // one window: residue = signed_count * step - bias, taken at one falling edge
  task automatic window(input int count, input real bias_periods = 0.0, input bit valid = 1'b1, input bit in_vernier = 1'b0);
    @(posedge ref_clk);
    #1000;
    signed_count = 11'(count);
    bias = 32'($rtoi(bias_periods * 1048576.0));
    vernier = in_vernier;
    window_valid = {valid, valid};
    @(negedge ref_clk);
    #1000;
  endtask

  // residue in periods through the stage count, 1/16 period a stage
  task automatic apply(input real periods, input bit valid = 1'b1);
    window($rtoi(periods * 16.0), 0.0, valid);
  endtask

  task automatic restart();
    window_valid = '0;
    @(posedge ref_clk);
    rst_n = 1'b0;
    #1000 rst_n = 1'b1;
  endtask

  // the fine word is the filter state truncated
  int impulse  [7] = '{544, 532, 526, 523, 521, 520, 520};
  int step     [4] = '{520, 525, 528, 531};
  int negative [4] = '{504, 499, 495, 492};
  int seed = 5, errors = 0, worst = 0, count;
  real y, integral, u, e, bias_value;

  initial begin
    // impulse of one period: kp a e = 32, then the state halves its distance to 512 + ki e = 520
    restart();
    check(fine[0] == 512 && integrator[0] == 512 * 64, "preset");
    apply(1.0);
    check(integrator[0] == 520 * 64, $sformatf("integrator after the impulse %0d", integrator[0]));
    check(fine[0] == impulse[0], $sformatf("impulse 0: fine %0d, expected %0d", fine[0], impulse[0]));
    for (int n = 1; n < 7; n++) begin
      apply(0.0);
      check(fine[0] == impulse[n], $sformatf("impulse %0d: fine %0d, expected %0d", n, fine[0], impulse[n]));
    end
    check(integrator[0] == 520 * 64, "integrator holds after the impulse");

    // step of a quarter period: the integrator climbs 2 a window
    restart();
    for (int n = 0; n < 4; n++) begin
      apply(0.25);
      check(fine[0] == step[n], $sformatf("step %0d: fine %0d, expected %0d", n, fine[0], step[n]));
      check(integrator[0] == (514 + 2 * n) * 64, $sformatf("step %0d: integrator %0d", n, integrator[0]));
    end

    // the same step through the bias term and through Vernier steps
    restart();
    for (int n = 0; n < 4; n++) begin
      window(20, 1.0);
      check(fine[0] == step[n] && integrator[0] == (514 + 2 * n) * 64,
            $sformatf("step through the bias %0d: fine %0d, integrator %0d", n, fine[0], integrator[0]));
    end
    restart();
    for (int n = 0; n < 4; n++) begin
      window(8, 0.0, 1'b1, 1'b1);
      check(fine[0] == step[n] && integrator[0] == (514 + 2 * n) * 64,
            $sformatf("step in Vernier steps %0d: fine %0d, integrator %0d", n, fine[0], integrator[0]));
    end

    // a negative step lowers the fine word by the same amounts
    restart();
    for (int n = 0; n < 4; n++) begin
      apply(-0.25);
      check(fine[0] == negative[n], $sformatf("negative step %0d: fine %0d, expected %0d", n, fine[0], negative[n]));
    end

    // no update without a valid residue
    apply(5.0, 1'b0);
    check(fine[0] == negative[3], $sformatf("fine moved to %0d on an invalid residue", fine[0]));

    // clamps at both ends, integrator saturated
    restart();
    repeat (100) apply(31.0);
    check(fine[0] == 1023 && clamped[0] && integrator[0] == 16'hffff,
          $sformatf("high clamp: fine %0d, flag %b, integrator %0d", fine[0], clamped[0], integrator[0]));
    repeat (200) apply(-31.0);
    check(fine[0] == 0 && clamped[0] && integrator[0] == 0,
          $sformatf("low clamp: fine %0d, flag %b, integrator %0d", fine[0], clamped[0], integrator[0]));
    apply(0.0);
    check(!clamped[0], "clamp flag clears");

    // loop gains against the real-valued filter over random residues, both terms used
    restart();
    y = 512.0;
    integral = 512.0;
    for (int n = 0; n < 500; n++) begin
      count = $random(seed) % 5;
      bias_value = ($random(seed) % 65536) / 262144.0;
      window(count, bias_value);
      e = count * 80.0 / 995.0 - $rtoi(bias_value * 1048576.0) / 1048576.0;
      u = KP * e + integral;
      integral += KI * e;
      y += POLE * (u - y);
      if ($abs(fine[1] + 0.5 - y) > 0.75) errors++;
      if ($abs(fine[1] + 0.5 - y) * 1000.0 > worst) worst = $rtoi($abs(fine[1] + 0.5 - y) * 1000.0);
    end
    check(errors == 0, $sformatf("%0d fine words more than 0.75 lsb from the real-valued filter less half an lsb", errors));
    $display("largest difference from the real-valued filter less half an lsb: %0d mlsb", worst);

    $display("tb_pi_filter: %0d passed, %0d failed", passed, failed);
    if (failed > 0) $fatal(1, "tb_pi_filter failed");
    $finish;
  end

endmodule
