`timescale 1ps/1ps

module tdc_decode (
  input  logic               ref_clk,
  input  logic               rst_n,
  input  logic               clear,
  input  logic               locked,
  input  logic               settled,
  input  logic               plain_only,
  input  logic               zero_measured,
  input  logic [20:0]        ratio,
  input  logic [15:0]        gain_plain,
  input  logic [15:0]        gain_vernier,
  input  logic signed [15:0] offset_fixed,
  input  logic signed [15:0] offset_plain,
  input  logic signed [15:0] offset_vernier,
  input  logic               sign,
  input  logic [4:0]         lap,
  input  logic [8:0]         ph,
  input  logic signed [19:0] prediction,
  input  logic [15:0]        index,
  output logic               fixed,
  output logic               vmode,
  output logic               realign,
  output logic [9:0]         count,
  output logic signed [10:0] count_signed,
  output logic               negative,
  output logic               vernier,
  output logic               measure_only,
  output logic               window_valid,
  output logic               flagged,
  output logic signed [21:0] bias_plus_next,
  output logic signed [21:0] bias_minus_next,
  output logic signed [17:0] residue,
  output logic               residue_valid,
  output logic               saturated,
  output logic signed [21:0] residue_sum,
  output logic signed [19:0] residue_prediction,
  output logic               residue_negative,
  output logic [1:0]         residue_mode,
  output logic [9:0]         sample,
  output logic [9:0]         window_sample,
  output logic [15:0]        window_ref,
  output logic [15:0]        window_index,
  output logic [4:0]         window_lap,
  output logic [8:0]         window_ph,
  output logic [15:0]        mismatches
);

  `include "carry_save.svh"

  localparam logic [1:0] MODE_SIGNED  = 2'd0;
  localparam logic [1:0] MODE_VERNIER = 2'd1;
  localparam logic [1:0] MODE_FIXED   = 2'd2;
  localparam logic [1:0] MODE_ZERO    = 2'd3;

  // mode thresholds in 2^-17 dco periods, from N.f in 2^-16 (25 ps, 320 ps, 200 ps and 8 ns at 20 ns / N.f)
  logic [31:0]        ratio_wide;

  function automatic logic [15:0][47:0] ratio_times(input logic [15:0] factor);
    for (int j = 0; j < 16; j++)
      ratio_times[j] = factor[j] ? 48'(ratio) << j : 48'd0;
  endfunction
  logic signed [31:0] vernier_limit, zero_limit, fixed_low, fixed_high;

  assign ratio_wide = 32'(ratio);

  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      vernier_limit <= '0;
      zero_limit    <= '0;
      fixed_low     <= '0;
      fixed_high    <= '0;
    end else begin
      vernier_limit <= $signed(32'(sum16_48(ratio_times(16'd164)) >> 16));
      zero_limit    <= $signed(32'(sum16_48(ratio_times(16'd262)) >> 16)) <<< 3;
      fixed_low     <= $signed(32'(sum16_48(ratio_times(16'd1311)) >> 16)) - (32'(offset_fixed) <<< 5);
      fixed_high    <= $signed(32'(sum16_48(ratio_times(16'd52429)) >> 16)) - (32'(offset_fixed) <<< 5);
    end

  // A Vernier window starts the slow ring on ref and the fast ring t_v after ckv, and stops both rings ten
  // stages past the catch-up pair, so a zero input reads the kill reach plus t_v. Its zero is that many
  // stages at the Vernier gain plus OFFSET_VERNIER; t_v is made of ring cells, so it follows the gain
  // through the LMS and the trim.
  localparam int KILL_STAGES = 10;
  localparam int LEAD_SIXTEENTHS = 70;  // t_v, 4.375 stages

  // catch-up pairs a lap; the rings start together at the earliest, and a catch-up at the first pair reads one
  localparam int LAP_PAIRS  = 9;
  localparam int FIRST_PAIR = 1;

  logic signed [19:0] zero_sum;
  logic signed [15:0] vernier_zero;

  assign zero_sum = $signed(20'((24'(gain_vernier) * 24'(16 * KILL_STAGES + LEAD_SIXTEENTHS) + 24'd128) >> 8))
                  + 20'(offset_vernier);

  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n)
      vernier_zero <= '0;
    else
      vernier_zero <= zero_sum > 20'sd32767 ? 16'sd32767 : zero_sum[15:0];

  // prediction pipeline: captured two windows ahead, then one window ahead
  logic signed [19:0] prediction_ahead, prediction_next, prediction_q;
  logic [15:0]        index_ahead, index_next, index_q, ref_count, ref_q;
  logic               have_index;

  // mode of the window after next, from the captured copy and the 16-window mean residue
  logic signed [31:0] expected;
  logic               vernier_ok, zero_ok, fixed_ok, zero_window;
  logic [1:0]         mode_next;

  // Until the fixed offset has been measured, a window that lies within 320 ps of the loop's zero is
  // a signed plain window (MODE_ZERO) instead of a Vernier window. The fixed decode carries the plain
  // gain's error times two dco periods, which would open the first Vernier windows that far off,
  // while a signed window reads a phase this small to a few picoseconds. The filter skips such a
  // window, so the loop holds the fixed zero while it is measured against the true one, and at most
  // every other window is one, so the loop never runs open.

  // The fixed window is chosen from the latest residue, locked or not, because a phase that slews
  // runs ahead of the mean and a fixed window that misses ckv_late saturates. The first windows after
  // the tdc's release are signed, since no residue has been read yet.
  logic signed [31:0] expected_latest;
  logic [2:0]         fresh;

  assign expected        = 32'(prediction_ahead) + (32'(residue_sum >>> 4) <<< 5);
  assign expected_latest = 32'(prediction_ahead) + (32'(residue) <<< 5);
  // a flagged Vernier window makes the next window that can still be chosen a plain one
  assign vernier_ok = locked && !plain_only && zero_measured && !flagged
                   && expected > -vernier_limit && expected < vernier_limit;
  assign zero_ok    = settled && !plain_only && !zero_measured && !zero_window
                   && expected > -zero_limit && expected < zero_limit;
  assign fixed_ok   = fresh == '0 && expected_latest >= fixed_low && expected_latest <= fixed_high;
  assign mode_next  = vernier_ok ? MODE_VERNIER : zero_ok ? MODE_ZERO : fixed_ok ? MODE_FIXED : MODE_SIGNED;

  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n)           fresh <= '1;
    else if (clear)       fresh <= '1;
    else if (fresh != '0) fresh <= fresh - 3'd1;

  // Bias of the next window for each sign, in 2^-17 dco periods, registered with that window's mode
  // so that the filter scales a register. The sums for every mode are formed before the mode is known.
  // A Vernier window has no sign, so its bias is the plus one.
  logic signed [21:0] bias_plus_early, bias_minus_early;
  logic signed [21:0] plus_fixed, plus_plain, plus_vernier, minus_fixed, minus_plain;

  assign plus_fixed      = 22'(prediction_ahead) + (22'(offset_fixed) <<< 5);
  assign plus_plain      = 22'(prediction_ahead) + (22'(offset_plain) <<< 5);
  assign plus_vernier    = 22'(prediction_ahead) + (22'(vernier_zero) <<< 5);
  assign minus_fixed     = 22'(prediction_ahead) - (22'(offset_fixed) <<< 5);
  assign minus_plain     = 22'(prediction_ahead) - (22'(offset_plain) <<< 5);
  assign bias_plus_next  = bias_plus_early;
  assign bias_minus_next = bias_minus_early;

  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      bias_plus_early  <= '0;
      bias_minus_early <= '0;
    end else begin
      bias_plus_early  <= clear || mode_next == MODE_FIXED ? plus_fixed
                        : mode_next == MODE_VERNIER ? plus_vernier : plus_plain;
      bias_minus_early <= clear || mode_next == MODE_FIXED ? minus_fixed : minus_plain;
    end

  // The realign pulse runs from the falling edge to the next rising edge of ref. Its tail can overlap
  // the ckv edge of a Vernier window whose ckv comes before ref, which is safe only if the tdc acts on
  // its rising edge.
  logic realign_set, realign_clear;
  assign realign = realign_set ^ realign_clear;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) realign_clear <= 1'b0;
    else        realign_clear <= realign_set;

  // window registers
  logic               sign_q, valid_q;
  logic [4:0]         lap_q;
  logic [8:0]         ph_q;
  logic [1:0]         mode_q;
  logic signed [21:0] bias_plus, bias_minus;
  logic signed [10:0] previous_negated, previous_wrapped, previous_position, previous_unwrapped;
  logic               previous_valid;

  // Ring position as 18 lap + t, t from a table of the phase pattern (0, or the stage less 18, since a
  // stage past n0's rise belongs to the lap before). The table keeps the popcount rule of the first
  // decode, so a bubble moves the position by one stage. Positions run from -17 to 558, one lap of
  // 576 counts, so one correction of 576 wraps every window.
  function automatic logic [3071:0] offset_table();
    logic [8:0] wave;
    int         ones, stage;
    offset_table = '0;
    for (int pattern = 0; pattern < 512; pattern++) begin
      wave  = 9'(pattern) ^ 9'b010101010;
      ones  = $countones(wave);
      stage = wave == '0 ? 0 : wave[0] ? ones : 18 - ones;
      offset_table[pattern * 6 +: 6] = stage == 0 ? 6'd0 : 6'(stage - 18);
    end
  endfunction

  localparam logic [3071:0] OFFSETS = offset_table();

  logic signed [5:0]  offset_stage;
  logic signed [10:0] position, forward, forward_wrapped, backward, backward_wrapped;
  logic [15:0][47:0]  position_rows, forward_rows, wrapped_rows, backward_rows, backward_wrapped_rows;

  // The count and its negation are formed side by side, so the sign of the window costs no adder.
  assign offset_stage = OFFSETS[ph_q * 6 +: 6];

  // rows listed from the last
  assign position_rows         = {624'd0, 48'(offset_stage), 48'(lap_q) << 1, 48'(lap_q) << 4};
  assign forward_rows          = {576'd0, 48'(previous_negated), 48'(offset_stage), 48'(lap_q) << 1,
                                  48'(lap_q) << 4};
  assign wrapped_rows          = {576'd0, 48'(previous_wrapped), 48'(offset_stage), 48'(lap_q) << 1,
                                  48'(lap_q) << 4};
  // minus the position: complements with their ones in a row of their own
  assign backward_rows         = {528'd0, 48'(previous_position), 48'd3, ~48'(offset_stage),
                                  ~(48'(lap_q) << 1), ~(48'(lap_q) << 4)};
  assign backward_wrapped_rows = {528'd0, 48'(previous_unwrapped), 48'd3, ~48'(offset_stage),
                                  ~(48'(lap_q) << 1), ~(48'(lap_q) << 4)};
  assign position              = 11'(sum16_48(position_rows));
  assign forward               = 11'(sum16_48(forward_rows));
  assign forward_wrapped       = 11'(sum16_48(wrapped_rows));
  assign backward              = 11'(sum16_48(backward_rows));
  assign backward_wrapped      = 11'(sum16_48(backward_wrapped_rows));

  assign count            = forward[10] ? forward_wrapped[9:0] : forward[9:0];
  assign count_signed     = !negative ? (forward[10] ? forward_wrapped : forward)
                                      : (forward[10] ? backward_wrapped : backward);

  // only a signed plain window takes the arbiter's sign
  assign negative     = (mode_q == MODE_SIGNED || mode_q == MODE_ZERO) && !sign_q;
  assign vernier      = mode_q == MODE_VERNIER;
  assign measure_only = mode_q == MODE_ZERO;

  // a catch-up at the first pair or past a lap; the filter, the LMS and the mean skip the window
  assign flagged      = vernier && (count <= 10'(KILL_STAGES + FIRST_PAIR) || count > 10'(KILL_STAGES + LAP_PAIRS));
  assign window_valid = valid_q && previous_valid && !flagged;

  // the residue takes a cycle of its own, from the registered count
  logic [15:0]        gain_q;
  logic signed [21:0] bias_q;
  logic               negative_q, residue_pending;
  logic signed [10:0] count_q;
  logic signed [19:0] prediction_r;
  logic [1:0]         mode_r;
  logic [15:0]        ref_r, index_r;
  logic [4:0]         lap_r;
  logic [8:0]         ph_r;
  logic signed [31:0] error_q17;
  logic signed [26:0] error_q12;

  // the count's sign bit weighs -2^10, so its row is complemented with a one added
  logic [15:0][47:0] error_rows;

  assign error_rows = {48'd0, 48'd0, 48'd0, 48'd17 + 48'(count_q[10]), ~48'(bias_q),
                       count_q[10] ? ~(48'(gain_q) << 11) : 48'd0,
                       count_q[9] ? 48'(gain_q) << 10 : 48'd0, count_q[8] ? 48'(gain_q) << 9 : 48'd0,
                       count_q[7] ? 48'(gain_q) << 8 : 48'd0, count_q[6] ? 48'(gain_q) << 7 : 48'd0,
                       count_q[5] ? 48'(gain_q) << 6 : 48'd0, count_q[4] ? 48'(gain_q) << 5 : 48'd0,
                       count_q[3] ? 48'(gain_q) << 4 : 48'd0, count_q[2] ? 48'(gain_q) << 3 : 48'd0,
                       count_q[1] ? 48'(gain_q) << 2 : 48'd0, count_q[0] ? 48'(gain_q) << 1 : 48'd0};
  assign error_q17  = $signed(32'(sum16_48(error_rows)));
  assign error_q12 = 27'(error_q17 >>> 5);

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      sign_q             <= 1'b0;
      valid_q            <= 1'b0;
      lap_q              <= '0;
      ph_q               <= 9'b010101010;
      mode_q             <= MODE_FIXED;
      bias_plus          <= '0;
      bias_minus         <= '0;
      previous_negated   <= '0;
      previous_wrapped   <= 11'sd576;
      previous_position  <= '0;
      previous_unwrapped <= -11'sd576;
      previous_valid     <= 1'b0;
      residue_pending    <= 1'b0;
      count_q            <= '0;
      gain_q             <= '0;
      bias_q             <= '0;
      negative_q         <= 1'b0;
      prediction_r       <= '0;
      mode_r             <= MODE_FIXED;
      ref_r              <= '0;
      index_r            <= '0;
      lap_r              <= '0;
      ph_r               <= '0;
      window_sample      <= '0;
      prediction_ahead   <= '0;
      prediction_next    <= '0;
      prediction_q       <= '0;
      index_ahead        <= '0;
      index_next         <= '0;
      index_q            <= '0;
      ref_count          <= '0;
      ref_q              <= '0;
      fixed              <= 1'b1;
      vmode              <= 1'b0;
      zero_window        <= 1'b0;
      realign_set        <= 1'b0;
      residue            <= '0;
      residue_valid      <= 1'b0;
      saturated          <= 1'b0;
      residue_prediction <= '0;
      residue_negative   <= 1'b0;
      residue_mode       <= MODE_FIXED;
      sample             <= '0;
      window_ref         <= '0;
      window_index       <= '0;
      window_lap         <= '0;
      window_ph          <= '0;
      have_index         <= 1'b0;
      mismatches         <= '0;
    end else begin
      // window read one cycle ago
      previous_negated   <= -position;
      previous_wrapped   <= 11'sd576 - position;
      previous_position  <= position;
      previous_unwrapped <= position - 11'sd576;
      previous_valid   <= valid_q;
      residue_pending  <= window_valid;
      sample           <= count;
      count_q          <= count_signed;
      gain_q           <= vernier ? gain_vernier : gain_plain;
      bias_q           <= negative ? bias_minus : bias_plus;
      negative_q       <= negative;
      prediction_r     <= prediction_q;
      mode_r           <= mode_q;
      ref_r            <= ref_q;
      index_r          <= index_q;
      lap_r            <= lap_q;
      ph_r             <= ph_q;

      // residue of the window read two cycles ago
      residue_valid <= residue_pending;
      if (!residue_pending) begin
        residue   <= '0;
        saturated <= 1'b0;
      end else if (error_q12 > 27'sd131071) begin
        residue   <= 18'sd131071;
        saturated <= 1'b1;
      end else if (error_q12 < -27'sd131072) begin
        residue   <= -18'sd131072;
        saturated <= 1'b1;
      end else begin
        residue   <= 18'(error_q12);
        saturated <= 1'b0;
      end
      residue_prediction <= prediction_r;
      residue_negative   <= negative_q;
      residue_mode       <= mode_r;
      window_ref         <= ref_r;
      window_index       <= index_r;
      window_lap         <= lap_r;
      window_ph          <= ph_r;
      window_sample      <= sample;

      // window just closed
      sign_q       <= sign;
      lap_q        <= lap;
      ph_q         <= ph;
      valid_q      <= !clear;
      mode_q       <= zero_window ? MODE_ZERO : {fixed, vmode & !fixed};
      bias_plus    <= bias_plus_next;
      bias_minus   <= bias_minus_next;
      prediction_q <= prediction_next;
      index_q      <= index_next;
      ref_q        <= ref_count;
      ref_count    <= ref_count + 16'd1;

      // every captured prediction must follow the one before it by one divider cycle
      have_index <= !clear;
      if (have_index && !clear && index != index_ahead + 16'd1 && mismatches != 16'hffff)
        mismatches <= mismatches + 16'd1;

      // predictions of the next window and of the one after
      prediction_next  <= prediction_ahead;
      index_next       <= index_ahead;
      prediction_ahead <= prediction;
      index_ahead      <= index;

      if (clear) begin
        fixed       <= 1'b1;
        vmode       <= 1'b0;
        zero_window <= 1'b0;
      end else begin
        fixed       <= mode_next == MODE_FIXED;
        vmode       <= mode_next == MODE_VERNIER;
        zero_window <= mode_next == MODE_ZERO;
        if (mode_next == MODE_VERNIER && !(vmode && !fixed))
          realign_set <= !realign_set;
      end
    end
  end

  // mean residue over 16 windows
  logic signed [17:0] history [16];

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      residue_sum <= '0;
      for (int i = 0; i < 16; i++)
        history[i] <= '0;
    end else if (clear) begin
      residue_sum <= '0;
      for (int i = 0; i < 16; i++)
        history[i] <= '0;
    end else if (residue_valid) begin
      residue_sum <= residue_sum + residue - history[15];
      history[0]  <= residue;
      for (int i = 1; i < 16; i++)
        history[i] <= history[i-1];
    end
  end

endmodule
