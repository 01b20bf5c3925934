`timescale 1ps/1ps

module cfg_regs (
  input  logic               ref_clk,
  input  logic               ckv,
  input  logic               rst_n,
  input  logic               ckv_rst_n,

  // register block
  input  logic [4:0]         int_word,
  input  logic [15:0]        frac_word,
  input  logic [1:0]         mode,
  output logic               cfg_error,
  output logic               word_new,
  output logic               word_valid,
  output logic               word_settled,
  output logic [4:0]         word_int,
  output logic [1:0]         word_mode,
  output logic [20:0]        ratio,
  output logic [4:0]         ckv_int_word,
  output logic [15:0]        ckv_frac_word,
  output logic               ckv_integer,

  // register port
  input  logic               reg_write,
  input  logic [3:0]         reg_address,
  input  logic [15:0]        reg_data,
  output logic [15:0]        reg_read_data,
  output logic               close,
  output logic               start,
  output logic               lms_freeze,
  output logic               plain_only,
  output logic               write_fine,
  output logic               write_integrator,
  output logic [15:0]        write_value,

  // calibration registers
  output logic [5:0]         band,
  output logic [2:0]         trim,
  output logic [8:0]         proportional,
  output logic [8:0]         integral,
  output logic [15:0]        gain_plain,
  output logic [15:0]        gain_vernier,
  output logic signed [15:0] offset_fixed,
  output logic signed [15:0] offset_plain,
  output logic signed [15:0] offset_vernier,
  output logic signed [15:0] vernier_trim_step,
  output logic [15:0]        fine_gain,
  output logic [9:0]         band_step,

  // loads from the calibration
  input  logic               band_load,
  input  logic [5:0]         band_value,
  input  logic               band_slower,
  input  logic               band_faster,
  input  logic               gains_load,
  input  logic [8:0]         proportional_value,
  input  logic [8:0]         integral_value,
  input  logic               fine_gain_load,
  input  logic [15:0]        fine_gain_value,
  input  logic               band_step_load,
  input  logic [9:0]         band_step_value,
  input  logic               scale_load,
  input  logic [15:0]        gain_plain_scaled,
  input  logic [15:0]        gain_vernier_scaled,
  input  logic signed [15:0] offset_plain_scaled,
  input  logic signed [15:0] offset_vernier_scaled,
  input  logic               tdc_load,
  input  logic [2:0]         trim_value,
  input  logic [15:0]        gain_plain_value,
  input  logic [15:0]        gain_vernier_value,
  input  logic signed [15:0] offset_fixed_value,
  input  logic signed [15:0] offset_plain_value,
  input  logic signed [15:0] offset_vernier_value,

  // read back
  input  logic [9:0]         fine,
  input  logic [15:0]        integrator,
  input  logic [3:0]         state,
  input  logic [3:0]         fail_step,
  input  logic               lock,
  input  logic               lol,
  input  logic               cal_fail
);

  `include "reset_defaults.svh"

  localparam logic [3:0] CONTROL           = 4'd0;
  localparam logic [3:0] CODES             = 4'd1;
  localparam logic [3:0] FINE              = 4'd2;
  localparam logic [3:0] INTEGRATOR        = 4'd3;
  localparam logic [3:0] PROPORTIONAL      = 4'd4;
  localparam logic [3:0] INTEGRAL          = 4'd5;
  localparam logic [3:0] GAIN_PLAIN        = 4'd7;
  localparam logic [3:0] GAIN_VERNIER      = 4'd8;
  localparam logic [3:0] OFFSET_FIXED      = 4'd9;
  localparam logic [3:0] OFFSET_PLAIN      = 4'd10;
  localparam logic [3:0] OFFSET_VERNIER    = 4'd11;
  localparam logic [3:0] VERNIER_TRIM_STEP = 4'd12;
  localparam logic [3:0] FINE_GAIN         = 4'd13;
  localparam logic [3:0] STATUS            = 4'd14;
  localparam logic [3:0] BAND_STEP         = 4'd15;

  // word sampling: a word is taken once two samples agree
  logic [22:0] sample_first, sample_second, accepted;
  logic [1:0]  samples;
  logic        in_range;
  logic        request, acknowledge_meta, acknowledge;
  logic        ckv_request_meta, ckv_request, ckv_acknowledge;

  assign in_range = sample_second[22:21] != 2'd2 && sample_second[20:16] >= 5'd15
                 && (sample_second[20:16] < 5'd22 || (sample_second[20:16] == 5'd22
                     && (sample_second[15:0] == '0 || sample_second[22:21] == 2'd0)));

  assign word_mode    = accepted[22:21];
  assign word_int     = accepted[20:16];
  assign ratio        = word_mode == 2'd0 ? {accepted[20:16], 16'd0} : accepted[20:0];
  assign word_settled = acknowledge == request;

  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      sample_first     <= '0;
      sample_second    <= '0;
      samples          <= '0;
      accepted         <= {2'd1, 5'd20, 16'd0};
      word_valid       <= 1'b0;
      word_new         <= 1'b0;
      cfg_error        <= 1'b0;
      request          <= 1'b0;
      acknowledge_meta <= 1'b0;
      acknowledge      <= 1'b0;
    end else begin
      sample_first     <= {mode, int_word, frac_word};
      sample_second    <= sample_first;
      samples          <= {samples[0], 1'b1};
      acknowledge_meta <= ckv_acknowledge;
      acknowledge      <= acknowledge_meta;
      word_new         <= 1'b0;
      // both samples are taken from the inputs before a word is judged, so reset raises no error
      if (samples[1] && sample_first == sample_second) begin
        cfg_error <= !in_range;
        if (in_range && (sample_second != accepted || !word_valid) && word_settled) begin
          accepted   <= sample_second;
          word_valid <= 1'b1;
          word_new   <= 1'b1;
          request    <= !request;
        end
      end
    end

  // toggle handshake into the ckv domain; the accepted word holds until the toggle returns
  always_ff @(posedge ckv or negedge ckv_rst_n)
    if (!ckv_rst_n) begin
      ckv_request_meta <= 1'b0;
      ckv_request      <= 1'b0;
      ckv_acknowledge  <= 1'b0;
      ckv_int_word     <= 5'd20;
      ckv_frac_word    <= '0;
      ckv_integer      <= 1'b0;
    end else begin
      ckv_request_meta <= request;
      ckv_request      <= ckv_request_meta;
      if (ckv_request != ckv_acknowledge) begin
        ckv_int_word    <= accepted[20:16];
        ckv_frac_word   <= accepted[15:0];
        ckv_integer     <= accepted[22:21] == 2'd0;
        ckv_acknowledge <= ckv_request;
      end
    end

  // register port and calibration loads; a port write wins over a load in the same cycle
  logic [3:0] control;

  assign lms_freeze = control[2];
  assign plain_only = control[3] || word_mode == 2'd3;

  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      control           <= '0;
      close             <= 1'b0;
      start             <= 1'b0;
      write_fine        <= 1'b0;
      write_integrator  <= 1'b0;
      band              <= DEFAULT_BAND;
      trim              <= DEFAULT_TRIM;
      proportional      <= DEFAULT_PROPORTIONAL;
      integral          <= DEFAULT_INTEGRAL;
      gain_plain        <= DEFAULT_GAIN_PLAIN;
      gain_vernier      <= DEFAULT_GAIN_VERNIER;
      offset_fixed      <= DEFAULT_OFFSET_FIXED;
      offset_plain      <= DEFAULT_OFFSET_PLAIN;
      offset_vernier    <= DEFAULT_OFFSET_VERNIER;
      vernier_trim_step <= DEFAULT_VERNIER_TRIM_STEP;
      fine_gain         <= DEFAULT_FINE_GAIN;
      band_step         <= DEFAULT_BAND_STEP;
    end else begin
      close            <= 1'b0;
      start            <= 1'b0;
      write_fine       <= 1'b0;
      write_integrator <= 1'b0;

      if (band_load)
        band <= band_value;
      else if (band_slower && band != 6'd63)
        band <= band + 6'd1;
      else if (band_faster && band != 6'd0)
        band <= band - 6'd1;
      if (gains_load) begin
        proportional <= proportional_value;
        integral     <= integral_value;
      end
      if (fine_gain_load)
        fine_gain <= fine_gain_value;
      if (band_step_load)
        band_step <= band_step_value;
      if (scale_load) begin
        gain_plain     <= gain_plain_scaled;
        gain_vernier   <= gain_vernier_scaled;
        offset_plain   <= offset_plain_scaled;
        offset_vernier <= offset_vernier_scaled;
      end
      if (tdc_load) begin
        trim           <= trim_value;
        gain_plain     <= gain_plain_value;
        gain_vernier   <= gain_vernier_value;
        offset_fixed   <= offset_fixed_value;
        offset_plain   <= offset_plain_value;
        offset_vernier <= offset_vernier_value;
      end

      if (reg_write)
        case (reg_address)
          CONTROL: begin
            close   <= reg_data[0];
            start   <= reg_data[1];
            control <= {reg_data[3:2], 2'b00};
          end
          CODES: begin
            band <= reg_data[5:0];
            trim <= reg_data[10:8];
          end
          FINE:              write_fine <= 1'b1;
          INTEGRATOR:        write_integrator <= 1'b1;
          PROPORTIONAL:      proportional <= reg_data[8:0];
          INTEGRAL:          integral <= reg_data[8:0];
          GAIN_PLAIN:        gain_plain <= reg_data;
          GAIN_VERNIER:      gain_vernier <= reg_data;
          OFFSET_FIXED:      offset_fixed <= reg_data;
          OFFSET_PLAIN:      offset_plain <= reg_data;
          OFFSET_VERNIER:    offset_vernier <= reg_data;
          VERNIER_TRIM_STEP: vernier_trim_step <= reg_data;
          BAND_STEP:         band_step <= reg_data[9:0];
          default: ;
        endcase
    end

  // the filter takes fine and integrator writes a cycle later, from this register
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) write_value <= '0;
    else if (reg_write) write_value <= reg_data;

  always_comb
    case (reg_address)
      CONTROL:           reg_read_data = {8'd0, state, control};
      CODES:             reg_read_data = {5'd0, trim, 2'd0, band};
      FINE:              reg_read_data = {6'd0, fine};
      INTEGRATOR:        reg_read_data = integrator;
      PROPORTIONAL:      reg_read_data = {7'd0, proportional};
      INTEGRAL:          reg_read_data = {7'd0, integral};
      GAIN_PLAIN:        reg_read_data = gain_plain;
      GAIN_VERNIER:      reg_read_data = gain_vernier;
      OFFSET_FIXED:      reg_read_data = offset_fixed;
      OFFSET_PLAIN:      reg_read_data = offset_plain;
      OFFSET_VERNIER:    reg_read_data = offset_vernier;
      VERNIER_TRIM_STEP: reg_read_data = vernier_trim_step;
      FINE_GAIN:         reg_read_data = fine_gain;
      STATUS:            reg_read_data = {8'd0, fail_step, cal_fail, cfg_error, lol, lock};
      BAND_STEP:         reg_read_data = {6'd0, band_step};
      default:           reg_read_data = '0;
    endcase

endmodule
