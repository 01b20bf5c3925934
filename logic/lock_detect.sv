`timescale 1ps/1ps

module lock_detect (
  input  logic               ref_clk,
  input  logic               rst_n,
  input  logic               clear,
  input  logic               clear_lol,
  input  logic               enable,
  input  logic               hold_off,
  input  logic               hold_lock,
  input  logic [20:0]        ratio,
  input  logic signed [17:0] residue,
  input  logic               residue_valid,
  input  logic signed [21:0] residue_sum,
  input  logic               clamped,
  input  logic               updated,
  output logic               lock,
  output logic               lol,
  output logic               settled
);

  // 16 times 50 ps and 1 ns, in 2^-12 dco periods at 20 ns / N.f
  logic [21:0] mean_limit, raw_limit;

  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      mean_limit <= '0;
      raw_limit  <= '0;
    end else begin
      mean_limit <= 22'((32'(ratio) * 32'd164) >> 16);
      raw_limit  <= 22'((32'(ratio) * 32'd205) >> 16);
    end

  logic [21:0] mean_magnitude;
  logic [17:0] raw_magnitude;
  logic [4:0]  filled;
  logic [6:0]  good;
  logic [2:0]  bad;

  // half of the lock count: the loop has settled enough to measure the fixed offset
  assign settled = lock || good[6] || good[5];

  assign mean_magnitude = residue_sum[21] ? 22'(-residue_sum) : 22'(residue_sum);
  assign raw_magnitude  = residue[17] ? 18'(-residue) : 18'(residue);

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      filled <= '0;
      good   <= '0;
      bad    <= '0;
      lock   <= 1'b0;
      lol    <= 1'b0;
    end else begin
      if (clear_lol)
        lol <= 1'b0;

      if (clear || !enable) begin
        filled <= '0;
        good   <= '0;
        bad    <= '0;
        lock   <= 1'b0;
      end else if (residue_valid) begin
        // the mean counts once 16 windows have filled it
        if (!filled[4])
          filled <= filled + 5'd1;
        if (filled[4] && mean_magnitude < mean_limit) begin
          if (good != 7'd64)
            good <= good + 7'd1;
        end else
          good <= '0;
        if (good == 7'd64 && !lock && !hold_lock)
          lock <= 1'b1;

        // loss of lock: four raw samples over 1 ns in a row, or a clamped fine word
        bad <= raw_magnitude > 18'(raw_limit) ? (bad == 3'd4 ? bad : bad + 3'd1) : 3'd0;
        if (lock && !hold_off && raw_magnitude > 18'(raw_limit) && bad == 3'd3) begin
          lock <= 1'b0;
          lol  <= 1'b1;
          good <= '0;
        end
      end
      if (enable && !clear && lock && !hold_off && updated && clamped) begin
        lock <= 1'b0;
        lol  <= 1'b1;
        good <= '0;
      end
    end
  end

endmodule
