`timescale 1ps/1ps

module standby_ctrl (
  input  logic               ref_clk,
  input  logic               rst_n,
  input  logic               standby_req,
  input  logic               allowed,
  input  logic               abort,
  input  logic               codes_valid,
  input  logic [8:0]         integral,
  input  logic [19:0]        integrator,
  input  logic [9:0]         band_step,
  input  logic [5:0]         band,
  input  logic signed [17:0] residue,
  input  logic               residue_valid,
  output logic               standby,
  output logic               waking,
  output logic               en_dco,
  output logic               en_div,
  output logic               en_out_allowed,
  output logic               tdc_hold,
  output logic               preload,
  output logic [15:0]        preload_value,
  output logic               band_slower,
  output logic               band_faster,
  output logic               wake_done,
  output logic               wake_search
);

  `include "reset_defaults.svh"
  `include "carry_save.svh"

  localparam int DCO_START = 2;

  typedef enum logic [3:0] {
    RUN, GATE, STOP_DIVIDER, STOP_DCO, SLEEP, START_DCO, RELEASE, SETTLE, DISCARD, SLOPE, SCALE, SUM, PRELOAD
  } phase_t;

  phase_t      phase;
  logic [1:0]  request_sync;
  logic [2:0]  timer;
  logic [2:0]  samples;
  logic        divider_request;
  logic signed [20:0] early_sum, late_sum;

  assign waking = phase == START_DCO || phase == RELEASE || phase == SETTLE || phase == DISCARD
               || phase == SLOPE || phase == SCALE || phase == SUM || phase == PRELOAD;

  // the divider restarts on a rising edge of ref, so the loop closes from the dco start-up delay alone
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) en_div <= 1'b1;
    else        en_div <= divider_request;

  // frequency error from four samples: (r3 + r4 - r1 - r2) / 4 dco periods a cycle, through 1 / kdco = ki / KI0,
  // one product a cycle
  logic signed [20:0] slope_sum;
  logic signed [26:0] slope_scaled;
  logic signed [43:0] correction_product;
  logic signed [43:0] correction;
  logic signed [22:0] preloaded;
  logic [4:0]         m_i, e_i;

  assign m_i        = integral[4:0];
  assign e_i        = {1'b0, integral[8:5]};
  assign slope_sum  = late_sum - early_sum;
  assign correction = correction_product >>> (5'd20 - e_i);

  // the products as rows of shifted copies
  logic [15:0][47:0] slope_rows, scale_rows;

  for (genvar j = 0; j < 16; j++) begin : product_rows
    assign slope_rows[j] = j < 5 && m_i[j % 5] ? 48'(slope_sum) << j : 48'd0;
    assign scale_rows[j] = LOOP_INVERSE_INTEGRAL[j] ? 48'(slope_scaled) << j : 48'd0;
  end

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      phase           <= RUN;
      request_sync    <= '0;
      timer           <= '0;
      samples         <= '0;
      early_sum       <= '0;
      late_sum        <= '0;
      slope_scaled       <= '0;
      correction_product <= '0;
      preloaded          <= '0;
      divider_request    <= 1'b1;
      standby         <= 1'b0;
      en_dco          <= 1'b1;
      en_out_allowed  <= 1'b1;
      tdc_hold        <= 1'b0;
      preload         <= 1'b0;
      preload_value   <= '0;
      band_slower     <= 1'b0;
      band_faster     <= 1'b0;
      wake_done       <= 1'b0;
      wake_search     <= 1'b0;
    end else begin
      request_sync <= {request_sync[0], standby_req};
      preload      <= 1'b0;
      band_slower  <= 1'b0;
      band_faster  <= 1'b0;
      wake_done    <= 1'b0;
      wake_search  <= 1'b0;

      if (abort) begin
        phase           <= RUN;
        standby         <= 1'b0;
        tdc_hold        <= 1'b0;
        en_dco          <= 1'b1;
        divider_request <= 1'b1;
        en_out_allowed  <= 1'b1;
      end else case (phase)
        RUN:
          if (request_sync[1] && allowed) begin
            phase          <= GATE;
            standby        <= 1'b1;
            tdc_hold       <= 1'b1;
            en_out_allowed <= 1'b0;
          end

        // output gated first, then the divider, then the dco
        GATE: begin
          divider_request <= 1'b0;
          phase           <= STOP_DIVIDER;
        end

        STOP_DIVIDER: phase <= STOP_DCO;

        STOP_DCO: begin
          en_dco <= 1'b0;
          phase  <= SLEEP;
        end

        SLEEP:
          if (!request_sync[1]) begin
            en_dco <= 1'b1;
            timer  <= 3'(DCO_START);
            phase  <= START_DCO;
          end

        START_DCO:
          if (timer == 3'd1) begin
            divider_request <= 1'b1;
            phase           <= RELEASE;
          end else
            timer <= timer - 3'd1;

        // one cycle more, so the predictions in flight are those of the restarted divider
        RELEASE:
          phase <= SETTLE;

        SETTLE:
          if (!codes_valid) begin
            phase          <= RUN;
            standby        <= 1'b0;
            tdc_hold       <= 1'b0;
            en_out_allowed <= 1'b1;
            wake_search    <= 1'b1;
          end else begin
            tdc_hold  <= 1'b0;
            samples   <= '0;
            early_sum <= '0;
            late_sum  <= '0;
            phase     <= DISCARD;
          end

        DISCARD:
          if (residue_valid) begin
            samples <= samples + 3'd1;
            if (samples < 3'd2)
              early_sum <= early_sum + 21'(residue);
            else
              late_sum <= late_sum + 21'(residue);
            if (samples == 3'd3)
              phase <= SLOPE;
          end

        SLOPE: begin
          slope_scaled <= $signed(27'(sum16_48(slope_rows)));
          phase        <= SCALE;
        end

        SCALE: begin
          correction_product <= $signed(44'(sum16_48(scale_rows)));
          phase              <= SUM;
        end

        SUM: begin
          preloaded <= $signed({3'd0, integrator}) + 23'(correction);
          phase     <= PRELOAD;
        end

        // preload the integrator, and step the band when the word would leave its middle 80%
        PRELOAD: begin
          preload <= 1'b1;
          if (preloaded > $signed(23'(921 * 1024)) && band != 6'd0) begin
            band_faster   <= 1'b1;
            preload_value <= clamp(preloaded - $signed({3'd0, band_step, 10'd0}));
          end else if (preloaded < $signed(23'(102 * 1024)) && band != 6'd63) begin
            band_slower   <= 1'b1;
            preload_value <= clamp(preloaded + $signed({3'd0, band_step, 10'd0}));
          end else
            preload_value <= clamp(preloaded);
          phase          <= RUN;
          standby        <= 1'b0;
          en_out_allowed <= 1'b1;
          wake_done      <= 1'b1;
        end

        default: phase <= RUN;
      endcase
    end
  end

  function automatic logic [15:0] clamp(input logic signed [22:0] value);
    clamp = value < 0 ? 16'd0 : value > $signed(23'h0fffff) ? 16'hffff : value[19:4];
  endfunction

endmodule
