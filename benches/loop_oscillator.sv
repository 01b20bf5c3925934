`timescale 1ps/1fs

// behavioural dco and divider of the settling run, fitted to the transistor benches at the corner
module loop_oscillator #(
  parameter int  BAND          = 32,       // band of the fitted points
  parameter real FREQUENCY_HZ  = 1.0e9,    // at BAND and FINE_CENTRE
  parameter real FINE_CENTRE   = 512.0,
  parameter real GAIN_HZ       = 85.0e3,   // per fine lsb at FINE_CENTRE
  parameter real CURVE_HZ      = 0.0,      // per lsb squared
  parameter real BAND_HZ       = 2.0e7,    // per band code
  parameter real LAG_PS        = 0.0,      // fine word to frequency, dead time
  parameter real POLE_PS       = 7000.0,   // fine word to frequency, time constant
  parameter real START_PS      = 30000.0,  // first dco edge
  parameter int  FIRST_OUT     = 4,        // dco edge of the first divider output
  parameter int  HIGH_PERIODS  = 10,       // divider output high time
  parameter real OUT_DELAY_PS  = 300.0,    // dco edge to divider output
  parameter real LATE_DELAY_PS = 300.0     // dco edge to the retimed output, two edges on
) (
  input  logic [5:0] band,
  input  logic [9:0] fine,
  input  logic [4:0] div_mod,
  output logic       ckv,
  output logic       ckv_late
);

  logic [9:0] fine_late;
  real    frequency, target, period;
  longint edge_count;
  longint next_out, pending_out;
  event   dco_edge;

  function automatic real set_frequency(input logic [5:0] band_code, input logic [9:0] fine_code);
    real offset;
    if ($isunknown(band_code) || $isunknown(fine_code))
      return FREQUENCY_HZ;
    offset = real'(fine_code) - FINE_CENTRE;
    return FREQUENCY_HZ + GAIN_HZ * offset + CURVE_HZ * offset * offset
           + BAND_HZ * (real'(band_code) - real'(BAND));
  endfunction

  always @(fine)
    fine_late <= #(LAG_PS) fine;

  // dco edges, the frequency following the set word through one pole
  initial begin
    ckv        = 1'b0;
    ckv_late   = 1'b0;
    edge_count  = 0;
    next_out    = FIRST_OUT;
    pending_out = -1000;
    #(START_PS);
    frequency = set_frequency(band, fine_late);
    forever begin
      ->dco_edge;
      target    = set_frequency(band, fine_late);
      period    = 1.0e12 / frequency;
      frequency = frequency + (target - frequency) * (1.0 - $exp(-period / POLE_PS));
      #(1.0e12 / frequency);
      edge_count = edge_count + 1;
    end
  end

  // divider outputs, each a fixed delay after its dco edge
  always @(dco_edge) begin
    if (edge_count == next_out) begin
      pending_out = edge_count;
      ckv <= #(OUT_DELAY_PS) 1'b1;
    end
    if (edge_count == pending_out + HIGH_PERIODS)
      ckv <= #(OUT_DELAY_PS) 1'b0;
    if (edge_count == pending_out + 2)
      ckv_late <= #(LATE_DELAY_PS) 1'b1;
    if (edge_count == pending_out + 2 + HIGH_PERIODS)
      ckv_late <= #(LATE_DELAY_PS) 1'b0;
  end

  // the modulus register loads on the rising output, as in the divider
  always @(posedge ckv)
    next_out = pending_out + (($isunknown(div_mod) || div_mod < 5'd8) ? 20 : div_mod);

endmodule
