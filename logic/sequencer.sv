`timescale 1ps/1ps

module sequencer (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       close,
  input  logic       start,
  input  logic       word_new,
  input  logic       word_valid,
  input  logic       word_settled,
  input  logic       integer_mode,
  input  logic       lms_freeze,
  input  logic       search_busy,
  input  logic       search_done,
  input  logic       search_out_of_range,
  input  logic       search_gain_out_of_range,
  input  logic       standby,
  input  logic       waking,
  input  logic       wake_done,
  input  logic       wake_search,
  input  logic       lock,
  input  logic       trim_exhausted,
  input  logic       gain_exhausted,
  input  logic       vernier_trusted,
  output logic [3:0] state,
  output logic       tdc_clear,
  output logic       filter_enable,
  output logic       wide,
  output logic       modulator_hold,
  output logic       search_start,
  output logic       search_abort,
  output logic       standby_allowed,
  output logic       standby_abort,
  output logic       lms_load,
  output logic       lms_enable,
  output logic       lms_gain_enable,
  output logic       lms_measure,
  output logic       acquire,
  output logic       calibrating,
  output logic       remeasure,
  output logic       vernier_block,
  output logic       codes_valid,
  output logic       relocking,
  output logic       lock_clear,
  output logic       lol_clear,
  output logic       closed,
  output logic       cal_fail,
  output logic [3:0] fail_step
);

  localparam logic [3:0] BIAS    = 4'd0;
  localparam logic [3:0] SEARCH  = 4'd1;
  localparam logic [3:0] CLOSE   = 4'd2;
  localparam logic [3:0] TRACK   = 4'd3;
  localparam logic [3:0] STANDBY = 4'd4;
  localparam logic [3:0] FAILED  = 4'd5;
  localparam logic [3:0] MEASURE = 4'd6;

  localparam logic [3:0] FAIL_BAND_RANGE    = 4'd1;
  localparam logic [3:0] FAIL_SEARCH_TIME   = 4'd2;
  localparam logic [3:0] FAIL_FINE_GAIN     = 4'd3;
  localparam logic [3:0] FAIL_TRIM_RANGE    = 4'd5;
  localparam logic [3:0] FAIL_TDC_GAIN      = 4'd6;
  localparam logic [3:0] FAIL_LOCK_TIME     = 4'd7;
  localparam logic [3:0] FAIL_WAKE_TIME     = 4'd8;

  localparam int BIAS_CYCLES    = 50;
  localparam int CLOSE_CYCLES   = 6;
  localparam int SEARCH_TIMEOUT = 30000;
  localparam int LOCK_TIMEOUT   = 8192;
  localparam int WAKE_TIMEOUT   = 64;
  localparam int WIDE_WINDOWS   = 100;
  localparam int RELOCK_WINDOWS = 255;
  localparam int MEASURE_WINDOWS = 192;
  localparam int ACQUIRE_WINDOWS = 24;
  localparam int CALIBRATION_WINDOWS = 4095;

  logic [14:0] timer;
  logic [6:0]  wide_count;
  logic [7:0]  relock_count;
  logic        lock_seen;
  logic        measure_gain;
  logic [5:0]  acquire_count;
  logic [11:0] calibration_count;

  // the tdc gain is measured with the loop open before the loop closes on it
  assign tdc_clear       = state != TRACK && state != STANDBY && state != MEASURE;
  assign filter_enable   = state == TRACK;
  assign modulator_hold  = state == BIAS || state == SEARCH || state == FAILED;
  assign standby_allowed = state == TRACK || state == FAILED || state == STANDBY;
  assign lms_enable      = (state == TRACK || state == MEASURE) && !lms_freeze && relock_count == '0;
  assign lms_measure     = state == MEASURE;

  // After band search the loop pulls the phase in on its proportional path alone, since band search
  // has already set the frequency, and an integrator that took up the pull-in would leave a tail of
  // some microseconds. The doubled bandwidth of a wake then takes up the rest of the frequency error.
  assign acquire         = state == TRACK && acquire_count != '0;

  // In integer mode every window has the same prediction, so after band search the tdc is calibrated
  // with the modulator at N + 1/256, and lock is declared only once the window has ended: when a trim
  // check finds the Vernier gain in its window, or after CALIBRATION_WINDOWS.
  assign lms_gain_enable = !integer_mode || calibrating;
  assign wide            = wide_count != '0;
  assign relocking       = relock_count != '0;

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= BIAS;
      timer         <= 15'(BIAS_CYCLES);
      search_start  <= 1'b0;
      search_abort  <= 1'b0;
      standby_abort <= 1'b0;
      lms_load      <= 1'b0;
      lock_clear    <= 1'b1;
      lol_clear     <= 1'b1;
      codes_valid   <= 1'b0;
      vernier_block <= 1'b0;
      closed        <= 1'b0;
      cal_fail      <= 1'b0;
      fail_step     <= '0;
      wide_count    <= '0;
      relock_count  <= '0;
      lock_seen     <= 1'b0;
      measure_gain  <= 1'b0;
      acquire_count <= '0;
      calibrating   <= 1'b0;
      calibration_count <= '0;
      remeasure     <= 1'b0;
    end else begin
      remeasure     <= 1'b0;
      search_start  <= 1'b0;
      search_abort  <= 1'b0;
      standby_abort <= 1'b0;
      lms_load      <= 1'b0;
      lock_clear    <= 1'b0;
      lol_clear     <= 1'b0;
      if (timer != '0)
        timer <= timer - 15'd1;
      if (wide_count != '0)
        wide_count <= wide_count - 7'd1;
      if (acquire_count != '0)
        acquire_count <= acquire_count - 6'd1;
      if (calibrating && calibration_count != '0)
        calibration_count <= calibration_count - 12'd1;

      // the window's end moves the dco by 1/256 of a period a reference cycle, so the fixed offset is
      // measured again and the bandwidth doubled
      if (calibrating && (vernier_trusted || calibration_count == '0 || state != TRACK)) begin
        calibrating <= 1'b0;
        remeasure   <= state == TRACK;
        if (state == TRACK)
          wide_count <= 7'(WIDE_WINDOWS);
      end
      if (relock_count != '0 && !lock)
        relock_count <= relock_count - 8'd1;
      else if (lock)
        relock_count <= '0;

      // a new word runs the start-up again, or marks the codes invalid while asleep
      if (word_new) begin
        codes_valid <= 1'b0;
        lock_clear  <= 1'b1;
        lol_clear   <= 1'b1;
      end

      if (close && state != STANDBY) begin
        state         <= CLOSE;
        timer         <= 15'(CLOSE_CYCLES);
        search_abort  <= 1'b1;
        codes_valid   <= 1'b1;
        cal_fail      <= 1'b0;
        fail_step     <= '0;
        vernier_block <= 1'b0;
        measure_gain  <= 1'b0;
      end else if ((start || word_new) && state != STANDBY && state != BIAS) begin
        state        <= SEARCH;
        search_abort <= 1'b1;
        timer        <= '0;
        closed       <= 1'b0;
        lock_clear   <= 1'b1;
      end else case (state)
        BIAS:
          if (timer == '0 && word_valid && word_settled) begin
            state        <= SEARCH;
            search_start <= 1'b1;
            timer        <= 15'(SEARCH_TIMEOUT);
          end

        SEARCH:
          if (!search_busy && !search_start && !search_abort && timer == '0 && !search_done) begin
            // entered by a command: start once the word has reached the ckv domain
            if (word_settled) begin
              search_start <= 1'b1;
              timer        <= 15'(SEARCH_TIMEOUT);
            end
          end else if (search_done) begin
            state         <= CLOSE;
            timer         <= 15'(CLOSE_CYCLES);
            measure_gain  <= 1'b1;
            codes_valid   <= 1'b1;
            cal_fail      <= 1'b0;
            fail_step     <= '0;
            vernier_block <= 1'b0;
          end else if (search_out_of_range || search_gain_out_of_range || (timer == 15'd1 && search_busy)) begin
            state        <= FAILED;
            search_abort <= 1'b1;
            codes_valid  <= 1'b0;
            cal_fail     <= 1'b1;
            fail_step    <= search_gain_out_of_range ? FAIL_FINE_GAIN
                          : search_out_of_range ? FAIL_BAND_RANGE : FAIL_SEARCH_TIME;
          end

        // The modulator runs for a few cycles before the tdc is released, so every window's prediction
        // is live. After band search the plain gain is measured with the loop open first; a close
        // command takes the gains as written.
        CLOSE:
          if (timer == '0 && measure_gain) begin
            state    <= MEASURE;
            lms_load <= 1'b1;
            timer    <= 15'(MEASURE_WINDOWS);
          end else if (timer == '0) begin
            state        <= TRACK;
            lms_load     <= 1'b1;
            closed       <= 1'b1;
            timer        <= 15'(LOCK_TIMEOUT);
            lock_seen    <= 1'b0;
          end

        MEASURE:
          if (timer == '0) begin
            state         <= TRACK;
            closed        <= 1'b1;
            timer         <= 15'(LOCK_TIMEOUT);
            lock_seen     <= 1'b0;
            acquire_count <= 6'(ACQUIRE_WINDOWS);
            wide_count    <= 7'(WIDE_WINDOWS);
            calibrating   <= integer_mode;
            calibration_count <= 12'(CALIBRATION_WINDOWS);
          end

        TRACK: begin
          if (lock)
            lock_seen <= 1'b1;
          if (timer == 15'd1 && !lock && !lock_seen && !cal_fail) begin
            cal_fail  <= 1'b1;
            fail_step <= FAIL_LOCK_TIME;
          end
          if ((trim_exhausted || gain_exhausted) && !vernier_block) begin
            cal_fail      <= 1'b1;
            fail_step     <= trim_exhausted ? FAIL_TRIM_RANGE : FAIL_TDC_GAIN;
            vernier_block <= 1'b1;
          end
          if (standby) begin
            state      <= STANDBY;
            lock_clear <= 1'b1;
            timer      <= '0;
          end
        end

        STANDBY: begin
          // the wake time-out runs from the end of the request
          if (!waking)
            timer <= 15'(WAKE_TIMEOUT);
          if (waking && timer == 15'd1) begin
            state         <= SEARCH;
            standby_abort <= 1'b1;
            closed        <= 1'b0;
            cal_fail      <= 1'b1;
            fail_step     <= FAIL_WAKE_TIME;
            timer         <= '0;
          end else if (wake_done) begin
            state        <= TRACK;
            wide_count   <= 7'(WIDE_WINDOWS);
            relock_count <= 8'(RELOCK_WINDOWS);
            timer        <= 15'(LOCK_TIMEOUT);
            lock_seen    <= 1'b0;
          end else if (wake_search) begin
            state  <= SEARCH;
            closed <= 1'b0;
            timer  <= '0;
          end
        end

        FAILED:
          if (standby)
            state <= STANDBY;

        default: state <= BIAS;
      endcase
    end
  end

endmodule
