`timescale 1ps/1ps

module pi_filter #(
  parameter real KP         = 150.0,
  parameter real KI         = 9.42,
  parameter real POLE       = 0.634,
  parameter int  FINE_INIT  = 512,
  parameter real STAGE_PS   = 80.0,
  parameter real VERNIER_PS = 10.0,
  parameter real TDCO_PS    = 995.0
) (
  input  logic               ref_clk,
  input  logic               rst_n,
  input  logic signed [10:0] signed_count,
  input  logic               vernier,
  input  logic signed [31:0] bias,
  input  logic               window_valid,
  output logic [9:0]         fine,
  output logic [15:0]        integrator,
  output logic               clamped
);

  // The residue reaches the filter as signed_count * gain - bias (bias in 2^-20 periods), and each
  // path scales both terms itself. This keeps the stage count to fine word inside one reference
  // cycle, where a residue multiplied again would not fit at the slow corner.
  localparam real PROP = KP * POLE;

  // gains per stage and per 2^-20 period, in 2^-28 lsb for the filter and 2^-30 lsb for the integrator
  localparam logic signed [47:0] PROP_STAGE    = PROP * STAGE_PS / TDCO_PS * 268435456.0;
  localparam logic signed [47:0] PROP_VERNIER  = PROP * VERNIER_PS / TDCO_PS * 268435456.0;
  localparam logic signed [47:0] PROP_BIAS     = PROP * 256.0;
  localparam logic signed [47:0] INTEG_STAGE   = KI * STAGE_PS / TDCO_PS * 1073741824.0;
  localparam logic signed [47:0] INTEG_VERNIER = KI * VERNIER_PS / TDCO_PS * 1073741824.0;
  localparam logic signed [47:0] INTEG_BIAS    = KI * 1024.0;
  localparam logic signed [47:0] POLE_GAIN     = POLE * 1024.0;

  // filter state in 1/256 lsb, integrator in 1/64 lsb
  logic [17:0]        filter;
  logic signed [47:0] prop_gain, integ_gain, smoothing, filter_next, integrator_next;

  assign prop_gain  = vernier ? PROP_VERNIER : PROP_STAGE;
  assign integ_gain = vernier ? INTEG_VERNIER : INTEG_STAGE;
  assign smoothing  = ($signed({30'd0, integrator, 2'b00}) - $signed({30'd0, filter})) * POLE_GAIN;

  assign filter_next = ($signed({30'd0, filter}) <<< 20) + (smoothing <<< 10)
                     + signed_count * prop_gain - bias * PROP_BIAS;
  assign integrator_next = ($signed({32'd0, integrator}) <<< 24) + 48'sd8388608
                         + signed_count * integ_gain - bias * INTEG_BIAS;

  // the fine word is the filter state truncated, and the integrator takes up the half lsb
  assign fine = filter[17:8];

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      filter     <= 18'(FINE_INIT * 256);
      integrator <= 16'(FINE_INIT * 64);
      clamped    <= 1'b0;
    end else if (window_valid) begin
      clamped <= filter_next[47] || filter_next[46:38] != '0;
      if (filter_next[47])
        filter <= '0;
      else if (filter_next[46:38] != '0)
        filter <= '1;
      else
        filter <= filter_next[37:20];

      if (integrator_next[47])
        integrator <= '0;
      else if (integrator_next[46:40] != '0)
        integrator <= '1;
      else
        integrator <= integrator_next[39:24];
    end
  end

endmodule
