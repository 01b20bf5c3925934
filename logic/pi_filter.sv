`timescale 1ps/1ps

module pi_filter (
  input  logic               ref_clk,
  input  logic               rst_n,
  input  logic               enable,
  input  logic               wide,
  input  logic [8:0]         proportional,
  input  logic [8:0]         integral,
  input  logic [15:0]        gain_plain,
  input  logic [15:0]        gain_vernier,
  input  logic [9:0]         band_step,
  input  logic               band_at_slowest,
  input  logic               band_at_fastest,
  input  logic signed [10:0] count,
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

  `include "carry_save.svh"

  // gain codes {e, m} are m * 2^(e - 10); the wake bandwidth adds 1 and 2 to the exponents
  logic [4:0] m_p, m_i;
  logic [4:0] e_p, e_i;

  assign m_p = proportional[4:0];
  assign m_i = integral[4:0];
  assign e_p = {1'b0, proportional[8:5]} + (wide ? 5'd1 : 5'd0);
  assign e_i = {1'b0, integral[8:5]} + (wide ? 5'd2 : 5'd0);

  // Combined gains in 2^-16 fine lsb per count, a cycle behind the registers. The mantissa's products
  // are written as sums of shifted rows, which map to one carry-save tree and a prefix adder.
  function automatic logic [23:0] combine(input logic [4:0] mantissa, input logic [4:0] exponent,
                                          input logic [15:0] tdc_gain);
    logic [15:0][47:0] rows;
    logic [37:0]       product;
    rows = '0;
    for (int j = 0; j < 5; j++)
      rows[j] = mantissa[j] ? 48'(tdc_gain) << j : 48'd0;
    product = 38'(sum16_48(rows)) << exponent;
    combine = product[37:34] != '0 ? '1 : product[33:10];
  endfunction

  // bias terms in 2^-16 fine lsb, for a bias in 2^-17 dco periods
  function automatic logic signed [33:0] scale_bias(input logic [4:0] mantissa, input logic [4:0] exponent,
                                                    input logic signed [21:0] bias);
    logic [15:0][47:0]  rows;
    logic signed [27:0] product;
    rows = '0;
    for (int j = 0; j < 5; j++)
      rows[j] = mantissa[j] ? 48'(bias) << j : 48'd0;
    product    = $signed(28'(sum16_48(rows)));
    scale_bias = exponent >= 5'd11 ? 34'(product) <<< (exponent - 5'd11) : 34'(product >>> (5'd11 - exponent));
  endfunction

  logic [23:0]        p_plain, p_vernier, q_plain, q_vernier;
  logic signed [33:0] bp_plus, bp_minus, bi_plus, bi_minus;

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

  // The window's terms (count times gain, less the scaled bias) are reduced to a carry-save pair in
  // the cycle after the tdc is read, and the state takes them in the next, so the count's path and the
  // state's own recursion each have a cycle. Negative windows use the negated gain, so the count enters
  // as plain partial products.
  localparam int W = 40;

  function automatic logic [2*W-1:0] add3(input logic [W-1:0] a, input logic [W-1:0] b, input logic [W-1:0] c);
    add3 = {(a & b | a & c | b & c) << 1, a ^ b ^ c};
  endfunction

  // thirteen rows to two: the signed count's eleven partial products, the complemented bias, the ones
  function automatic logic [2*W-1:0] reduce13(input logic [12:0][W-1:0] rows);
    logic [W-1:0] a [9];
    logic [W-1:0] b [6];
    logic [W-1:0] c [4];
    logic [W-1:0] d [3];
    for (int k = 0; k < 4; k++)
      {a[2*k+1], a[2*k]} = add3(rows[3*k], rows[3*k+1], rows[3*k+2]);
    a[8] = rows[12];
    for (int k = 0; k < 3; k++)
      {b[2*k+1], b[2*k]} = add3(a[3*k], a[3*k+1], a[3*k+2]);
    {c[1], c[0]} = add3(b[0], b[1], b[2]);
    {c[3], c[2]} = add3(b[3], b[4], b[5]);
    {d[1], d[0]} = add3(c[0], c[1], c[2]);
    d[2] = c[3];
    reduce13 = add3(d[0], d[1], d[2]);
  endfunction

  logic [23:0]        p_mode, q_mode;
  logic signed [33:0] bp, bi;

  assign p_mode = vernier ? p_vernier : p_plain;
  assign q_mode = vernier ? q_vernier : q_plain;
  assign bp     = negative ? bp_minus : bp_plus;
  assign bi     = negative ? bi_minus : bi_plus;

  // the count's sign bit weighs -2^10, so its row is the complement with a one in the last row
  logic [12:0][W-1:0] p_rows, q_rows;

  for (genvar j = 0; j < 10; j++) begin : count_rows
    assign p_rows[j] = count[j] ? W'(p_mode) << j : '0;
    assign q_rows[j] = count[j] ? W'(q_mode) << j : '0;
  end

  assign p_rows[10] = count[10] ? ~(W'(p_mode) << 10) : '0;
  assign q_rows[10] = count[10] ? ~(W'(q_mode) << 10) : '0;
  assign p_rows[11] = ~W'(bp);
  assign q_rows[11] = ~W'(bi);
  assign p_rows[12] = W'(1) + W'(count[10]);
  assign q_rows[12] = W'(1) + W'(count[10]);

  // window terms in 2^-16 fine lsb, as carry-save pairs
  logic [W-1:0] term_p [2];
  logic [W-1:0] term_i [2];
  logic         term_valid;

  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      term_p[0]  <= '0;
      term_p[1]  <= '0;
      term_i[0]  <= '0;
      term_i[1]  <= '0;
      term_valid <= 1'b0;
    end else begin
      {term_p[1], term_p[0]} <= reduce13(p_rows);
      {term_i[1], term_i[0]} <= reduce13(q_rows);
      term_valid             <= window_valid;
    end

  // re-centring correction, in 2^-10 lsb
  logic               recentre_slower, recentre_faster;
  logic signed [31:0] recentre;

  assign recentre = recentre_slower ?  $signed({12'd0, band_step, 10'd0})
                  : recentre_faster ? -$signed({12'd0, band_step, 10'd0}) : 32'sd0;

  // State rows in 2^-16 lsb, as fine as the window's terms, so that the pole's product and the terms
  // are floored once, together. The pole is fixed at 5/8 (7.8 MHz, four times the bandwidth), so
  // 40 (I - S) is two rows of I and two of the complement of S, whose ones go in a row of their own.
  logic [W-1:0] s_rows [9];
  logic [W-1:0] e1 [6];
  logic [W-1:0] e2 [4];
  logic [W-1:0] e3 [3];
  logic [W-1:0] l5 [2];
  logic [W-1:0] i5 [2];

  always_comb begin
    s_rows[0] = W'({state, 6'd0});
    s_rows[1] = W'(recentre) << 6;
    s_rows[2] = term_p[0];
    s_rows[3] = term_p[1];
    s_rows[4] = W'(integrator) << 5;
    s_rows[5] = W'(integrator) << 3;
    s_rows[6] = ~(W'(state) << 5);
    s_rows[7] = ~(W'(state) << 3);
    s_rows[8] = W'(2);

    for (int k = 0; k < 3; k++)
      {e1[2*k+1], e1[2*k]} = add3(s_rows[3*k], s_rows[3*k+1], s_rows[3*k+2]);
    {e2[1], e2[0]} = add3(e1[0], e1[1], e1[2]);
    {e2[3], e2[2]} = add3(e1[3], e1[4], e1[5]);
    {e3[1], e3[0]} = add3(e2[0], e2[1], e2[2]);
    e3[2] = e2[3];
    {l5[1], l5[0]} = add3(e3[0], e3[1], e3[2]);

    {i5[1], i5[0]} = add3(W'(integrator) << 6, W'(recentre) << 6, term_i[0]);
  end

  logic [W-1:0] i6 [2];
  assign {i6[1], i6[0]} = add3(i5[0], i5[1], term_i[1]);

  // one adder each, and a second one that rounds
  logic [W-1:0]       round_sum, round_carry;
  logic signed [W-1:0] s_total, s_rounded, i_total;
  logic signed [31:0] s_raw, i_raw;

  assign {round_carry, round_sum} = add3(l5[0], l5[1], W'(512) << 6);
  assign s_total   = $signed(l5[0] + l5[1]);
  assign s_rounded = $signed(round_sum + round_carry);
  assign i_total   = $signed(i6[0] + i6[1]);
  assign s_raw     = 32'(s_total >>> 6);
  assign i_raw     = 32'(i_total >>> 6);

  // round half up, clamp, and hold the integrator while clamped
  logic        low, high;
  logic [10:0] rounded;
  logic [19:0] state_next;
  logic [9:0]  fine_next;
  logic [19:0] integrator_next;

  assign low     = s_total[W-1];
  assign high    = !s_total[W-1] && s_total[W-2:26] != '0;
  assign rounded = 11'(s_rounded >>> 16);

  assign state_next      = low ? 20'd0 : high ? 20'hfffff : s_raw[19:0];
  assign fine_next       = low ? 10'd0 : (high || rounded[10]) ? 10'd1023 : rounded[9:0];
  assign integrator_next = i_raw[31] ? 20'd0 : i_raw[30:20] != '0 ? 20'hfffff : i_raw[19:0];

  // middle 80% of the fine range
  localparam logic [19:0] INTEGRATOR_LOW  = 20'(102 * 1024);
  localparam logic [19:0] INTEGRATOR_HIGH = 20'(921 * 1024);

  // a request waits for the next update, which takes the band step and its correction together
  logic [3:0] recentre_wait;
  logic       consume;

  assign consume     = enable && term_valid && !load_fine && !load_integrator;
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
