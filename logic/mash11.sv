`timescale 1ps/1ps

module mash11 (
  input  logic               ckv,
  input  logic               rst_n,
  input  logic               hold,
  input  logic               integer_mode,
  input  logic               calibrate,
  input  logic [4:0]         int_word,
  input  logic [15:0]        frac_word,
  output logic [4:0]         div_mod,
  output logic signed [19:0] prediction,
  output logic [15:0]        index
);

  localparam logic [15:0] CALIBRATION_FRACTION = 16'd256;

  logic [15:0] word_fraction;
  logic        calibrating, leaving, running, held;

  // a constant 17th lsb of one keeps the sequence long and sets the mean to (2 frac + 1) / 2^17
  logic [16:0] fraction;
  assign fraction = {word_fraction, 1'b1};

  // The second stage takes the first stage's register, so each adds once a cycle; the first stage's
  // carry waits a cycle to match, which keeps the second-order shaping.
  logic [16:0] acc1, acc2;
  logic        carry1, carry1_prev, carry2, carry2_prev;
  logic [17:0] sum1, sum2;

  assign sum1 = {1'b0, acc1} + {1'b0, fraction};
  assign sum2 = {1'b0, acc2} + {1'b0, acc1};

  // offsets in flight: ahead is applied to the phase now, next goes to the divider now
  logic signed [2:0]  offset_ahead, offset_next;
  logic signed [19:0] phase, phase_next;

  assign offset_next = $signed({2'b00, carry1_prev}) + $signed({2'b00, carry2}) - $signed({2'b00, carry2_prev});
  assign phase_next  = phase + ($signed({{17{offset_ahead[2]}}, offset_ahead}) <<< 17)
                             - $signed({3'b000, fraction});

  // In integer mode the modulator holds, except in the calibration window, where it runs at N + 1/256
  // so that the tdc sees its windows at every phase. When the window ends it runs on to an edge with
  // no modulus offset in flight and its phase within 1/64 period of zero, so the loop sees no step.
  logic [19:0] phase_magnitude;

  assign phase_magnitude = phase[19] ? 20'(-phase) : 20'(phase);
  assign leaving         = calibrating && !calibrate && offset_ahead == '0 && phase_magnitude < 20'd2048;
  assign running         = calibrate || (calibrating && !leaving);
  assign held            = hold || (integer_mode && !running);
  assign word_fraction   = integer_mode ? CALIBRATION_FRACTION : frac_word;

  always_ff @(posedge ckv or negedge rst_n)
    if (!rst_n)    calibrating <= 1'b0;
    else if (hold) calibrating <= 1'b0;
    else           calibrating <= integer_mode && running;

  // The phase starts from twice the fraction, which centres the prediction in one period either way.
  // After edge j, div_mod is the modulus of the divider cycle from edge j+1 and the prediction is
  // that of edge j+2, so the ref domain reads a register that is a whole divider cycle old.
  always_ff @(posedge ckv or negedge rst_n) begin
    if (!rst_n) begin
      acc1         <= '0;
      acc2         <= '0;
      carry1       <= 1'b0;
      carry1_prev  <= 1'b0;
      carry2       <= 1'b0;
      carry2_prev  <= 1'b0;
      offset_ahead <= '0;
      div_mod      <= 5'd20;
      phase        <= '0;
      prediction   <= '0;
      index        <= '0;
    end else if (held) begin
      acc1         <= '0;
      acc2         <= '0;
      carry1       <= 1'b0;
      carry1_prev  <= 1'b0;
      carry2       <= 1'b0;
      carry2_prev  <= 1'b0;
      offset_ahead <= '0;
      div_mod      <= int_word;
      phase        <= $signed({2'b00, word_fraction, 2'b10});
      prediction   <= '0;
      index        <= index + 1'b1;
    end else begin
      acc1         <= sum1[16:0];
      acc2         <= sum2[16:0];
      carry1       <= sum1[17];
      carry1_prev  <= carry1;
      carry2       <= sum2[17];
      carry2_prev  <= carry2;
      offset_ahead <= offset_next;
      div_mod      <= int_word + {{2{offset_ahead[2]}}, offset_ahead};
      phase        <= phase_next;
      prediction   <= phase + ($signed({{17{offset_ahead[2]}}, offset_ahead}) <<< 17);
      index        <= index + 1'b1;
    end
  end

endmodule
