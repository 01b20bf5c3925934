`timescale 1ps/1ps

module tb_tdc_decode;

  int passed = 0, failed = 0;

  task automatic check(input bit condition, input string what);
    if (condition) passed++;
    else begin
      failed++;
      if (failed < 20) $display("FAIL %s", what);
    end
  endtask

  localparam real STAGE        = 80.0;
  localparam real VERNIER      = 10.0;
  localparam real TDCO         = 1000.0;
  localparam real FIXED_OFFSET = 2050.0;
  localparam real T_OFF        = 40.0;
  localparam real PLAIN_ODD    = 15.0;
  localparam real VERNIER_ODD  = 3.0;

  // thresholds in 2^-17 periods, rounded as the decoder rounds them
  localparam int VERNIER_LIMIT = 40.0 / TDCO * 131072.0;
  localparam int FIXED_LOW     = -(FIXED_OFFSET - 200.0) / TDCO * 131072.0;
  localparam int FIXED_HIGH    = (8000.0 - FIXED_OFFSET) / TDCO * 131072.0;

  logic               ref_clk = 1'b0, rst_n = 1'b1, clear = 1'b1, sign = 1'b1;
  logic [4:0]         lap = '0;
  logic [8:0]         ph = '0;
  logic signed [19:0] prediction = '0;
  logic [15:0]        index = '0;

  // one decoder as built (LOCKED = 0) and one locked, which may choose Vernier windows
  logic [1:0]        fixed, vmode, realign, residue_valid, saturated;
  logic [1:0][17:0]  residue_bus;
  logic [1:0][9:0]   sample;
  logic [1:0][15:0]  mismatches;

  for (genvar g = 0; g < 2; g++) begin : decoders
    logic [15:0]        window_ref, window_index;
    logic [1:0]         window_mode;
    logic [4:0]         window_lap;
    logic [8:0]         window_ph;
    logic signed [19:0] window_prediction;

    tdc_decode #(
      .STAGE_PS        (STAGE),
      .VERNIER_PS      (VERNIER),
      .TDCO_PS         (TDCO),
      .FIXED_OFFSET_PS (FIXED_OFFSET),
      .T_OFF_PS        (T_OFF),
      .PLAIN_ODD_PS    (PLAIN_ODD),
      .VERNIER_ODD_PS  (VERNIER_ODD),
      .LOCKED          (g == 1)
    ) dut (
      .ref_clk, .rst_n, .clear, .sign, .lap, .ph, .prediction, .index,
      .fixed (fixed[g]), .vmode (vmode[g]), .realign (realign[g]),
      .residue (residue_bus[g]), .residue_valid (residue_valid[g]), .saturated (saturated[g]),
      .sample (sample[g]), .window_ref, .window_index, .window_mode, .window_lap, .window_ph,
      .window_prediction, .mismatches (mismatches[g])
    );
  end

  initial forever begin
    #10000 ref_clk = 1'b1;
    #10000 ref_clk = 1'b0;
  end

  // behavioural counted ring: n[i+1] follows not n[i], lap counts rising edges of n0
  bit [8:0] nodes;
  int       next_node, laps;

  task automatic ring_reset();
    nodes = 9'b010101010;
    next_node = 0;
    laps = 0;
  endtask

  task automatic ring_step(input int steps);
    repeat (steps) begin
      nodes[next_node] = !nodes[next_node];
      if (next_node == 0 && nodes[0]) laps++;
      next_node = (next_node + 1) % 9;
    end
  endtask

  // expected residue in 2^-12 periods, saturated as in the decoder
  function automatic int expected_residue(input int steps, input bit sign_in, input int mode, input int pred);
    real phase, value;
    int result;
    case (mode)
      2: phase = steps * STAGE - FIXED_OFFSET;
      1: phase = (sign_in ? 1.0 : -1.0) * (steps * VERNIER - T_OFF - VERNIER_ODD);
      default: phase = (sign_in ? 1.0 : -1.0) * (steps * STAGE - T_OFF - PLAIN_ODD);
    endcase
    value = (phase / TDCO - pred / 131072.0) * 4096.0;
    result = $rtoi(value + (value < 0.0 ? -0.5 : 0.5));
    return result > 131071 ? 131071 : result < -131072 ? -131072 : result;
  endfunction

  function automatic int residue(input int g);
    return $signed(residue_bus[g]);
  endfunction

  function automatic int mode_of(input int g);
    return fixed[g] ? 2 : vmode[g] ? 1 : 0;
  endfunction

  // window bookkeeping: a window opens at R_r, is read at F_r, and its residue appears at F_r+1
  int  current_steps, current_sign, current_mode [2], current_pred, captured_pred = 0;
  int  last_steps = -1, last_sign, last_mode [2], last_pred;
  bit  current_valid, last_valid;
  int  history [2][0:4095];
  int  history_size [2];
  int  mode_count [2][3];
  int  realign_count [2];
  int  residue_errors = 0, sample_errors = 0, known = -1;

  function automatic int model_mode(input int g, input int pred);
    longint sum = 0, expected;
    int n;
    n = history_size[g];
    for (int i = n - 18; i < n - 2; i++)
      if (i >= 0) sum += history[g][i];
    expected = pred + ((sum >>> 4) <<< 5);
    if (g == 1 && expected > -VERNIER_LIMIT && expected < VERNIER_LIMIT) return 1;
    if (g == 1 || (expected >= FIXED_LOW && expected <= FIXED_HIGH)) return 2;
    return 0;
  endfunction

  // one reference cycle: the window opens on the rising edge, the ring stops before 3 ns
  task automatic window(input int steps, input bit sign_in, input int next_pred, input int index_step);
    int old_mode [2];
    @(posedge ref_clk);
    for (int g = 0; g < 2; g++) begin
      current_mode[g] = mode_of(g);
      mode_count[g][current_mode[g]]++;
    end
    current_steps = steps;
    current_sign = sign_in;
    current_pred = captured_pred;

    #100;
    lap = 'x;
    ph = 'x;
    #400;
    prediction = 20'(next_pred);
    index = index + 16'(index_step);
    #500;
    for (int g = 0; g < 2; g++)
      if (realign[g] !== 1'b0) realign_count[g] += 1000;
    #2000;
    ring_step(steps);
    lap = 5'(laps);
    ph = nodes;
    sign = sign_in;

    // falling edge: window read, last window's residue out, prediction captured, next mode chosen
    @(negedge ref_clk);
    current_valid = !clear;
    captured_pred = next_pred;
    for (int g = 0; g < 2; g++) old_mode[g] = mode_of(g);
    #1000;

    for (int g = 0; g < 2; g++) begin
      int want;
      if (last_steps >= 0) begin
        want = last_valid ? expected_residue(last_steps, last_sign, last_mode[g], last_pred) : 0;
        if (residue_valid[g] !== last_valid) residue_errors++;
        if (last_valid) begin
          if (residue(g) - want > 1 || want - residue(g) > 1) begin
            residue_errors++;
            if (residue_errors < 10)
              $display("residue %0d, expected %0d (decoder %0d, %0d stages, mode %0d)", residue(g), want, g, last_steps, last_mode[g]);
          end
          if (sample[g] != last_steps % 576) sample_errors++;
          if (saturated[g] !== (want == 131071 || want == -131072)) residue_errors++;
          history[g][history_size[g]] = residue(g);
          history_size[g]++;
          if (known < 0 && g == 0) known = residue(g);
        end
      end
      if (!current_valid) history_size[g] = 0;

      want = clear ? 2 : model_mode(g, next_pred);
      check(mode_of(g) == want, $sformatf("decoder %0d mode %0d, expected %0d at %0t", g, mode_of(g), want, $time));
      check(realign[g] === (!clear && want == 1 && old_mode[g] != 1),
            $sformatf("decoder %0d realign %b", g, realign[g]));
      if (realign[g]) realign_count[g]++;
    end

    last_steps = current_steps;
    last_sign = current_sign;
    last_mode[0] = current_mode[0];
    last_mode[1] = current_mode[1];
    last_pred = current_pred;
    last_valid = current_valid;
  endtask

  task automatic restart();
    clear = 1'b1;
    ring_reset();
    repeat (3) window(0, 1'b1, 0, 1);
    clear = 1'b0;
  endtask

  int steps, pred, seed = 11;

  initial begin

    ring_reset();
    #1000 rst_n = 1'b0;
    #1000 rst_n = 1'b1;
    restart();

    // known answer: 30 stages in fixed mode less 2050 ps is 350 ps, 1433.6 in 2^-12 of 1000 ps
    window(30, 1'b1, 0, 1);
    window(26, 1'b1, 0, 1);
    window(26, 1'b1, 0, 1);
    check(known == 1434, $sformatf("known sample reads %0d, expected 1434", known));

    // random windows across many lap wraps, in whatever mode the decoders choose
    for (int w = 0; w < 3000; w++) begin
      steps = $unsigned($random(seed)) % 201;
      pred = $random(seed) % 131071;
      window(steps, 1'($random(seed)), pred, 1);
    end

    // every ring position once, including n0 just risen, from a fresh reset
    restart();
    for (int w = 0; w < 40; w++) window(w % 18 + 18, 1'b1, 0, 1);

    // near zero the locked decoder switches to Vernier windows after one realignment
    restart();
    window(26, 1'b1, 0, 1);
    for (int w = 0; w < 30; w++) window(4 + w % 2, 1'b1, 0, 1);

    // index skips and repeats count as mismatched pairs
    restart();
    for (int w = 0; w < 4; w++) window(26, 1'b1, 0, 1);
    for (int g = 0; g < 2; g++) check(mismatches[g] == 0, $sformatf("decoder %0d mismatches %0d before the skip", g, mismatches[g]));
    window(26, 1'b1, 0, 2);
    window(26, 1'b1, 0, 0);
    for (int w = 0; w < 4; w++) window(26, 1'b1, 0, 1);
    for (int g = 0; g < 2; g++) check(mismatches[g] == 2, $sformatf("decoder %0d mismatches %0d, expected 2", g, mismatches[g]));

    // a 40 ns window saturates the residue
    window(500, 1'b1, 0, 1);
    window(26, 1'b1, 0, 1);
    window(26, 1'b1, 0, 1);

    $display("windows by mode (signed, Vernier, fixed): decoder 0 %0d %0d %0d, decoder 1 %0d %0d %0d",
             mode_count[0][0], mode_count[0][1], mode_count[0][2], mode_count[1][0], mode_count[1][1], mode_count[1][2]);
    check(residue_errors == 0, $sformatf("%0d residue errors", residue_errors));
    check(sample_errors == 0, $sformatf("%0d sample errors", sample_errors));
    check(mode_count[0][0] > 100 && mode_count[0][2] > 100 && mode_count[0][1] == 0,
          $sformatf("decoder 0 windows by mode: %0d signed, %0d Vernier, %0d fixed", mode_count[0][0], mode_count[0][1], mode_count[0][2]));
    check(mode_count[1][1] > 20 && mode_count[1][0] == 0,
          $sformatf("decoder 1 windows by mode: %0d signed, %0d Vernier, %0d fixed", mode_count[1][0], mode_count[1][1], mode_count[1][2]));
    check(realign_count[0] == 0 && realign_count[1] >= 1 && realign_count[1] < 1000,
          $sformatf("realign pulses %0d and %0d", realign_count[0], realign_count[1]));

    $display("tb_tdc_decode: %0d passed, %0d failed", passed, failed);
    if (failed > 0) $fatal(1, "tb_tdc_decode failed");
    $finish;
  end

endmodule
