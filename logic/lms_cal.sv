`timescale 1ps/1ps

module lms_cal (
  input  logic               ref_clk,
  input  logic               rst_n,
  input  logic               load,
  input  logic               enable,
  input  logic               gain_enable,
  input  logic [20:0]        ratio,
  input  logic [2:0]         trim,
  input  logic [15:0]        gain_plain,
  input  logic [15:0]        gain_vernier,
  input  logic signed [15:0] offset_fixed,
  input  logic signed [15:0] offset_plain,
  input  logic signed [15:0] offset_vernier,
  input  logic signed [15:0] vernier_trim_step,
  input  logic signed [17:0] residue,
  input  logic               residue_valid,
  input  logic signed [19:0] residue_prediction,
  input  logic               residue_negative,
  input  logic [1:0]         residue_mode,
  output logic               tdc_load,
  output logic [2:0]         trim_value,
  output logic [15:0]        gain_plain_value,
  output logic [15:0]        gain_vernier_value,
  output logic signed [15:0] offset_fixed_value,
  output logic signed [15:0] offset_plain_value,
  output logic signed [15:0] offset_vernier_value,
  output logic               trim_exhausted,
  output logic               gain_exhausted
);

  localparam logic [1:0] MODE_SIGNED  = 2'd0;
  localparam logic [1:0] MODE_VERNIER = 2'd1;

  // Vernier step window, 8.5 to 11.5 ps, in 2^-16 dco periods at 20 ns / N.f
  logic [15:0] step_low, step_high;

  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      step_low  <= '0;
      step_high <= '0;
    end else begin
      step_low  <= 16'((32'(ratio) * 32'd28) >> 16);
      step_high <= 16'((32'(ratio) * 32'd75) >> 17);
    end

  // gains carry 10 extra fraction bits and offsets 8; one window moves the plain gain by r / 2^12
  // and an offset by r / 2^8 (r the residue in periods), a time constant of some hundreds of windows
  logic [25:0]        plain_acc, vernier_acc;
  logic signed [23:0] fixed_offset_acc, plain_offset_acc, vernier_offset_acc;
  logic signed [25:0] correlation, vernier_correlation;
  logic signed [23:0] odd;
  logic [3:0]         vernier_updates;

  // Vernier windows are few and lie within 40 ps, so one moves the Vernier gain by r / 2^5, some 25
  // windows a time constant, with the residue limited to 1/32 period against outliers. At some words
  // every Vernier window has nearly the same prediction, which says nothing of the gain, so the
  // residue and the prediction are taken about their means over 8 windows, and only a window whose
  // prediction lies 1/128 period or more from the mean moves the gain and counts to the trim.
  logic signed [11:0] vernier_limited, vernier_residue;
  logic signed [14:0] vernier_mean_acc;
  logic signed [11:0] vernier_mean;
  logic signed [22:0] prediction_mean_acc;
  logic signed [19:0] prediction_mean, prediction_spread;
  logic               informative;

  assign vernier_limited     = residue > 18'sd127 ? 12'sd127 : residue < -18'sd127 ? -12'sd127 : residue[11:0];
  assign vernier_mean        = 12'(vernier_mean_acc >>> 3);
  assign vernier_residue     = vernier_limited - vernier_mean;
  assign prediction_mean     = 20'(prediction_mean_acc >>> 3);
  assign prediction_spread   = residue_prediction - prediction_mean;
  assign informative         = prediction_spread >= 20'sd1024 || prediction_spread <= -20'sd1024;
  assign correlation         = residue_prediction[19] ? 26'(residue) <<< 2 : -(26'(residue) <<< 2);
  assign vernier_correlation = prediction_spread[19] ? 26'(vernier_residue) <<< 9
                                                     : -(26'(vernier_residue) <<< 9);
  assign odd         = residue_negative ? -24'(residue) : 24'(residue);

  assign gain_plain_value     = plain_acc[25:10];
  assign gain_vernier_value   = vernier_acc[25:10];
  assign offset_fixed_value   = fixed_offset_acc[23:8];
  assign offset_plain_value   = plain_offset_acc[23:8];
  assign offset_vernier_value = vernier_offset_acc[23:8];

  logic [25:0] step_scaled;
  assign step_scaled = 26'($signed(vernier_trim_step) <<< 10);

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      plain_acc          <= '0;
      vernier_acc        <= '0;
      fixed_offset_acc   <= '0;
      plain_offset_acc   <= '0;
      vernier_offset_acc <= '0;
      trim_value         <= 3'd4;
      vernier_updates    <= '0;
      vernier_mean_acc   <= '0;
      prediction_mean_acc <= '0;
      tdc_load           <= 1'b0;
      trim_exhausted     <= 1'b0;
      gain_exhausted     <= 1'b0;
    end else begin
      tdc_load       <= 1'b0;

      if (load) begin
        plain_acc          <= {gain_plain, 10'd0};
        vernier_acc        <= {gain_vernier, 10'd0};
        fixed_offset_acc   <= {offset_fixed, 8'd0};
        plain_offset_acc   <= {offset_plain, 8'd0};
        vernier_offset_acc <= {offset_vernier, 8'd0};
        trim_value         <= trim;
        vernier_updates    <= '0;
        vernier_mean_acc   <= '0;
        prediction_mean_acc <= '0;
        trim_exhausted     <= 1'b0;
        gain_exhausted     <= 1'b0;
      end else if (enable && residue_valid) begin
        tdc_load <= 1'b1;

        // The fixed window's offset sets where the loop holds the phase, and a Vernier window reads that
        // phase directly, so each Vernier residue moves the fixed offset against it, an eighth at a time.
        // The fixed window spans two periods, so this also takes up most of a plain gain error.
        if (residue_mode == MODE_VERNIER) begin
          if (gain_enable && informative) begin
            vernier_acc     <= vernier_acc + 26'(vernier_correlation);
            vernier_updates <= vernier_updates + 4'd1;
          end
          vernier_offset_acc  <= vernier_offset_acc + odd;
          fixed_offset_acc    <= fixed_offset_acc - (24'(residue) <<< 5);
          vernier_mean_acc    <= vernier_mean_acc + 15'(vernier_residue);
          prediction_mean_acc <= prediction_mean_acc + 23'(prediction_spread);
        end else begin
          if (gain_enable)
            plain_acc <= plain_acc + 26'(correlation);
          if (residue_mode == MODE_SIGNED)
            plain_offset_acc <= plain_offset_acc + odd;
        end

        if (plain_acc[25:24] == 2'b11 || plain_acc[25:10] < 16'd16
            || vernier_acc[25:24] == 2'b11 || vernier_acc[25:10] < 16'd16)
          gain_exhausted <= 1'b1;

        // Every 16 Vernier windows: a Vernier step outside its window moves the trim one code, and at
        // code 0 or 7 the trim is exhausted. The trim loads the slow ring, which plain windows count,
        // so both gains move by VERNIER_TRIM_STEP. Without the gain estimate (integer mode) the trim
        // is left alone.
        if (gain_enable && informative && residue_mode == MODE_VERNIER && vernier_updates == 4'd15) begin
          if (vernier_acc[25:10] > step_high) begin
            if (trim_value == 3'd0)
              trim_exhausted <= 1'b1;
            else begin
              trim_value  <= trim_value - 3'd1;
              vernier_acc <= vernier_acc - step_scaled;
              plain_acc   <= plain_acc - step_scaled;
            end
          end else if (vernier_acc[25:10] < step_low) begin
            if (trim_value == 3'd7)
              trim_exhausted <= 1'b1;
            else begin
              trim_value  <= trim_value + 3'd1;
              vernier_acc <= vernier_acc + step_scaled;
              plain_acc   <= plain_acc + step_scaled;
            end
          end
        end
      end
    end
  end

endmodule
