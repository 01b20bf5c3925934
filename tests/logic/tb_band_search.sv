`timescale 1ps/1fs

module tb_band_search #(
  parameter int  INT_WORD    = 20,
  parameter int  FRAC_WORD   = 6554,
  parameter real TOP_HZ      = 1.38e9,
  parameter real BAND_RATIO  = 0.04,
  parameter real FINE_SPAN   = 0.12,
  parameter int  CYCLE_LIMIT = 30000
);

  `include "check.svh"

  localparam real F_REF       = 50.0e6;
  localparam real TREF        = 1.0e12 / F_REF;
  localparam real RATIO       = INT_WORD + (2.0 * FRAC_WORD + 1.0) / 131072.0;
  localparam real LOCAL_SCALE = 256.0 * 8193.0 / F_REF;

  logic        ref_clk = 1'b0, rst_n = 1'b1, ckv = 1'b0, start = 1'b0, abort = 1'b0;
  logic [4:0]  int_word = 5'(INT_WORD);
  logic [20:0] ratio = {5'(INT_WORD), 16'(FRAC_WORD)};
  logic        busy, done, out_of_range, gain_out_of_range;
  logic        band_load, fine_load, gains_load, fine_gain_load, band_step_load, tdc_load;
  logic [5:0]  band_value;
  logic [9:0]  fine_value, band_step_value;
  logic [8:0]  proportional_value, integral_value;
  logic [15:0] fine_gain_value, gain_plain_value, gain_vernier_value;
  logic signed [15:0] offset_plain_value, offset_vernier_value;

  band_search dut (.ckv_rst_n(rst_n), .*);

  initial forever begin
    #(TREF / 2) ref_clk = 1'b1;
    #(TREF / 2) ref_clk = 1'b0;
  end

  // dco concave in the fine word, its lowest codes about 1.7 times the mean step
  function automatic real dco_hz(input int band, input real code);
    return TOP_HZ * (1.0 - BAND_RATIO) ** band
           * (1.0 + FINE_SPAN * ($sqrt((code + 200.0) / 1224.0) - $sqrt(712.0 / 1224.0)));
  endfunction

  function automatic real slope_hz(input int band, input real code);
    return TOP_HZ * (1.0 - BAND_RATIO) ** band * FINE_SPAN / (2.0 * 1224.0 * $sqrt((code + 200.0) / 1224.0));
  endfunction

  function automatic real lock_code(input int band);
    real root;
    root = (RATIO * F_REF / (TOP_HZ * (1.0 - BAND_RATIO) ** band) - 1.0) / FINE_SPAN + $sqrt(712.0 / 1224.0);
    return root * root * 1224.0 - 200.0;
  endfunction

  real  dco_next;
  logic dco = 1'b0;

  initial begin
    dco_next = 1000.0;
    forever begin
      #(dco_next - $realtime);
      dco = !dco;
      dco_next += 0.5e12 / dco_hz(band_value, fine_value);
    end
  end

  // ckv, the dco divided by the integer word
  int divided = 0;

  always @(posedge dco) begin
    divided = (divided + 1) % INT_WORD;
    if (divided == 0) ckv = 1'b1;
    else if (divided == INT_WORD / 2) ckv = 1'b0;
  end

  // each count as band search reads it, while its codes still hold
  always @(posedge ref_clk)
    if (dut.ready)
      $display("count band %0d fine %0d window %0d cycles %0d", band_value, fine_value, dut.window, dut.cycles);

  int cycles = 0, done_cycle = -1;
  bit band_step_loaded = 1'b0, gains_loaded = 1'b0, fine_gain_loaded = 1'b0;

  always @(posedge ref_clk) begin
    cycles++;
    if (done && done_cycle < 0) done_cycle = cycles;
    if (band_step_load) band_step_loaded = 1'b1;
    if (gains_load) gains_loaded = 1'b1;
    if (fine_gain_load) fine_gain_loaded = 1'b1;
  end

  int  start_cycle, nearest_band;
  real nearest_error, lock, expected_gain;

  initial begin
    #1000 rst_n = 1'b0;
    #(4 * TREF) rst_n = 1'b1;

    repeat (4) @(posedge ref_clk);
    start = 1'b1;
    start_cycle = cycles;
    @(posedge ref_clk);
    start = 1'b0;

    wait (done_cycle >= 0 || out_of_range || gain_out_of_range || cycles - start_cycle >= CYCLE_LIMIT);
    repeat (4) @(posedge ref_clk);

    // the band nearest N.f at mid code, and the lock code and slope in the band loaded
    nearest_error = 1.0e12;
    for (int b = 0; b < 64; b++)
      if ($abs(dco_hz(b, 512.0) - RATIO * F_REF) < nearest_error) begin
        nearest_error = $abs(dco_hz(b, 512.0) - RATIO * F_REF);
        nearest_band = b;
      end
    lock = lock_code(band_value);
    expected_gain = slope_hz(band_value, lock) * LOCAL_SCALE;

    $display("loaded band %0d fine %0d fine_gain %0d proportional %0d integral %0d band_step %0d local_low %0d out_of_range %b gain_out_of_range %b",
             band_value, fine_value, fine_gain_loaded ? int'(fine_gain_value) : -1,
             gains_loaded ? int'(proportional_value) : -1, gains_loaded ? int'(integral_value) : -1,
             band_step_loaded ? int'(band_step_value) : -1, dut.local_low, out_of_range, gain_out_of_range);
    $display("dco nearest_band %0d lock_code %.2f fine_gain_expected %.1f secant %.1f search_cycles %0d",
             nearest_band, lock, expected_gain,
             (dco_hz(band_value, 768.0) - dco_hz(band_value, 256.0)) / 512.0 * LOCAL_SCALE,
             done_cycle < 0 ? -1 : done_cycle - start_cycle);

    check(done_cycle >= 0, "done within the cycle limit");
    check(!out_of_range && !gain_out_of_range, "no flag");
    check(band_value == nearest_band || band_value == nearest_band + 1 || band_value + 1 == nearest_band,
          "band at or next to the nearest");
    check(fine_gain_loaded && $abs(fine_gain_value - expected_gain) <= 0.02 * expected_gain,
          "fine gain within 2% of the local slope");
    check(gains_loaded, "loop gains loaded");

    // The local pair's chord lies below the concave curve, so the fine word lands up to about eight
    // codes above the lock code at the low end of the range.
    check($abs(fine_value - lock) <= 10.0, "fine word within 10 codes of the lock code");

    $display("tb_band_search: %0d passed, %0d failed", passed, failed);
    if (failed > 0) $fatal(1, "tb_band_search failed");
    $finish;
  end

endmodule
