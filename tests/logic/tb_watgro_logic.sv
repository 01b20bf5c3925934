`timescale 1ps/1fs

module tb_watgro_logic #(
  parameter int  INT_WORD    = 20,
  parameter int  FRAC_WORD   = 6554,
  parameter real STAGE       = 80.0,
  parameter real GAIN_ERROR  = 1.0,
  parameter int  FINE_OFFSET = 0
);

  `include "check.svh"

  // 50 MHz reference, dco period from N.f
  localparam real RATIO     = INT_WORD + (2.0 * FRAC_WORD + 1.0) / 131072.0;
  localparam real TREF      = 20000.0;
  localparam real TDCO      = TREF / RATIO;
  localparam real KDCO      = 85.0e3;
  localparam int  FINE_INIT = 512;
  localparam real F_ZERO    = 1.0e12 / TDCO - KDCO * GAIN_ERROR * (FINE_INIT + FINE_OFFSET);
  localparam real LATE_CQ   = 50.0;
  localparam real START_ERROR = 200.0;
  localparam int  CYCLES    = 200;

  // registers as the logic's own calibration would load them at this corner; lms frozen, plain modes only
  localparam int GAIN_PLAIN   = $rtoi(STAGE / TDCO * 65536.0 + 0.5);
  localparam int OFFSET_FIXED = $rtoi((2.0 * TDCO + LATE_CQ) / TDCO * 4096.0 + 0.5);
  localparam int CONTROL      = 12;

  logic       ref_clk = 1'b0, ckv = 1'b0, ckv_late = 1'b0, rst_n = 1'b1;
  logic       sign = 1'b1;
  logic [4:0] lap = '0;
  logic [8:0] ph = 9'b010101010;
  logic [5:0] band;
  logic [9:0] fine;
  logic [4:0] div_mod, mod_late;
  logic [2:0] trim;
  logic       vmode, fixed, realign, tdc_rst, en_dco, en_div, en_out;

  watgro_preset #(
    .INT_WORD     (INT_WORD),
    .FRAC_WORD    (FRAC_WORD),
    .FINE         (FINE_INIT),
    .INTEGRATOR   (FINE_INIT * 64),
    .GAIN_PLAIN   (GAIN_PLAIN),
    .OFFSET_FIXED (OFFSET_FIXED),
    .CONTROL      (CONTROL)
  ) dut (.*);

  // d_cosim output delay
  assign #300 mod_late = div_mod;

  // reference
  initial forever begin
    #(TREF / 2) ref_clk = 1'b0;
    #(TREF / 2) ref_clk = 1'b1;
  end

  // dco, frequency f0 + kdco * fine, with the gain error that the loop does not know
  real dco_next;
  logic dco = 1'b0;

  initial begin
    dco_next = TREF + START_ERROR - INT_WORD * TDCO;
    #(dco_next);
    forever begin
      dco = !dco;
      dco_next += 0.5e12 / (F_ZERO + KDCO * GAIN_ERROR * fine);
      #(dco_next - $realtime);
    end
  end

  // divider: loads the modulus at each output rising edge, ckv_late two dco edges later
  int  count = 1000, modulus = INT_WORD, late_count = -1;
  real phase_tb = 0.0;
  real ckv_time [$];
  real ckv_phase [$];

  always @(posedge dco) begin
    count++;
    if (late_count >= 0) late_count++;
    if (late_count == 2) begin
      ckv_late <= #(LATE_CQ) 1'b1;
      late_count = -1;
    end
    if (count >= modulus) begin
      count = 0;
      ckv_time.push_back($realtime);
      ckv_phase.push_back(phase_tb);
      phase_tb += mod_late - RATIO;
      modulus = mod_late;
      ckv = 1'b1;
      late_count = 0;
    end else if (count == modulus / 2) begin
      ckv = 1'b0;
      ckv_late <= #(LATE_CQ) 1'b0;
    end
  end

  // tdc: ideal slow ring of STAGE ps stages; fixed windows from ref to ckv_late, signed windows (the
  // first few after the release) from the leading edge to the lagging one plus 40 ps
  bit [8:0] nodes;
  int       next_node, laps, window_errors = 0;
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

  real ckv_last = 0.0;
  always @(posedge ckv) ckv_last = $realtime;

  always @(posedge ref_clk) begin
    real start, lead;
    if (tdc_rst) begin
      ring_reset();
      lap = '0;
      ph = nodes;
    end else if (fixed) begin
      start = $realtime;
      lap = 'x;
      ph = 'x;
      @(posedge ckv_late);
      if ($realtime - start > 8000.0) window_errors++;
      ring_run($realtime - start);
      sign = 1'b1;
      lap = 5'(laps);
      ph = nodes;
    end else if (!vmode) begin
      start = $realtime;
      #(TREF / 2 - 1);
      lead = ckv_last > start - TREF / 2 ? start - ckv_last : -1.0;
      if (lead >= 0.0) begin
        sign = 1'b0;
        ring_run(lead + 40.0);
      end else begin
        sign = 1'b1;
        @(posedge ckv);
        ring_run($realtime - start + 40.0);
      end
      lap = 5'(laps);
      ph = nodes;
    end else
      window_errors++;
  end

  // ref edges by the decoder's own count
  real ref_time [0:4095];

  always @(posedge ref_clk) begin
    #1;
    ref_time[dut.logic_top.decoder.ref_count] = $realtime - 1.0;
  end

  function automatic int ckv_at(input int window);
    foreach (ckv_time[k])
      if (ckv_time[k] > ref_time[window] - TREF / 2 && ckv_time[k] < ref_time[window] + TREF / 2)
        return k;
    return -1;
  endfunction

  // residue as the figure defines it: ckv less ref less the applied moduli's phase
  function automatic real residue_at(input int window);
    int k;
    k = ckv_at(window);
    return k < 0 ? 1.0e9 : ckv_time[k] - ref_time[window] - ckv_phase[k] * TDCO;
  endfunction

  function automatic real deviation(input int first, input int last);
    real mean = 0.0, sum = 0.0;
    for (int w = first; w <= last; w++) mean += residue_at(w);
    mean /= (last - first + 1);
    for (int w = first; w <= last; w++) sum += $abs(residue_at(w) - mean);
    return sum / (last - first + 1);
  endfunction

  // each window must subtract the prediction of its own ckv edge
  int  windows = 0, first_window = -1, prediction_errors = 0, mode_errors = 0, clamps = 0;
  real prediction_offset;

  always @(negedge ref_clk) begin
    int window;
    real offset;
    if (dut.logic_top.residue_valid) begin
      window = dut.logic_top.window_ref;
      if (first_window < 0) first_window = window;
      offset = ckv_at(window) < 0 ? 1.0e9 : dut.logic_top.residue_prediction / 131072.0 - ckv_phase[ckv_at(window)];
      if (windows == 0)
        prediction_offset = offset;
      else if ($abs(offset - prediction_offset) > 1.0e-9) prediction_errors++;
      if (dut.logic_top.residue_mode != 2'd2 && windows >= 8) mode_errors++;
      if (dut.logic_top.clamped) clamps++;
      windows++;
    end
  end

  initial begin
    #1000 rst_n = 1'b0;
    #4000 rst_n = 1'b1;
    wait (windows == CYCLES);
    #(TREF);

    $display("first window %0d, deviation over windows %0d to %0d: %.2f ps, last 16: %.2f ps, lock %b",
             first_window, first_window + 100, first_window + 115,
             deviation(first_window + 100, first_window + 115),
             deviation(first_window + CYCLES - 20, first_window + CYCLES - 5), dut.lock);
    check(deviation(first_window + 100, first_window + 115) < 5.0, "deviation under 5 ps within 115 cycles");
    check(deviation(first_window + CYCLES - 20, first_window + CYCLES - 5) < 5.0, "deviation under 5 ps at the end");
    check(prediction_errors == 0, $sformatf("%0d windows subtracted another window's prediction", prediction_errors));
    check(dut.logic_top.mismatches == 0, $sformatf("%0d mismatched pairs", dut.logic_top.mismatches));
    check(mode_errors == 0, $sformatf("%0d windows not in fixed mode", mode_errors));
    check(window_errors == 0, $sformatf("%0d tdc windows out of range", window_errors));
    check(clamps == 0, $sformatf("%0d clamped fine words", clamps));
    check(dut.lock === 1'b1, "lock");

    $display("tb_watgro_logic: %0d passed, %0d failed", passed, failed);
    if (failed > 0) $fatal(1, "tb_watgro_logic failed");
    $finish;
  end

endmodule
