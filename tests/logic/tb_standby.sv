`timescale 1ps/1fs

module tb_standby #(
  parameter int  DRIFT_PPM  = 2000,
  parameter bit  NEW_WORD   = 1'b0
);

  `include "check.svh"

  localparam int  INT_WORD  = 20;
  localparam int  FRAC_WORD = 6554;
  localparam real RATIO     = INT_WORD + (2.0 * FRAC_WORD + 1.0) / 131072.0;
  localparam real TREF      = 20000.0;
  localparam real TDCO      = TREF / RATIO;
  localparam real KDCO      = 85.0e3;
  localparam real STAGE     = 80.0;
  localparam real LATE_CQ   = 50.0;
  localparam int  BAND      = 32;
  localparam real BAND_STEP = 0.01;
  localparam real F_BAND    = 1.0e12 / TDCO;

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

  // dco at N.f for band 32 and fine 512, 1% a band, drifting while asleep; it stops when disabled
  real drift = 0.0;

  function automatic real dco_hz();
    return F_BAND * (1.0 + drift) * (1.0 - BAND_STEP) ** (int'(band) - BAND) + KDCO * (real'(fine) - 512.0);
  endfunction

  logic dco = 1'b0;

  initial forever begin
    wait (en_dco);
    #(0.5e12 / dco_hz());
    if (en_dco) dco = !dco;
  end

  // divider, released on en_div
  int  count = 1000, modulus = INT_WORD, late_count = -1;
  real ckv_time = 0.0;

  always @(posedge dco) begin
    if (!en_div) begin
      count = 1000;
      late_count = -1;
    end else begin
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
  end

  // tdc: ideal counted ring; fixed windows from ref to ckv_late (one with no ckv_late within 9 ns reads
  // as 9 ns), signed windows from the leading edge to the lagging one plus 40 ps
  bit [8:0] nodes;
  int       next_node, laps, other_windows = 0;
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
      fork
        @(posedge ckv_late);
        #9000;
      join_any
      disable fork;
      ring_run($realtime - start);
      sign = 1'b1;
      lap = 5'(laps);
      ph = nodes;
    end else if (!vmode) begin
      start = $realtime;
      #(TREF / 2 - 1);
      lead = ckv_time > start - TREF / 2 ? start - ckv_time : -TREF;
      if (lead >= 0.0) begin
        sign = 1'b0;
        ring_run(lead + 40.0);
      end else if (lead > -TREF / 2) begin
        sign = 1'b1;
        ring_run(40.0 - lead);
      end else begin
        sign = 1'b1;
        fork
          @(posedge ckv);
          #(TREF / 2 - 2000);
        join_any
        disable fork;
        ring_run($realtime - start + 40.0);
      end
      lap = 5'(laps);
      ph = nodes;
    end else
      other_windows++;
  end

  task automatic write(input logic [3:0] address, input logic [15:0] data);
    @(posedge ref_clk) #1000;
    reg_address = address;
    reg_data    = data;
    reg_write   = 1'b1;
    @(posedge ref_clk) #1000;
    reg_write   = 1'b0;
  endtask

  // relock: the 16-window mean residue inside 30 ps, and staying there for 16 more windows
  localparam int MEAN_LIMIT = $rtoi(30.0 / TDCO * 4096.0 * 16.0);

  int  cycles = 0, lock_cycle = -1, wake_cycle = -1, relock_cycle = -1, settle_cycle = -1, inside_count = 0;
  int  out_during_standby = 0;
  bit  asleep = 1'b0, searched = 1'b0;

  always @(posedge ref_clk) begin
    cycles++;
    if (asleep && en_out) out_during_standby++;
    if (wake_cycle > 0 && dut.search_busy) searched = 1'b1;
    if (wake_cycle > 0 && lock && relock_cycle < 0) relock_cycle = cycles;
    if (wake_cycle > 0 && dut.residue_valid && dut.state == 4'd3) begin
      inside_count = (dut.residue_sum < MEAN_LIMIT && dut.residue_sum > -MEAN_LIMIT) ? inside_count + 1 : 0;
      if (inside_count == 17 && settle_cycle < 0) settle_cycle = cycles - 16;
    end
  end

  int integrator_before;

  initial begin
    #1000 rst_n = 1'b0;
    #4000 rst_n = 1'b1;

    // preset codes (band 32, fine 512, plain modes, tdc gains frozen), then close
    repeat (3) @(posedge ref_clk);
    write(4'd1, 16'(BAND) | (16'd4 << 8));
    write(4'd7, 16'($rtoi(STAGE / TDCO * 65536.0 + 0.5)));
    write(4'd9, 16'($rtoi((2.0 * TDCO + LATE_CQ) / TDCO * 4096.0 + 0.5)));
    write(4'd15, 16'($rtoi(BAND_STEP * F_BAND / KDCO + 0.5)));
    write(4'd0, 16'h000d);

    wait (lock);
    lock_cycle = cycles;
    repeat (100) @(posedge ref_clk);
    check(lol === 1'b0 && cal_fail === 1'b0, "locked before standby");

    // sleep for 4 us while the dco drifts
    standby_req = 1'b1;
    repeat (4) @(posedge ref_clk);
    asleep = 1'b1;
    repeat (6) @(posedge ref_clk);
    integrator_before = integ_q;
    check(en_out === 1'b0 && en_div === 1'b0 && en_dco === 1'b0 && tdc_rst === 1'b1, "outputs, divider, dco and tdc stopped");
    check(lock === 1'b0, "lock low while asleep");
    drift = DRIFT_PPM * 1.0e-6;
    if (NEW_WORD) frac_word = 16'(FRAC_WORD + 3277);
    repeat (190) @(posedge ref_clk);
    check(band === 6'(BAND) && integ_q === 16'(integrator_before), "codes held while asleep");

    standby_req = 1'b0;
    asleep = 1'b0;
    wake_cycle = cycles;
    wait (lock || cycles > wake_cycle + (NEW_WORD ? 30000 : 3000));
    repeat (20) @(posedge ref_clk);

    $display("lock at %0d, wake at %0d, mean inside 30 ps from %0d (%0d cycles), lock again at %0d, integrator %0d before, %0d after, band %0d, lol %b",
             lock_cycle, wake_cycle, settle_cycle, settle_cycle - wake_cycle, relock_cycle, integrator_before, integ_q,
             band, lol);
    check(out_during_standby == 0, "clock gated while asleep");
    check(relock_cycle > 0, "relock");
    check(lol === 1'b0, "no loss of lock across the wake");
    check(cal_fail === 1'b0, "no calibration failure");
    if (NEW_WORD)
      check(searched, "a word accepted while asleep ran band search");
    else begin
      // a faster dco needs a lower word, which the preload must have started
      check(DRIFT_PPM > 0 ? integ_q < integrator_before : integ_q > integrator_before, "integrator moved against the drift");
      check(settle_cycle > 0 && settle_cycle - wake_cycle <= 100, "mean residue inside 30 ps within 2 us of the wake");
    end

    $display("tb_standby: %0d passed, %0d failed", passed, failed);
    if (failed > 0) $fatal(1, "tb_standby failed");
    $finish;
  end

endmodule
