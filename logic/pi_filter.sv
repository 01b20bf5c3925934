`timescale 1ps/1ps

module pi_filter (
  input  logic               ref_clk,
  input  logic               rst_n,
  input  logic               enable,
  input  logic               wide,
  input  logic [8:0]         proportional,
  input  logic [8:0]         integral,
  input  logic [8:0]         pole,
  input  logic [15:0]        gain_plain,
  input  logic [15:0]        gain_vernier,
  input  logic [9:0]         band_step,
  input  logic               band_at_slowest,
  input  logic               band_at_fastest,
  input  logic [9:0]         count,
  input  logic               negative,
  input  logic               vernier,
  input  logic               window_valid,
  input  logic signed [21:0] bias_plus_next,
  input  logic signed [21:0] bias_minus_next,
  input  logic               load_fine,
  input  logic [9:0]         load_fine_value,
  input  logic               load_integrator,
  input  logic [15:0]        load_integrator_value,
  output logic [9:0]         fine,
  output logic [19:0]        integrator,
  output logic [19:0]        state,
  output logic               clamped,
  output logic               updated,
  output logic               band_slower,
  output logic               band_faster
);

  // gain codes {e, m} are m * 2^(e - 10); the wake bandwidth adds 1 and 2 to the exponents
  logic [4:0] m_p, m_i, m_a;
  logic [4:0] e_p, e_i, e_a;

  assign m_p = proportional[4:0];
  assign m_i = integral[4:0];
  assign m_a = pole[4:0];
  assign e_p = {1'b0, proportional[8:5]} + (wide ? 5'd1 : 5'd0);
  assign e_i = {1'b0, integral[8:5]} + (wide ? 5'd2 : 5'd0);
  assign e_a = pole[8:5] > 4'd10 ? 5'd10 : {1'b0, pole[8:5]};

  // combined gains in 2^-10 fine lsb per count, a cycle behind the registers
  function automatic logic [17:0] combine(input logic [4:0] mantissa, input logic [4:0] exponent,
                                          input logic [15:0] tdc_gain);
    logic [37:0] product;
    product = (38'(mantissa) * 38'(tdc_gain)) << exponent;
    combine = product[37:34] != '0 ? '1 : product[33:16];
  endfunction

  // bias terms in 2^-10 fine lsb, for a bias in 2^-17 dco periods
  function automatic logic signed [27:0] scale_bias(input logic [4:0] mantissa, input logic [4:0] exponent,
                                                    input logic signed [21:0] bias);
    logic signed [27:0] product;
    product    = 28'(bias) * $signed({1'b0, mantissa});
    scale_bias = exponent >= 5'd17 ? product : product >>> (5'd17 - exponent);
  endfunction

  logic [17:0]        p_plain, p_vernier, q_plain, q_vernier;
  logic signed [27:0] bp_plus, bp_minus, bi_plus, bi_minus;

  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      p_plain   <= '0;
      p_vernier <= '0;
      q_plain   <= '0;
      q_vernier <= '0;
      bp_plus   <= '0;
      bp_minus  <= '0;
      bi_plus   <= '0;
      bi_minus  <= '0;
    end else begin
      p_plain   <= combine(m_p, e_p, gain_plain);
      p_vernier <= combine(m_p, e_p, gain_vernier);
      q_plain   <= combine(m_i, e_i, gain_plain);
      q_vernier <= combine(m_i, e_i, gain_vernier);
      bp_plus   <= scale_bias(m_p, e_p, bias_plus_next);
      bp_minus  <= scale_bias(m_p, e_p, bias_minus_next);
      bi_plus   <= scale_bias(m_i, e_i, bias_plus_next);
      bi_minus  <= scale_bias(m_i, e_i, bias_minus_next);
    end

  // pole term, from registers only
  logic signed [21:0] gap;
  logic signed [26:0] pole_product;
  logic signed [26:0] pole_term;

  assign gap          = $signed({2'b00, integrator}) - $signed({2'b00, state});
  assign pole_product = 27'(gap) * $signed({1'b0, m_a});
  assign pole_term    = pole_product >>> (5'd10 - e_a);

  // re-centring correction, in 2^-10 lsb
  logic               recentre_slower, recentre_faster;
  logic signed [31:0] recentre;

  assign recentre = recentre_slower ?  $signed({12'd0, band_step, 10'd0})
                  : recentre_faster ? -$signed({12'd0, band_step, 10'd0}) : 32'sd0;

  // One carry-save sum into one adder. The sign of the window selects a negated gain, so the count
  // enters the tree as plain partial products and no adder sits before it.
  logic signed [18:0] p_signed, q_signed;
  logic signed [27:0] bp, bi;
  logic signed [31:0] s_raw, i_raw;

  assign p_signed = negative ? -$signed({1'b0, vernier ? p_vernier : p_plain})
                             :  $signed({1'b0, vernier ? p_vernier : p_plain});
  assign q_signed = negative ? -$signed({1'b0, vernier ? q_vernier : q_plain})
                             :  $signed({1'b0, vernier ? q_vernier : q_plain});
  assign bp       = negative ? bp_minus : bp_plus;
  assign bi       = negative ? bi_minus : bi_plus;

  assign s_raw = $signed({12'd0, state}) + 32'(pole_term) + $signed({1'b0, count}) * 32'(p_signed) - 32'(bp) + recentre;
  assign i_raw = $signed({12'd0, integrator}) + $signed({1'b0, count}) * 32'(q_signed) - 32'(bi) + recentre;

  // round half up, clamp, and hold the integrator while clamped
  logic        low, high;
  logic [10:0] rounded;
  logic [19:0] state_next;
  logic [9:0]  fine_next;
  logic [19:0] integrator_next;

  assign low     = s_raw[31];
  assign high    = !s_raw[31] && s_raw[30:20] != '0;
  assign rounded = 11'(s_raw[19:10]) + 11'(s_raw[9]);

  assign state_next      = low ? 20'd0 : high ? 20'hfffff : s_raw[19:0];
  assign fine_next       = low ? 10'd0 : (high || rounded[10]) ? 10'd1023 : rounded[9:0];
  assign integrator_next = i_raw[31] ? 20'd0 : i_raw[30:20] != '0 ? 20'hfffff : i_raw[19:0];

  // middle 80% of the fine range
  localparam logic [19:0] INTEGRATOR_LOW  = 20'(102 * 1024);
  localparam logic [19:0] INTEGRATOR_HIGH = 20'(921 * 1024);

  // a request waits for the next update, which takes the band step and its correction together
  logic [3:0] recentre_wait;
  logic       consume;

  assign consume     = enable && window_valid && !load_fine && !load_integrator;
  assign band_slower = consume && recentre_slower;
  assign band_faster = consume && recentre_faster;

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= 20'(512 * 1024);
      fine            <= 10'd512;
      integrator      <= 20'(512 * 1024);
      clamped         <= 1'b0;
      updated         <= 1'b0;
      recentre_slower <= 1'b0;
      recentre_faster <= 1'b0;
      recentre_wait   <= '0;
    end else begin
      updated <= 1'b0;
      if (load_fine) begin
        state <= {load_fine_value, 10'd0};
        fine  <= load_fine_value;
      end
      if (load_integrator)
        integrator <= {load_integrator_value, 4'b0000};

      if (!enable) begin
        clamped         <= 1'b0;
        recentre_slower <= 1'b0;
        recentre_faster <= 1'b0;
      end else if (consume) begin
        state           <= state_next;
        fine            <= fine_next;
        clamped         <= low || high;
        updated         <= 1'b1;
        recentre_slower <= 1'b0;
        recentre_faster <= 1'b0;
        if (!(low || high))
          integrator <= integrator_next;

        // one band step at most every 16 windows, never while clamped
        if (recentre_wait != '0)
          recentre_wait <= recentre_wait - 4'd1;
        else if (!(low || high) && band_step != '0) begin
          if (integrator_next < INTEGRATOR_LOW && !band_at_slowest) begin
            recentre_slower <= 1'b1;
            recentre_wait   <= '1;
          end else if (integrator_next > INTEGRATOR_HIGH && !band_at_fastest) begin
            recentre_faster <= 1'b1;
            recentre_wait   <= '1;
          end
        end
      end
    end
  end

endmodule
