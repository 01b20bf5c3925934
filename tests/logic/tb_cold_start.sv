`timescale 1ps/1fs

module tb_cold_start #(
  parameter int  INT_WORD        = 20,
  parameter int  FRAC_WORD       = 6554,
  parameter real FINE_GAIN_SCALE = 1.0,
  parameter real TOP_HZ          = 1.20e9,
  parameter bit  EXPECT_FAILURE  = 1'b0
);

  `include "check.svh"

  localparam real RATIO     = INT_WORD + (2.0 * FRAC_WORD + 1.0) / 131072.0;
  localparam real TREF      = 20000.0;
  localparam real KDCO      = 85.0e3 * FINE_GAIN_SCALE;
  localparam real BAND_STEP = 0.01;
  localparam real STAGE     = 80.0;
  localparam real LATE_CQ   = 50.0;
  localparam real T_OFF     = 40.0;

  logic        ref_clk = 1'b0, ckv = 1'b0, ckv_late = 1'b0, rst_n = 1'b1;
  logic        sign = 1'b1;
  logic [4:0]  lap = '0;
  logic [8:0]  ph = 9'b010101010;
  logic [4:0]  int_word = 5'(INT_WORD);
  logic [15:0] frac_word = 16'(FRAC_WORD);
  logic [1:0]  mode = 2'd1;
  logic        standby_req = 1'b0, reg_write = 1'b0;
  logic [3:0]  reg_address = '0;
  logic [15:0] reg_data = '0, reg_read_data, integ_q;
  logic [5:0]  band, band_q;
  logic [9:0]  fine, fine_q;
  logic [4:0]  div_mod, mod_late;
  logic [2:0]  trim, trim_q;
  logic        vmode, fixed, realign, tdc_rst, en_dco, en_div, en_out, lock, lol, cfg_error, cal_fail;

  watgro_logic dut (.*);

  assign #300 mod_late = div_mod;

  initial forever begin
    #(TREF / 2) ref_clk = 1'b0;
    #(TREF / 2) ref_clk = 1'b1;
  end

  // dco: each band 1% below the one before, fine gain about the middle code
  function automatic real dco_hz();
    return TOP_HZ * (1.0 - BAND_STEP) ** band + KDCO * (real'(fine) - 512.0);
  endfunction

  real  dco_next;
  logic dco = 1'b0;

  initial begin
    dco_next = 1000.0;
    forever begin
      #(dco_next - $realtime);
      dco = !dco;
      dco_next += 0.5e12 / dco_hz();
    end
  end

  // divider, ckv_late two dco edges after ckv
  int  count = 1000, modulus = INT_WORD, late_count = -1;
  real ckv_time = 0.0;

  always @(posedge dco) begin
    count++;
    if (late_count >= 0) late_count++;
    if (late_count == 2) begin
      ckv_late <= #(LATE_CQ) 1'b1;
      late_count = -1;
    end
    if (count >= modulus) begin
      count = 0;
      modulus = mod_late;
      ckv = 1'b1;
      ckv_time = $realtime;
      late_count = 0;
    end else if (count == modulus / 2) begin
      ckv = 1'b0;
      ckv_late <= #(LATE_CQ) 1'b0;
    end
  end

  // tdc: ideal counted ring of 80 ps stages; fixed windows run from ref to ckv_late, signed windows
  // from the leading edge to the lagging one plus t_off
  bit [8:0] nodes;
  int       next_node, laps, vernier_windows = 0;
  real      ring_phase;

  task automatic ring_reset();
    nodes = 9'b010101010;
    next_node = 0;
    laps = 0;
    ring_phase = 0.0;
  endtask

  task automatic ring_run(input real length);
    int steps;
    steps = $rtoi($floor(ring_phase + length / STAGE)) - $rtoi($floor(ring_phase));
    ring_phase += length / STAGE;
    repeat (steps) begin
      nodes[next_node] = !nodes[next_node];
      if (next_node == 0 && nodes[0]) laps++;
      next_node = (next_node + 1) % 9;
    end
  endtask

  initial ring_reset();

  always @(posedge ref_clk) begin
    real start, lead;
    if (tdc_rst) begin
      ring_reset();
      lap = '0;
      ph = nodes;
    end else if (fixed) begin
      start = $realtime;
      @(posedge ckv_late);
      ring_run($realtime - start);
      sign = 1'b1;
      lap = 5'(laps);
      ph = nodes;
    end else if (!vmode) begin
      // ckv within half a reference period either side
      start = $realtime;
      #(TREF / 2 - 1);
      lead = ckv_time > start - TREF / 2 ? start - ckv_time : -1.0;
      if (lead >= 0.0) begin
        sign = 1'b0;
        ring_run(lead + T_OFF);
      end else begin
        sign = 1'b1;
        @(posedge ckv);
        ring_run($realtime - start + T_OFF);
      end
      lap = 5'(laps);
      ph = nodes;
    end else
      vernier_windows++;
  end

  task automatic write(input logic [3:0] address, input logic [15:0] data);
    @(posedge ref_clk) #1000;
    reg_address = address;
    reg_data    = data;
    reg_write   = 1'b1;
    @(posedge ref_clk) #1000;
    reg_write   = 1'b0;
  endtask

  int  cycles = 0, lock_cycle = -1, lock_losses = 0;
  bit  locked_once = 1'b0;

  always @(posedge ref_clk) begin
    cycles++;
    if (lock && lock_cycle < 0) lock_cycle = cycles;
    if (lock) locked_once = 1'b1;
    if (locked_once && !lock) lock_losses++;
  end

  real expected_gain, best_error;
  int  best_band;

  initial begin
    #1000 rst_n = 1'b0;
    #4000 rst_n = 1'b1;

    // plain modes, tdc gains frozen; written during the bias wait
    repeat (3) @(posedge ref_clk);
    write(4'd0, 16'h000c);

    wait (cycles == 40000 || (lock_cycle > 0 && cycles == lock_cycle + 400) || (cal_fail && EXPECT_FAILURE));
    #(TREF);

    // the band nearest N.f at mid-code, and the fine gain measured to within 3%
    best_error = 1.0e12;
    for (int b = 0; b < 64; b++)
      if ($abs(TOP_HZ * (1.0 - BAND_STEP) ** b - RATIO * 50.0e6) < best_error) begin
        best_error = $abs(TOP_HZ * (1.0 - BAND_STEP) ** b - RATIO * 50.0e6);
        best_band = b;
      end
    expected_gain = KDCO / 50.0e6 * 4096.0 * 512.0;
    $display("band %0d (nearest %0d), fine gain %0d (expected %.0f), proportional %0d, integral %0d, fine %0d, lock at cycle %0d, cal_fail %b step %0d",
             band, best_band, dut.fine_gain, expected_gain, dut.proportional, dut.integral, fine, lock_cycle,
             cal_fail, dut.fail_step);

    if (EXPECT_FAILURE) begin
      check(cal_fail === 1'b1, "calibration failure reported");
      check(lock === 1'b0, "no lock after a failed calibration");
    end else begin
      check(band == best_band || band == best_band + 1 || band == best_band - 1, "band at or next to the nearest");
      check($abs(dut.fine_gain - expected_gain) < 0.03 * expected_gain, "fine gain within 3%");
      check(cal_fail === 1'b0, "no calibration failure");
      check(lock_cycle > 0, "lock");
      check(lock_losses == 0, "lock never falls once set");
      check(vernier_windows == 0, "no Vernier window with Vernier mode off");
    end

    $display("tb_cold_start: %0d passed, %0d failed", passed, failed);
    if (failed > 0) $fatal(1, "tb_cold_start failed");
    $finish;
  end

endmodule
