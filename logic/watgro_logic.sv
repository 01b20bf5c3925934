`timescale 1ps/1ps

module watgro_logic (
  input  logic        ref_clk,
  input  logic        ckv,
  input  logic        rst_n,
  input  logic [4:0]  int_word,
  input  logic [15:0] frac_word,
  input  logic [1:0]  mode,
  input  logic        standby_req,
  input  logic        reg_write,
  input  logic [3:0]  reg_address,
  input  logic [15:0] reg_data,
  output logic [15:0] reg_read_data,
  input  logic        sign,
  input  logic [4:0]  lap,
  input  logic [8:0]  ph,
  output logic [5:0]  band,
  output logic [9:0]  fine,
  output logic [4:0]  div_mod,
  output logic        vmode,
  output logic        fixed,
  output logic        realign,
  output logic        tdc_rst,
  output logic [2:0]  trim,
  output logic        en_dco,
  output logic        en_div,
  output logic        en_out,
  output logic        lock,
  output logic        lol,
  output logic        cfg_error,
  output logic        cal_fail,
  output logic [5:0]  band_q,
  output logic [9:0]  fine_q,
  output logic [2:0]  trim_q,
  output logic [15:0] integ_q
);

  // reset release in each clock domain
  logic [1:0] ckv_sync;
  logic [1:0] ref_sync;
  logic       ckv_rst_n, ref_rst_n;

  always_ff @(posedge ckv or negedge rst_n)
    if (!rst_n) ckv_sync <= '0;
    else        ckv_sync <= {ckv_sync[0], 1'b1};

  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) ref_sync <= '0;
    else        ref_sync <= {ref_sync[0], 1'b1};

  assign ckv_rst_n = ckv_sync[1];
  assign ref_rst_n = ref_sync[1];

  // register block and calibration registers
  logic               word_new, word_valid, word_settled, ckv_integer;
  logic [4:0]         word_int, ckv_int_word;
  logic [1:0]         word_mode;
  logic [20:0]        ratio;
  logic [15:0]        ckv_frac_word;
  logic               close, start, lms_freeze, plain_only, write_fine, write_integrator;
  logic [15:0]        write_value;
  logic [8:0]         proportional, integral;
  logic [15:0]        gain_plain, gain_vernier, fine_gain;
  logic signed [15:0] offset_fixed, offset_plain, offset_vernier, vernier_trim_step;
  logic [9:0]         band_step;

  // calibration loads
  logic               search_band_load, search_fine_load, gains_load, fine_gain_load, band_step_load;
  logic [5:0]         search_band;
  logic [9:0]         search_fine, band_step_value;
  logic [8:0]         proportional_value, integral_value;
  logic [15:0]        fine_gain_value;
  logic               tdc_load;
  logic [2:0]         trim_value;
  logic [15:0]        gain_plain_value, gain_vernier_value;
  logic signed [15:0] offset_fixed_value, offset_plain_value, offset_vernier_value;
  logic               filter_slower, filter_faster, wake_slower, wake_faster;
  logic               scale_load;
  logic [15:0]        gain_plain_scaled, gain_vernier_scaled;
  logic signed [15:0] offset_plain_scaled, offset_vernier_scaled;

  logic [3:0]         state, fail_step;
  logic [19:0]        integrator;

  cfg_regs registers (
    .ref_clk, .ckv, .rst_n (ref_rst_n), .ckv_rst_n,
    .int_word, .frac_word, .mode, .cfg_error, .word_new, .word_valid, .word_settled,
    .word_int, .word_mode, .ratio, .ckv_int_word, .ckv_frac_word, .ckv_integer,
    .reg_write, .reg_address, .reg_data, .reg_read_data,
    .close, .start, .lms_freeze, .plain_only, .write_fine, .write_integrator, .write_value,
    .band, .trim, .proportional, .integral, .gain_plain, .gain_vernier,
    .offset_fixed, .offset_plain, .offset_vernier, .vernier_trim_step, .fine_gain, .band_step,
    .band_load (search_band_load), .band_value (search_band),
    .band_slower (filter_slower || wake_slower), .band_faster (filter_faster || wake_faster),
    .gains_load, .proportional_value, .integral_value,
    .fine_gain_load, .fine_gain_value, .band_step_load, .band_step_value,
    .scale_load, .gain_plain_scaled, .gain_vernier_scaled, .offset_plain_scaled, .offset_vernier_scaled,
    .tdc_load, .trim_value, .gain_plain_value, .gain_vernier_value,
    .offset_fixed_value, .offset_plain_value, .offset_vernier_value,
    .fine, .integrator (integrator[19:4]), .state, .fail_step, .lock, .lol, .cal_fail
  );

  // sequencer
  logic search_busy, search_done, search_out_of_range, search_gain_out_of_range;
  logic standby, waking, wake_done, wake_search, tdc_hold, en_out_allowed;
  logic tdc_clear, filter_enable, wide, modulator_hold, search_start, search_abort;
  logic standby_allowed, standby_abort, lms_load, lms_enable, lms_gain_enable, lms_measure, acquire, vernier_block;
  logic codes_valid, relocking, lock_clear, lol_clear, closed;
  logic trim_exhausted, gain_exhausted, zero_measured, settled, vernier_trusted, calibrating, remeasure;

  sequencer control (
    .ref_clk, .rst_n (ref_rst_n), .close, .start, .word_new, .word_valid, .word_settled,
    .integer_mode (word_mode == 2'd0), .lms_freeze,
    .search_busy, .search_done, .search_out_of_range, .search_gain_out_of_range,
    .standby, .waking, .wake_done, .wake_search, .lock, .trim_exhausted, .gain_exhausted, .vernier_trusted,
    .state, .tdc_clear, .filter_enable, .wide, .modulator_hold, .search_start, .search_abort,
    .standby_allowed, .standby_abort, .lms_load, .lms_enable, .lms_gain_enable, .lms_measure, .acquire, .calibrating, .remeasure,
    .vernier_block,
    .codes_valid, .relocking, .lock_clear, .lol_clear, .closed, .cal_fail, .fail_step
  );

  band_search search (
    .ref_clk, .rst_n (ref_rst_n), .ckv, .ckv_rst_n, .start (search_start), .abort (search_abort),
    .int_word (word_int), .ratio,
    .busy (search_busy), .done (search_done), .out_of_range (search_out_of_range),
    .gain_out_of_range (search_gain_out_of_range),
    .band_load (search_band_load), .band_value (search_band),
    .fine_load (search_fine_load), .fine_value (search_fine),
    .gains_load, .proportional_value, .integral_value,
    .fine_gain_load, .fine_gain_value, .band_step_load, .band_step_value,
    .tdc_load (scale_load), .gain_plain_value (gain_plain_scaled), .gain_vernier_value (gain_vernier_scaled),
    .offset_plain_value (offset_plain_scaled), .offset_vernier_value (offset_vernier_scaled)
  );

  // modulator, held in the ckv domain through a synchroniser
  logic [1:0]         hold_sync, calibrate_sync;
  logic signed [19:0] prediction;
  logic [15:0]        index;

  always_ff @(posedge ckv or negedge ckv_rst_n)
    if (!ckv_rst_n) hold_sync <= '1;
    else            hold_sync <= {hold_sync[0], modulator_hold};

  always_ff @(posedge ckv or negedge ckv_rst_n)
    if (!ckv_rst_n) calibrate_sync <= '0;
    else            calibrate_sync <= {calibrate_sync[0], calibrating};

  mash11 modulator (
    .ckv, .rst_n (ckv_rst_n), .hold (hold_sync[1]), .integer_mode (ckv_integer), .calibrate (calibrate_sync[1]),
    .int_word (ckv_int_word), .frac_word (ckv_frac_word),
    .div_mod, .prediction, .index
  );

  // tdc reset, released on a falling edge of ref away from any window
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) tdc_rst <= 1'b1;
    else        tdc_rst <= !ref_rst_n || tdc_clear || tdc_hold;

  // decode and mode select
  logic [9:0]         count, sample, window_sample;
  logic signed [10:0] count_signed;
  logic               negative, vernier, measure_only, window_valid, flagged;
  logic signed [21:0] bias_plus_next, bias_minus_next, residue_sum;
  logic signed [17:0] residue;
  logic               residue_valid, saturated, residue_negative;
  logic signed [19:0] residue_prediction;
  logic [1:0]         residue_mode;
  logic [15:0]        window_ref, window_index, mismatches;
  logic [4:0]         window_lap;
  logic [8:0]         window_ph;

  tdc_decode decoder (
    .ref_clk, .rst_n (ref_rst_n), .clear (tdc_rst), .locked (lock || (calibrating && settled)), .settled,
    .plain_only (plain_only || vernier_block),
    .zero_measured,
    .ratio, .gain_plain, .gain_vernier, .offset_fixed, .offset_plain, .offset_vernier,
    .sign, .lap, .ph, .prediction, .index,
    .fixed, .vmode, .realign, .count, .count_signed, .negative, .vernier, .measure_only, .window_valid,
    .flagged, .bias_plus_next, .bias_minus_next,
    .residue, .residue_valid, .saturated, .residue_sum, .residue_prediction, .residue_negative, .residue_mode,
    .sample, .window_sample, .window_ref, .window_index, .window_lap, .window_ph, .mismatches
  );

  // loop filter and its loads
  logic        clamped, updated, preload;
  logic [15:0] preload_value;
  logic        load_fine, load_integrator;
  logic [9:0]  load_fine_value;
  logic [15:0] load_integrator_value;
  logic [19:0] filter_state;

  assign load_fine       = write_fine || search_fine_load || preload;
  assign load_integrator = write_integrator || search_fine_load || preload;
  assign load_fine_value = preload ? 10'((17'(preload_value) + 17'd32) >> 6)
                         : search_fine_load ? search_fine : write_value[9:0];
  assign load_integrator_value = preload ? preload_value
                               : search_fine_load ? {search_fine, 6'd0} : write_value;

  pi_filter loop_filter (
    .ref_clk, .rst_n (ref_rst_n), .enable (filter_enable), .wide,
    .proportional, .integral (acquire ? 9'd0 : integral), .gain_plain, .gain_vernier,
    .band_step, .band_at_slowest (band == 6'd63), .band_at_fastest (band == 6'd0),
    .count (count_signed), .negative, .vernier, .window_valid (window_valid && !measure_only),
    .bias_plus_next, .bias_minus_next,
    .load_fine, .load_fine_value, .load_integrator, .load_integrator_value,
    .fine, .integrator, .state (filter_state), .clamped, .updated,
    .band_slower (filter_slower), .band_faster (filter_faster)
  );

  lms_cal calibration (
    .ref_clk, .rst_n (ref_rst_n), .load (lms_load), .enable (lms_enable), .gain_enable (lms_gain_enable),
    .measure (lms_measure), .locked (lock), .remeasure,
    .ratio, .trim, .gain_plain, .gain_vernier, .offset_fixed, .offset_plain, .offset_vernier, .vernier_trim_step,
    .residue, .residue_valid, .residue_prediction, .residue_negative, .residue_mode,
    .tdc_load, .trim_value, .gain_plain_value, .gain_vernier_value,
    .offset_fixed_value, .offset_plain_value, .offset_vernier_value,
    .trim_exhausted, .gain_exhausted, .zero_measured, .vernier_trusted
  );

  lock_detect lock_detector (
    .ref_clk, .rst_n (ref_rst_n), .clear (lock_clear), .clear_lol (lol_clear),
    .enable (filter_enable), .hold_off (relocking), .hold_lock (calibrating), .ratio,
    .residue, .residue_valid, .residue_sum, .clamped, .updated, .lock, .lol, .settled
  );

  standby_ctrl standby_control (
    .ref_clk, .rst_n (ref_rst_n), .standby_req, .allowed (standby_allowed), .abort (standby_abort),
    .codes_valid, .integral, .integrator, .band_step, .band, .residue, .residue_valid,
    .standby, .waking, .en_dco, .en_div, .en_out_allowed, .tdc_hold,
    .preload, .preload_value, .band_slower (wake_slower), .band_faster (wake_faster),
    .wake_done, .wake_search
  );

  assign en_out  = closed && en_out_allowed;
  assign band_q  = band;
  assign fine_q  = fine;
  assign trim_q  = trim;
  assign integ_q = integrator[19:4];

`ifndef SYNTHESIS
  // one record a window, written after the filter has taken it
  string record_name;
  int    record_file = 0;

  // ngspice cannot pass an equals sign inside sim_args, so +record+FILE is taken as well
  initial begin
    if (!$value$plusargs("record=%s", record_name) && !$value$plusargs("record+%s", record_name))
      record_name = "";
    if (record_name != "") begin
      record_file = $fopen(record_name, "w");
      if (record_file == 0)
        $fatal(1, "watgro_logic: cannot open record file %s", record_name);
      $fdisplay(record_file, "window ref mode lap ph sample prediction residue fine integrator mismatches saturated clamped time_ps negative");
    end
  end

  // a window's record comes three rising edges after the edge that opened it
  realtime opened [0:3];

  always @(posedge ref_clk) begin
    opened[3] = opened[2];
    opened[2] = opened[1];
    opened[1] = opened[0];
    opened[0] = $realtime;
    if (record_file != 0 && residue_valid)
      $fdisplay(record_file, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0.1f %0d",
               window_index, window_ref, residue_mode, window_lap, window_ph, window_sample,
               residue_prediction, residue, fine, integ_q, mismatches, saturated, clamped, opened[3],
               residue_negative);
  end
`endif

endmodule
