`timescale 1ps/1ps

module tdc_decode #(
  parameter real STAGE_PS          = 80.0,
  parameter real VERNIER_PS        = 10.0,
  parameter real TDCO_PS           = 995.0,
  parameter real FIXED_OFFSET_PS   = 2040.0,
  parameter real T_OFF_PS          = 40.0,
  parameter real PLAIN_ODD_PS      = 0.0,
  parameter real VERNIER_ODD_PS    = 0.0,
  parameter real FIXED_MARGIN_PS   = 200.0,
  parameter real PLAIN_RANGE_PS    = 8000.0,
  parameter real VERNIER_WINDOW_PS = 40.0,
  parameter bit  LOCKED            = 1'b0
) (
  input  logic               ref_clk,
  input  logic               rst_n,
  input  logic               clear,
  input  logic               sign,
  input  logic [4:0]         lap,
  input  logic [8:0]         ph,
  input  logic signed [19:0] prediction,
  input  logic [15:0]        index,
  output logic               fixed,
  output logic               vmode,
  output logic               realign,
  output logic signed [10:0] signed_count,
  output logic               vernier,
  output logic signed [31:0] bias,
  output logic               window_valid,
  output logic signed [17:0] residue,
  output logic               residue_valid,
  output logic               saturated,
  output logic [9:0]         sample,
  output logic [15:0]        window_ref,
  output logic [15:0]        window_index,
  output logic [1:0]         window_mode,
  output logic [4:0]         window_lap,
  output logic [8:0]         window_ph,
  output logic signed [19:0] window_prediction,
  output logic [15:0]        mismatches
);

  localparam int STAGES = 18 * 32;

  // gains and offsets in 2^-20 dco periods, rounded to nearest
  localparam logic signed [31:0] STAGE_GAIN     = STAGE_PS / TDCO_PS * 1048576.0;
  localparam logic signed [31:0] VERNIER_GAIN   = VERNIER_PS / TDCO_PS * 1048576.0;
  localparam logic signed [31:0] FIXED_OFFSET   = FIXED_OFFSET_PS / TDCO_PS * 1048576.0;
  localparam logic signed [31:0] PLAIN_OFFSET   = (T_OFF_PS + PLAIN_ODD_PS) / TDCO_PS * 1048576.0;
  localparam logic signed [31:0] VERNIER_OFFSET = (T_OFF_PS + VERNIER_ODD_PS) / TDCO_PS * 1048576.0;

  // mode thresholds in 2^-17 dco periods
  localparam logic signed [31:0] VERNIER_LIMIT = VERNIER_WINDOW_PS / TDCO_PS * 131072.0;
  localparam logic signed [31:0] FIXED_LOW     = -(FIXED_OFFSET_PS - FIXED_MARGIN_PS) / TDCO_PS * 131072.0;
  localparam logic signed [31:0] FIXED_HIGH    = (PLAIN_RANGE_PS - FIXED_OFFSET_PS) / TDCO_PS * 131072.0;

  localparam logic [1:0] MODE_SIGNED  = 2'd0;
  localparam logic [1:0] MODE_VERNIER = 2'd1;
  localparam logic [1:0] MODE_FIXED   = 2'd2;

  // window registers
  logic               sign_q, valid_q;
  logic [4:0]         lap_q;
  logic [8:0]         ph_q;
  logic [1:0]         mode_q;
  logic signed [19:0] prediction_q, prediction_next;
  logic [15:0]        index_q, index_next, ref_count, ref_q;
  logic               have_index;
  logic signed [31:0] bias_plus, bias_minus;

  // mean residue over 16 windows
  logic signed [17:0] history [16];
  logic signed [21:0] residue_sum;
  logic signed [31:0] expected;
  logic               vernier_ok, fixed_ok;
  logic [1:0]         mode_next;

  assign expected   = 32'(prediction) + (32'(residue_sum >>> 4) <<< 5);
  assign vernier_ok = LOCKED && expected > -VERNIER_LIMIT && expected < VERNIER_LIMIT;
  assign fixed_ok   = LOCKED || (expected >= FIXED_LOW && expected <= FIXED_HIGH);
  assign mode_next  = vernier_ok ? MODE_VERNIER : fixed_ok ? MODE_FIXED : MODE_SIGNED;

  // window bias for each sign, rounding half included
  logic signed [31:0] offset_now, prediction_scaled;
  assign offset_now = fixed ? FIXED_OFFSET : vmode ? VERNIER_OFFSET : PLAIN_OFFSET;
  assign prediction_scaled = (32'(prediction_next) <<< 3) - 32'sd128;

  // The realign pulse runs from the falling edge to the next rising edge of ref. Its tail can overlap
  // a Vernier window that ckv opens before ref, which is safe only if the tdc acts on its rising edge.
  logic realign_set, realign_clear;
  assign realign = realign_set ^ realign_clear;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) realign_clear <= 1'b0;
    else        realign_clear <= realign_set;

  // ring position, 18 stages a lap
  logic [8:0] wave;
  logic [3:0] ones;
  logic [4:0] stage, lap_base;
  logic [9:0] position, position_prev, count;
  logic       wrap, negative;

  assign wave = ph_q ^ 9'b010101010;

  always_comb begin
    ones = '0;
    for (int i = 0; i < 9; i++)
      ones = ones + wave[i];
  end

  // a stage past n0's rise belongs to the lap before it, and the 5-bit lap wraps with the counter
  assign stage    = wave == '0 ? 5'd0 : wave[0] ? {1'b0, ones} : 5'd18 - {1'b0, ones};
  assign lap_base = stage == '0 ? lap_q : lap_q - 5'd1;
  assign position = 10'd18 * lap_base + stage;

  // stages run in the window, signed by the window's direction
  assign wrap     = position < position_prev;
  assign count    = 10'(position - position_prev + (wrap ? 10'(STAGES) : 10'd0));
  assign negative = mode_q != MODE_FIXED && !sign_q;

  assign signed_count = negative ? $signed({1'b0, position_prev}) - $signed({1'b0, position}) - (wrap ? 11'sd576 : 11'sd0)
                                 : $signed({1'b0, position}) - $signed({1'b0, position_prev}) + (wrap ? 11'sd576 : 11'sd0);
  assign vernier      = mode_q == MODE_VERNIER;
  assign bias         = negative ? bias_minus : bias_plus;
  assign window_valid = valid_q;

  // residue in 2^-20 periods, then 2^-12
  logic signed [31:0] gain, error_q20;
  logic signed [23:0] error_q12;

  assign gain      = vernier ? VERNIER_GAIN : STAGE_GAIN;
  assign error_q20 = signed_count * gain - bias;
  assign error_q12 = 24'(error_q20 >>> 8);

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      sign_q            <= 1'b0;
      valid_q           <= 1'b0;
      lap_q             <= '0;
      ph_q              <= 9'b010101010;
      mode_q            <= MODE_FIXED;
      bias_plus         <= '0;
      bias_minus        <= '0;
      prediction_q      <= '0;
      prediction_next   <= '0;
      index_q           <= '0;
      index_next        <= '0;
      ref_count         <= '0;
      ref_q             <= '0;
      have_index        <= 1'b0;
      mismatches        <= '0;
      fixed             <= 1'b1;
      vmode             <= 1'b0;
      realign_set       <= 1'b0;
      position_prev     <= '0;
      residue           <= '0;
      residue_valid     <= 1'b0;
      saturated         <= 1'b0;
      sample            <= '0;
      window_ref        <= '0;
      window_index      <= '0;
      window_mode       <= MODE_FIXED;
      window_lap        <= '0;
      window_ph         <= '0;
      window_prediction <= '0;
    end else begin
      // window read one cycle ago
      position_prev <= valid_q ? position : '0;
      residue_valid <= valid_q;
      sample        <= valid_q ? count : '0;
      if (!valid_q) begin
        residue   <= '0;
        saturated <= 1'b0;
      end else if (error_q12 > 24'sd131071) begin
        residue   <= 18'sd131071;
        saturated <= 1'b1;
      end else if (error_q12 < -24'sd131072) begin
        residue   <= -18'sd131072;
        saturated <= 1'b1;
      end else begin
        residue   <= 18'(error_q12);
        saturated <= 1'b0;
      end
      window_ref        <= ref_q;
      window_index      <= index_q;
      window_mode       <= mode_q;
      window_lap        <= lap_q;
      window_ph         <= ph_q;
      window_prediction <= prediction_q;

      // window just closed
      sign_q       <= sign;
      lap_q        <= lap;
      ph_q         <= ph;
      valid_q      <= !clear;
      mode_q       <= {fixed, vmode & !fixed};
      bias_plus    <= prediction_scaled + offset_now;
      bias_minus   <= prediction_scaled - offset_now;
      prediction_q <= prediction_next;
      index_q      <= index_next;
      ref_q        <= ref_count;
      ref_count    <= ref_count + 16'd1;

      // prediction and index for the next window
      prediction_next <= prediction;
      index_next      <= index;
      have_index      <= !clear;
      if (have_index && !clear && index != index_next + 16'd1 && mismatches != 16'hffff)
        mismatches <= mismatches + 16'd1;

      if (clear) begin
        fixed <= 1'b1;
        vmode <= 1'b0;
      end else begin
        fixed <= mode_next == MODE_FIXED;
        vmode <= mode_next == MODE_VERNIER;
        if (mode_next == MODE_VERNIER && !(vmode && !fixed))
          realign_set <= !realign_set;
      end
    end
  end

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
