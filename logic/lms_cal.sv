`timescale 1ps/1ps

module lms_cal (
  input  logic               ref_clk,
  input  logic               rst_n,
  input  logic               load,
  input  logic               enable,
  input  logic               gain_enable,
  input  logic               measure,
  input  logic               locked,
  input  logic               remeasure,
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
  output logic               gain_exhausted,
  output logic               zero_measured,
  output logic               vernier_trusted
);

  localparam logic [1:0] MODE_SIGNED  = 2'd0;
  localparam logic [1:0] MODE_VERNIER = 2'd1;
  localparam logic [1:0] MODE_FIXED   = 2'd2;
  localparam logic [1:0] MODE_ZERO    = 2'd3;

  // signed windows near zero that set the fixed offset before Vernier windows are allowed, fewer after
  // a trim step, which moves the fixed window's zero by the trim step's error alone
  localparam int ZERO_WINDOWS      = 32;
  localparam int ZERO_TRIM_WINDOWS = 16;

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

  // gains carry 10 extra fraction bits and offsets 8; one window moves an offset by r / 2^8 (r the
  // residue in periods), a time constant of some hundreds of windows
  logic [25:0]        plain_acc, vernier_acc;
  logic signed [23:0] fixed_offset_acc, plain_offset_acc, vernier_offset_acc;
  logic signed [25:0] correlation, locked_correlation, vernier_correlation;
  logic signed [23:0] odd;
  logic [3:0]         vernier_updates;
  logic [4:0]         zero_count;

  // Until lock, the plain gain is taken from the change of the residue between two plain windows of one
  // mode and sign against the change of their predictions, so the phase that the loop has not pulled
  // in, and the offsets, drop out. A pair moves the gain by dr / 2^7 while the loop is open, some 30
  // windows a time constant for a 200 ps stage, and by dr / 2^12 in the loop. In lock, a window moves
  // it by r / 2^12 against the sign of its prediction, since a difference there would take up the
  // loop's own answer to the window before.
  logic signed [17:0] residue_previous;
  logic signed [19:0] prediction_previous;
  logic [1:0]         mode_previous;
  logic               negative_previous, previous_valid;
  logic signed [18:0] residue_step;
  logic signed [20:0] prediction_step;
  logic               plain_pair, plain_informative;

  assign residue_step      = 19'(residue) - 19'(residue_previous);
  assign prediction_step   = 21'(residue_prediction) - 21'(prediction_previous);
  assign plain_pair        = previous_valid && residue_mode == mode_previous
                          && residue_negative == negative_previous
                          && (residue_mode == MODE_FIXED || residue_mode == MODE_SIGNED);
  assign plain_informative = plain_pair && (prediction_step >= 21'sd8192 || prediction_step <= -21'sd8192)
                          && residue_step < 19'sd16384 && residue_step > -19'sd16384;
  assign correlation        = prediction_step[20] ? 26'(residue_step) <<< (measure ? 7 : 2)
                                                  : -(26'(residue_step) <<< (measure ? 7 : 2));
  assign locked_correlation = residue_prediction[19] ? 26'(residue) <<< 2 : -(26'(residue) <<< 2);

  // Vernier windows are few and lie within 25 ps, so one moves the Vernier gain by r / 2^5, some 25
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
      zero_count         <= '0;
      zero_measured      <= 1'b0;
      vernier_trusted    <= 1'b0;
      residue_previous   <= '0;
      prediction_previous <= '0;
      mode_previous      <= '0;
      negative_previous  <= 1'b0;
      previous_valid     <= 1'b0;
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
        zero_count         <= '0;
        zero_measured      <= 1'b0;
        vernier_trusted    <= 1'b0;
        previous_valid     <= 1'b0;
      end else if (remeasure) begin
        zero_count    <= 5'(ZERO_WINDOWS - ZERO_TRIM_WINDOWS);
        zero_measured <= 1'b0;
      end else if (enable && residue_valid) begin
        tdc_load            <= 1'b1;
        residue_previous    <= residue;
        prediction_previous <= residue_prediction;
        mode_previous       <= residue_mode;
        negative_previous   <= residue_negative;
        previous_valid      <= 1'b1;

        // The fixed window's offset sets where the loop holds the phase, and a signed window near zero
        // or a Vernier window reads that phase directly, so each of their residues moves the fixed offset
        // against it, a sixteenth or an eighth at a time. A signed window reads to a whole stage, so it
        // moves the offset half as far. The fixed window spans two periods, so this also takes up most
        // of a plain gain error. Vernier windows join in only once a trim check has found the Vernier
        // gain inside its window, because before that their reading carries the gain's error.
        if (residue_mode == MODE_ZERO) begin
          fixed_offset_acc <= fixed_offset_acc - (24'(residue) <<< 4);
          if (!zero_measured) begin
            zero_count    <= zero_count + 5'd1;
            zero_measured <= zero_count == 5'(ZERO_WINDOWS - 1);
          end
        end else if (residue_mode == MODE_VERNIER) begin
          if (gain_enable && informative) begin
            vernier_acc     <= vernier_acc + 26'(vernier_correlation);
            vernier_updates <= vernier_updates + 4'd1;
          end
          // A Vernier window takes no sign, so its offset adds to the reading whatever the delay and
          // Vernier windows alone cannot tell it from the phase. Until the trim check trusts the gain,
          // the residue moves OFFSET_VERNIER to the zero that the fixed windows hold; from then on it
          // moves the fixed offset, so that the two offsets never follow one residue together.
          if (vernier_trusted)
            fixed_offset_acc   <= fixed_offset_acc - (24'(residue) <<< 5);
          else
            vernier_offset_acc <= vernier_offset_acc + 24'(residue);
          vernier_mean_acc    <= vernier_mean_acc + 15'(vernier_residue);
          prediction_mean_acc <= prediction_mean_acc + 23'(prediction_spread);
        end else begin
          if (gain_enable && (locked ? !measure : plain_informative))
            plain_acc <= plain_acc + 26'(locked ? locked_correlation : correlation);
          // an odd offset read while the loop pulls in would take up the phase error
          if (residue_mode == MODE_SIGNED && locked)
            plain_offset_acc <= plain_offset_acc + odd;
        end

        if (plain_acc[25:24] == 2'b11 || plain_acc[25:10] < 16'd16
            || vernier_acc[25:24] == 2'b11 || vernier_acc[25:10] < 16'd16)
          gain_exhausted <= 1'b1;

        // Every 16 Vernier windows, and 12 after a trim step, since the estimate has settled by then: a
        // Vernier step outside its window moves the trim one code, and at code 0 or 7 the trim is
        // exhausted. The trim loads the slow ring, which plain windows count,
        // so both gains move by VERNIER_TRIM_STEP, and the fixed offset is measured again before the next
        // Vernier window, because the plain gain's step is only as good as VERNIER_TRIM_STEP. Without
        // the gain estimate (integer mode) the trim is left alone.
        if (gain_enable && informative && residue_mode == MODE_VERNIER && vernier_updates == 4'd15) begin
          if (vernier_acc[25:10] > step_high) begin
            if (trim_value == 3'd0)
              trim_exhausted <= 1'b1;
            else begin
              trim_value      <= trim_value - 3'd1;
              vernier_acc     <= vernier_acc - step_scaled;
              plain_acc       <= plain_acc - step_scaled;
              zero_count      <= 5'(ZERO_WINDOWS - ZERO_TRIM_WINDOWS);
              zero_measured   <= 1'b0;
              vernier_trusted <= 1'b0;
              vernier_updates <= 4'd4;
            end
          end else if (vernier_acc[25:10] < step_low) begin
            if (trim_value == 3'd7)
              trim_exhausted <= 1'b1;
            else begin
              trim_value      <= trim_value + 3'd1;
              vernier_acc     <= vernier_acc + step_scaled;
              plain_acc       <= plain_acc + step_scaled;
              zero_count      <= 5'(ZERO_WINDOWS - ZERO_TRIM_WINDOWS);
              zero_measured   <= 1'b0;
              vernier_trusted <= 1'b0;
              vernier_updates <= 4'd4;
            end
          end else
            vernier_trusted <= 1'b1;
        end
      end
    end
  end

endmodule
