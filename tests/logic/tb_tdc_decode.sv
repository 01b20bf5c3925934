`timescale 1ps/1ps

module tb_tdc_decode;

  `include "check.svh"

  // 20 ns / 20.1 periods; gains and offsets in the register formats
  localparam int RATIO        = 20 * 65536 + 6554;
  localparam int GAIN_PLAIN   = 5269;
  localparam int GAIN_VERNIER = 659;
  localparam int OFFSET_FIXED = 8398;
  localparam int OFFSET_PLAIN = 165;
  localparam int OFFSET_VERNIER = -8;

  logic               ref_clk = 1'b0, rst_n = 1'b1, clear = 1'b1, sign = 1'b1, locked = 1'b0;
  logic               zero_measured = 1'b1, measure_only;
  int                 signed_windows, vernier_windows, skipped, position;
  logic               previous_signed, consecutive;
  logic [4:0]         lap = '0;
  logic [8:0]         ph = 9'b010101010;
  logic signed [19:0] prediction = '0;
  logic [15:0]        index = '0;

  logic               fixed, vmode, realign, negative, vernier, window_valid, flagged, residue_valid, saturated;
  logic               residue_negative;
  logic [9:0]         count, sample, window_sample;
  logic signed [10:0] count_signed;
  logic signed [21:0] bias_plus_next, bias_minus_next, residue_sum;
  logic signed [17:0] residue;
  logic signed [19:0] residue_prediction;
  logic [1:0]         residue_mode;
  logic [15:0]        window_ref, window_index, mismatches;
  logic [4:0]         window_lap;
  logic [8:0]         window_ph;

  tdc_decode dut (
    .ref_clk, .rst_n, .clear, .locked, .settled (locked), .plain_only (1'b0), .zero_measured, .ratio (21'(RATIO)),
    .gain_plain (16'(GAIN_PLAIN)), .gain_vernier (16'(GAIN_VERNIER)), .offset_fixed (16'(OFFSET_FIXED)),
    .offset_plain (16'(OFFSET_PLAIN)), .offset_vernier (16'(OFFSET_VERNIER)),
    .sign, .lap, .ph, .prediction, .index, .fixed, .vmode, .realign, .count, .count_signed, .negative, .vernier,
    .measure_only,
    .window_valid, .flagged, .bias_plus_next, .bias_minus_next, .residue, .residue_valid, .saturated,
    .residue_sum, .residue_prediction, .residue_negative, .residue_mode, .sample, .window_sample, .window_ref,
    .window_index, .window_lap, .window_ph, .mismatches
  );

  initial forever begin
    #10000 ref_clk = !ref_clk;
    index = index + (ref_clk ? 16'd1 : 16'd0);
  end

  // tdc outputs for a ring position
  function automatic logic [13:0] pattern(input int position);
    int lap_count, stage;
    logic [8:0] wave;
    lap_count = position / 18;
    stage = position % 18;
    if (stage != 0) lap_count++;
    wave = stage <= 9 ? 9'((1 << stage) - 1) : 9'h1ff ^ 9'((1 << (stage - 9)) - 1);
    return {5'(lap_count), wave ^ 9'b010101010};
  endfunction

  // present a window on the falling edge that reads it
  task automatic window(input int position, input bit window_sign);
    @(posedge ref_clk) #2000;
    {lap, ph} = pattern(position);
    sign = window_sign;
    @(negedge ref_clk) #1000;
  endtask

  initial begin
    #1000 rst_n = 1'b0;
    #1000 rst_n = 1'b1;
    repeat (3) @(negedge ref_clk);
    check(fixed === 1'b1 && vmode === 1'b0, "fixed mode while the tdc is cleared");
    clear = 1'b0;
    repeat (3) @(negedge ref_clk);
    check(fixed === 1'b0 && vmode === 1'b0, "signed windows first after the release");
    repeat (6) @(negedge ref_clk);
    check(fixed === 1'b1, "fixed mode once a residue has been read");

    // forward counts, across the counter's wrap
    window(10, 1'b1);
    window(36, 1'b1);
    check(count === 10'd26, $sformatf("26 stages read as %0d", count));
    window(570, 1'b1);
    window(8, 1'b1);
    check(count === 10'd14, $sformatf("14 stages across the wrap read as %0d", count));
    window(8, 1'b1);
    check(count === 10'd0, "a window of no stage");

    // residue two cycles later: 26 stages against the fixed offset and a zero prediction
    window(34, 1'b1);
    repeat (2) @(negedge ref_clk);
    #1000;
    check(residue_valid && residue == (26 * GAIN_PLAIN * 2 - OFFSET_FIXED * 32 + 16) >>> 5,
          $sformatf("residue %0d of 26 stages in fixed mode", residue));

    // a negative signed window subtracts its count and adds its offset
    force dut.mode_q = 2'd0;
    window(44, 1'b0);
    check(count_signed === -11'sd10, $sformatf("a negative window of 10 stages counts %0d", count_signed));
    release dut.mode_q;

    // a prediction far outside the fixed mode's range asks for a signed window
    force dut.residue_sum = '0;
    force dut.residue = '0;
    prediction = -20'sd300000;
    repeat (3) @(negedge ref_clk);
    check(fixed === 1'b0 && vmode === 1'b0, "signed mode for a prediction before the fixed range");
    prediction = 20'sd1000;
    repeat (3) @(negedge ref_clk);
    check(fixed === 1'b1, "fixed mode back for a small prediction before lock");
    release dut.residue_sum;
    release dut.residue;

    // once locked, Vernier mode inside 25 ps, with a realign pulse before its first window
    locked = 1'b1;
    repeat (20) window(34, 1'b1);
    prediction = '0;
    force dut.residue_sum = '0;
    @(negedge ref_clk) #100;
    check(vmode === 1'b1 && fixed === 1'b0, "Vernier mode once locked inside the window");
    check(realign === 1'b1, "realign after the falling edge before the first Vernier window");
    @(posedge ref_clk) #100;
    check(realign === 1'b0, "realign ends on the rising edge");

    // Vernier windows read from ref whatever the sign input. The window just opened reads no stage
    // and is flagged, which makes the one after next plain; four windows on, they are steady.
    position = 34;
    repeat (4) begin
      position += 14;
      window(position, 1'b0);
    end
    check(vernier === 1'b1 && !flagged && count === 10'd14 && !negative && count_signed === 11'sd14,
          $sformatf("steady Vernier window: mode %b, flagged %b, count %0d, signed %0d", vernier, flagged,
                    count, count_signed));
    position += 19;
    window(position, 1'b0);
    check(vernier === 1'b1 && !flagged, "a catch-up at the ninth pair is not flagged");

    // about -15 ps with t_v of 4.4 steps of 10 ps catches up at pair 2: 12 stages against a zero of 14.375
    position += 12;
    window(position, 1'b0);
    check(vernier === 1'b1 && !flagged && count === 10'd12 && !negative && count_signed === 11'sd12,
          $sformatf("negative Vernier window: mode %b, flagged %b, count %0d, signed %0d", vernier, flagged,
                    count, count_signed));
    repeat (2) begin
      position += 14;
      window(position, 1'b1);
    end
    check(residue_valid && residue == (12 * GAIN_VERNIER * 2 - ((GAIN_VERNIER * 230 + 128) / 256 + OFFSET_VERNIER) * 32 + 16) >>> 5
          && residue == -18'sd90 && !residue_negative,
          $sformatf("residue %0d of the negative Vernier window, negative %b", residue, residue_negative));
    check(residue > -18'sd103 && residue < -18'sd61, $sformatf("negative Vernier window reads %0d, not -15 to -25 ps", residue));

    // a catch-up at the first pair, which reads one stage, is flagged: no residue, and the window after next is plain
    position += 11;
    window(position, 1'b1);
    check(vernier === 1'b1 && flagged === 1'b1, $sformatf("first pair: mode %b, flagged %b", vernier, flagged));
    position += 14;
    window(position, 1'b1);
    check(vernier === 1'b1 && !flagged && count === 10'd14, "the window after a flagged one counts from it");
    position += 14;
    window(position, 1'b1);
    check(vernier === 1'b0 && !residue_valid, $sformatf("after the first pair: mode %b, residue valid %b",
                                                        vernier, residue_valid));

    // and so is one that the lap does not catch
    position += 14;
    window(position, 1'b1);
    check(vernier === 1'b1, "Vernier mode again after the plain window");
    position += 20;
    window(position, 1'b1);
    check(vernier === 1'b1 && flagged === 1'b1, $sformatf("past a lap: mode %b, flagged %b", vernier, flagged));
    repeat (2) begin
      position += 14;
      window(position, 1'b1);
    end
    check(vernier === 1'b0 && !residue_valid, $sformatf("after a lap: mode %b, residue valid %b",
                                                        vernier, residue_valid));
    release dut.residue_sum;

    // until the fixed offset is measured, every other window within 320 ps of zero is a signed window
    // that the filter skips, and no Vernier window opens
    zero_measured = 1'b0;
    prediction = 20'sd20000;
    force dut.residue_sum = '0;
    begin
      signed_windows = 0;
      vernier_windows = 0;
      skipped = 0;
      previous_signed = 1'b0;
      consecutive = 1'b0;
      for (int k = 0; k < 8; k++) begin
        window(40 + 3 * k, 1'b1);
        #100;
        if (vmode) vernier_windows++;
        if (!vmode && !fixed) begin
          signed_windows++;
          if (previous_signed) consecutive = 1'b1;
        end
        previous_signed = !vmode && !fixed;
        if (measure_only) skipped++;
      end
      check(signed_windows == 4 && !consecutive && vernier_windows == 0,
            $sformatf("%0d signed windows of 8 near zero, consecutive %b, %0d Vernier", signed_windows,
                      consecutive, vernier_windows));
      check(skipped == 4, $sformatf("the filter skips %0d of the 8 windows", skipped));
    end
    prediction = 20'sd60000;
    repeat (2) @(negedge ref_clk);
    #100;
    check(fixed === 1'b1, "fixed mode beyond 320 ps");
    release dut.residue_sum;

    $display("tb_tdc_decode: %0d passed, %0d failed", passed, failed);
    if (failed > 0) $fatal(1, "tb_tdc_decode failed");
    $finish;
  end

endmodule
