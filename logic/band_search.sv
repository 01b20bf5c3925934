`timescale 1ps/1ps

module band_search (
  input  logic               ref_clk,
  input  logic               rst_n,
  input  logic               ckv,
  input  logic               ckv_rst_n,
  input  logic               start,
  input  logic               abort,
  input  logic [4:0]         int_word,
  input  logic [20:0]        ratio,
  output logic               busy,
  output logic               done,
  output logic               out_of_range,
  output logic               gain_out_of_range,
  output logic               band_load,
  output logic [5:0]         band_value,
  output logic               fine_load,
  output logic [9:0]         fine_value,
  output logic               gains_load,
  output logic [8:0]         proportional_value,
  output logic [8:0]         integral_value,
  output logic               fine_gain_load,
  output logic [15:0]        fine_gain_value,
  output logic               band_step_load,
  output logic [9:0]         band_step_value,
  output logic               tdc_load,
  output logic [15:0]        gain_plain_value,
  output logic [15:0]        gain_vernier_value,
  output logic signed [15:0] offset_plain_value,
  output logic signed [15:0] offset_vernier_value
);

  `include "reset_defaults.svh"
  `include "gain_code.svh"

  localparam int SETTLE         = 8;
  localparam int SEARCH_WINDOW  = 256;
  localparam int GAIN_WINDOW    = 4096;
  localparam int LOCAL_WINDOW   = 8192;
  localparam int LOCAL_SPAN     = 256;

  // lower end of the local span about a fine word, kept inside the fine range
  function automatic logic [9:0] centred(input logic [9:0] fine);
    if (fine < 10'(LOCAL_SPAN / 2))
      centred = '0;
    else if (fine > 10'(1023 - LOCAL_SPAN / 2))
      centred = 10'(1023 - LOCAL_SPAN);
    else
      centred = fine - 10'(LOCAL_SPAN / 2);
  endfunction

  // ckv edges, counted in their own domain and read through a gray code
  logic [13:0] ckv_count, ckv_gray, gray_meta, gray_sync, edges_now;

  always_ff @(posedge ckv or negedge ckv_rst_n)
    if (!ckv_rst_n) begin
      ckv_count <= '0;
      ckv_gray  <= '0;
    end else begin
      ckv_count <= ckv_count + 14'd1;
      ckv_gray  <= (ckv_count + 14'd1) ^ ((ckv_count + 14'd1) >> 1);
    end

  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= ckv_gray;
      gray_sync <= gray_meta;
    end

  for (genvar i = 0; i < 14; i++) begin : gray_to_binary
    assign edges_now[i] = ^gray_sync[13:i];
  end

  // steps
  typedef enum logic [3:0] {
    IDLE, SEARCH, NEAR, NEXT, GAIN_LOW, GAIN_HIGH, DIVIDE_STEP, DIVIDE_FINE, LOCAL_LOW, LOCAL_HIGH,
    DIVIDE_P, DIVIDE_I, DIVIDE_LOCAL, SCALE
  } step_t;

  step_t       step;
  logic [13:0] timer;
  logic        counting;
  logic [13:0] edges_start;
  logic [13:0] edges;
  logic [2:0]  bit_index;
  logic [5:0]  code;
  logic [18:0] cycles, cycles_near, cycles_next, cycles_low;
  logic [5:0]  top, bits;
  logic [1:0]  encoded;
  logic [13:0] window;
  logic [9:0]  local_low;

  // DCO cycles in the window and its target, N.f times the window, both in 2^-16 cycles
  logic [34:0] target_search, measured;
  assign target_search = 35'(ratio) << 8;
  assign edges         = edges_now - edges_start;
  assign measured      = 35'(cycles) << 16;

  logic signed [35:0] difference_near, difference_next;
  logic [35:0]        error_near, error_next;

  assign difference_near = $signed({1'b0, 35'(cycles_near) << 16}) - $signed({1'b0, target_search});
  assign difference_next = $signed({1'b0, measured}) - $signed({1'b0, target_search});
  assign error_near      = difference_near[35] ? 36'(-difference_near) : 36'(difference_near);
  assign error_next      = difference_next[35] ? 36'(-difference_next) : 36'(difference_next);

  // a window's count is registered, then its dco cycles, then its comparisons, and the step acts on
  // the cycle after
  logic [13:0] edges_q;
  logic        ended, compared, ready;
  logic        fast_enough, near_better;

  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      edges_q     <= '0;
      cycles      <= '0;
      ended       <= 1'b0;
      compared    <= 1'b0;
      ready       <= 1'b0;
      fast_enough <= 1'b0;
      near_better <= 1'b0;
    end else begin
      ended       <= timer == 14'd1 && counting && !abort;
      compared    <= ended && !abort;
      ready       <= compared && !abort;
      fast_enough <= measured >= target_search;
      near_better <= error_near <= error_next;
      if (timer == 14'd1 && counting)
        edges_q <= edges;
      if (ended)
        cycles <= 19'(edges_q * int_word);
    end

  // restoring division, one quotient bit a cycle
  logic [39:0] dividend, quotient;
  logic [16:0] remainder;
  logic [15:0] divisor;
  logic [5:0]  division_bit;
  logic        dividing;
  logic [16:0] trial;

  assign trial = {remainder[15:0], dividend[39]};

  logic [1:0]         scale_index;
  logic [4:0]         scale_bit;
  logic [47:0]        scale_sum;
  logic [24:0]        next_constant;
  logic [47:0]        scale_term;
  logic [15:0]        scaled [4];

  // the constant of the next value, which scale_term takes when a value is done
  always_comb
    case (scale_index)
      2'd0:    next_constant = SCALE_GAIN_VERNIER;
      2'd1:    next_constant = SCALE_OFFSET_PLAIN;
      default: next_constant = SCALE_OFFSET_VERNIER;
    endcase

  assign gain_plain_value     = scaled[0];
  assign gain_vernier_value   = scaled[1];
  assign offset_plain_value   = $signed(scaled[2]);
  assign offset_vernier_value = $signed(scaled[3]);
  logic signed [26:0] fine_offset;
  logic [9:0]         first_fine;
  logic               gain_counted;

  // the fine word from the secant, and a count pair that rises by 512 to 65535 cycles
  assign first_fine   = fine_offset[26] ? 10'(40'd256 - quotient) : 10'(40'd256 + quotient);
  assign gain_counted = cycles > cycles_low && cycles - cycles_low >= 19'd512 && cycles - cycles_low <= 19'd65535;

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      step               <= IDLE;
      timer              <= '0;
      counting           <= 1'b0;
      edges_start        <= '0;
      bit_index          <= '0;
      code               <= '0;
      window             <= '0;
      local_low          <= '0;
      cycles_near        <= '0;
      cycles_next        <= '0;
      cycles_low         <= '0;
      busy               <= 1'b0;
      done               <= 1'b0;
      out_of_range       <= 1'b0;
      gain_out_of_range  <= 1'b0;
      band_load          <= 1'b0;
      band_value         <= '0;
      fine_load          <= 1'b0;
      fine_value         <= 10'd512;
      gains_load         <= 1'b0;
      proportional_value <= '0;
      integral_value     <= '0;
      fine_gain_load     <= 1'b0;
      fine_gain_value    <= '0;
      band_step_load     <= 1'b0;
      band_step_value    <= '0;
      tdc_load           <= 1'b0;
      scale_index        <= '0;
      scale_bit          <= '0;
      scale_sum          <= '0;
      scale_term         <= '0;
      for (int i = 0; i < 4; i++)
        scaled[i] <= '0;
      fine_offset        <= '0;
      dividend           <= '0;
      quotient           <= '0;
      remainder          <= '0;
      divisor            <= '0;
      division_bit       <= '0;
      dividing           <= 1'b0;
      top                <= '0;
      bits               <= '0;
      encoded            <= '0;
    end else begin
      band_load      <= 1'b0;
      fine_load      <= 1'b0;
      gains_load     <= 1'b0;
      fine_gain_load <= 1'b0;
      band_step_load <= 1'b0;
      tdc_load       <= 1'b0;
      done           <= 1'b0;

      // a measurement: set the codes, let them settle, count over the window
      if (timer != '0) begin
        timer <= timer - 14'd1;
        if (timer == 14'd1 && !counting) begin
          counting    <= 1'b1;
          edges_start <= edges_now;
          timer       <= window + 14'd1;
        end else if (timer == 14'd1)
          counting <= 1'b0;
      end

      if (dividing) begin
        remainder <= trial >= {1'b0, divisor} ? trial - {1'b0, divisor} : trial;
        quotient  <= {quotient[38:0], trial >= {1'b0, divisor}};
        dividend  <= {dividend[38:0], 1'b0};
        division_bit <= division_bit - 6'd1;
        if (division_bit == 6'd1)
          dividing <= 1'b0;
      end

      if (abort) begin
        step     <= IDLE;
        busy     <= 1'b0;
        timer    <= '0;
        counting <= 1'b0;
        dividing <= 1'b0;
        encoded  <= '0;
      end else case (step)
        IDLE:
          if (start) begin
            busy              <= 1'b1;
            out_of_range      <= 1'b0;
            gain_out_of_range <= 1'b0;
            code              <= '0;
            bit_index         <= 3'd5;
            step              <= SEARCH;
            band_load         <= 1'b1;
            band_value        <= 6'd32;
            fine_load         <= 1'b1;
            fine_value        <= 10'd512;
            window            <= 14'(SEARCH_WINDOW);
            timer             <= 14'(SETTLE);
          end

        // successive approximation: keep a band bit when the band still runs at or above N.f
        SEARCH:
          if (ready) begin
            if (fast_enough)
              code <= band_value;
            if (bit_index == 3'd0) begin
              step       <= NEAR;
              band_load  <= 1'b1;
              band_value <= fast_enough ? band_value : code;
            end else begin
              bit_index  <= bit_index - 3'd1;
              band_load  <= 1'b1;
              band_value <= (fast_enough ? band_value : code) | (6'd1 << (bit_index - 3'd1));
            end
            timer <= 14'(SETTLE);
          end

        // the band found and the next slower one: take the one nearer N.f at mid-code
        NEAR:
          if (ready) begin
            cycles_near <= cycles;
            if (band_value == 6'd63) begin
              cycles_next <= '0;
              step        <= GAIN_LOW;
              fine_load   <= 1'b1;
              fine_value  <= 10'd256;
              window      <= 14'(GAIN_WINDOW);
            end else begin
              step       <= NEXT;
              band_load  <= 1'b1;
              band_value <= band_value + 6'd1;
            end
            timer <= 14'(SETTLE);
          end

        NEXT:
          if (ready) begin
            cycles_next <= cycles;
            if (near_better) begin
              band_load  <= 1'b1;
              band_value <= band_value - 6'd1;
            end
            step       <= GAIN_LOW;
            fine_load  <= 1'b1;
            fine_value <= 10'd256;
            window     <= 14'(GAIN_WINDOW);
            timer      <= 14'(SETTLE);
          end

        // secant from codes 256 and 768, for the band step and the first fine word
        GAIN_LOW:
          if (ready) begin
            cycles_low <= cycles;
            step       <= GAIN_HIGH;
            fine_load  <= 1'b1;
            fine_value <= 10'd768;
            timer      <= 14'(SETTLE);
          end

        GAIN_HIGH:
          if (ready) begin
            fine_load  <= 1'b1;
            fine_value <= 10'd512;
            if (!gain_counted) begin
              gain_out_of_range <= 1'b1;
              busy              <= 1'b0;
              step              <= IDLE;
            end else begin
              fine_offset  <= $signed({6'd0, ratio}) - $signed({4'd0, cycles_low, 4'd0});
              dividend     <= 40'(cycles_near > cycles_next ? cycles_near - cycles_next : '0) << 13;
              divisor      <= 16'(cycles - cycles_low);
              remainder    <= '0;
              quotient     <= '0;
              division_bit <= 6'd40;
              dividing     <= 1'b1;
              step         <= DIVIDE_STEP;
            end
          end

        DIVIDE_STEP:
          if (!dividing) begin
            if (cycles_next != '0) begin
              band_step_load  <= 1'b1;
              band_step_value <= quotient > 40'd1023 ? 10'd1023 : quotient[9:0];
            end
            dividend     <= 40'(fine_offset[26] ? -fine_offset : fine_offset) << 5;
            remainder    <= '0;
            quotient     <= '0;
            division_bit <= 6'd40;
            dividing     <= 1'b1;
            step         <= DIVIDE_FINE;
          end

        // The DCO is concave in the fine word, so the secant misses the gain where the loop runs by up
        // to a sixth. The gain is measured again over 256 codes about the first fine word.
        DIVIDE_FINE:
          if (!dividing) begin
            if (fine_offset[26] ? quotient > 40'd256 : quotient > 40'd767) begin
              out_of_range <= 1'b1;
              busy         <= 1'b0;
              step         <= IDLE;
            end else begin
              local_low  <= centred(first_fine);
              fine_load  <= 1'b1;
              fine_value <= centred(first_fine);
              window     <= 14'(LOCAL_WINDOW);
              timer      <= 14'(SETTLE);
              step       <= LOCAL_LOW;
            end
          end

        LOCAL_LOW:
          if (ready) begin
            cycles_low <= cycles;
            fine_load  <= 1'b1;
            fine_value <= local_low + 10'(LOCAL_SPAN);
            timer      <= 14'(SETTLE);
            step       <= LOCAL_HIGH;
          end

        // over twice the window and half the span the count keeps the secant's scale
        LOCAL_HIGH:
          if (ready) begin
            fine_load  <= 1'b1;
            fine_value <= local_low + 10'(LOCAL_SPAN / 2);
            if (!gain_counted) begin
              gain_out_of_range <= 1'b1;
              busy              <= 1'b0;
              step              <= IDLE;
            end else begin
              fine_gain_load  <= 1'b1;
              fine_gain_value <= 16'(cycles - cycles_low);
              fine_offset     <= $signed({6'd0, ratio}) - $signed({5'd0, cycles_low, 3'd0});
              dividend        <= 40'(LOOP_PROPORTIONAL) << 16;
              divisor         <= 16'(cycles - cycles_low);
              remainder       <= '0;
              quotient        <= '0;
              division_bit    <= 6'd40;
              dividing        <= 1'b1;
              step            <= DIVIDE_P;
            end
          end

        // PROPORTIONAL and INTEGRAL are LOOP * 2^21 / FINE_GAIN, each a gain code in three steps:
        // the top bit, the mantissa's bits, the rounding
        DIVIDE_P:
          if (!dividing && encoded == 2'd0) begin
            top     <= top_bit(quotient);
            encoded <= 2'd1;
          end else if (!dividing && encoded == 2'd1) begin
            bits    <= top_bits(quotient, top, 6'd19);
            encoded <= 2'd2;
          end else if (!dividing) begin
            encoded            <= 2'd0;
            proportional_value <= gain_pack(top, bits, 6'd19);
            dividend           <= 40'(LOOP_INTEGRAL) << 16;
            remainder          <= '0;
            quotient           <= '0;
            division_bit       <= 6'd40;
            dividing           <= 1'b1;
            step               <= DIVIDE_I;
          end

        DIVIDE_I:
          if (!dividing && encoded == 2'd0) begin
            top     <= top_bit(quotient);
            encoded <= 2'd1;
          end else if (!dividing && encoded == 2'd1) begin
            bits    <= top_bits(quotient, top, 6'd19);
            encoded <= 2'd2;
          end else if (!dividing) begin
            encoded        <= 2'd0;
            integral_value <= gain_pack(top, bits, 6'd19);
            gains_load     <= 1'b1;
            dividend       <= 40'(fine_offset[26] ? -fine_offset : fine_offset) << 5;
            remainder      <= '0;
            quotient       <= '0;
            division_bit   <= 6'd40;
            dividing       <= 1'b1;
            step           <= DIVIDE_LOCAL;
          end

        // fine word that puts the chosen band on N.f, from the local count
        DIVIDE_LOCAL:
          if (!dividing) begin
            step <= IDLE;
            busy <= 1'b0;
            if (fine_offset[26] ? quotient > 40'(local_low) : quotient > 40'(10'd1023 - local_low))
              out_of_range <= 1'b1;
            else begin
              fine_load   <= 1'b1;
              fine_value  <= fine_offset[26] ? local_low - 10'(quotient) : local_low + 10'(quotient);
              step        <= SCALE;
              busy        <= 1'b1;
              scale_index <= '0;
              scale_bit   <= '0;
              scale_sum   <= '0;
              scale_term  <= 48'(SCALE_GAIN_PLAIN);
            end
          end

        // The tdc's reset gains and offsets hold at N.f 20.1 in dco periods; each is scaled to this
        // N.f, one bit of the word a cycle.
        SCALE: begin
          scale_sum  <= scale_sum + (ratio[scale_bit] ? scale_term : 48'd0);
          scale_term <= scale_term << 1;
          if (scale_bit == 5'd20) begin
            scale_bit   <= '0;
            scale_sum   <= '0;
            scale_term  <= 48'(next_constant);
            scale_index <= scale_index + 2'd1;
            scaled[scale_index] <= 16'((scale_sum + (ratio[20] ? scale_term : 48'd0)) >> 32);
            if (scale_index == 2'd3) begin
              step       <= IDLE;
              busy       <= 1'b0;
              done       <= 1'b1;
              tdc_load   <= 1'b1;
            end
          end else
            scale_bit <= scale_bit + 5'd1;
        end

        default: step <= IDLE;
      endcase
    end
  end

endmodule
