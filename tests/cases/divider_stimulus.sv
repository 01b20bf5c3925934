`timescale 1ps/1ps

// the bench's d_cosim delay (500 ps) places every change 0.5 ns after out rises
module divider_stimulus (
  input  logic       out,
  input  logic       reach_out,
  output logic [4:0] mod,
  output logic       en,
  output logic       slow,
  output logic [4:0] reach_mod,
  output logic       reach_en,
  output logic       dco_en
);
  localparam int SWEEP_REPEAT = 2;
  localparam int RANDOM_COUNT = 10;
  localparam int STOP_NS = 20;

  int edges = 0;
  logic [15:0] lfsr = 16'hace1;

  function automatic logic [15:0] lfsr_next(input logic [15:0] value);
    return {1'b0, value[15:1]} ^ (value[0] ? 16'hb400 : 16'h0000);
  endfunction

  initial begin
    mod = 5'd8;
    en = 1'b0;
    slow = 1'b0;
    #5000 en = 1'b1;
  end

  always @(posedge out) begin
    edges = edges + 1;

    // sweep, each modulus for a few periods
    if (edges < 24 * SWEEP_REPEAT)
      mod <= 5'd8 + 5'(edges / SWEEP_REPEAT);

    // new modulus every period
    else if (edges < 24 * SWEEP_REPEAT + RANDOM_COUNT) begin
      lfsr = lfsr_next(lfsr);
      mod <= 5'd14 + 5'(lfsr % 11);
    end

    // stop right after an edge, as the standby controller does
    else if (edges == 24 * SWEEP_REPEAT + RANDOM_COUNT) begin
      en <= 1'b0;
      mod <= 5'd23;
      #(STOP_NS * 1000) en <= 1'b1;
    end

    // stop late in a period, so that the stop meets the next edge
    else if (edges == 24 * SWEEP_REPEAT + RANDOM_COUNT + 4) begin
      mod <= 5'd20;
      #((23 - 2) * 800) en <= 1'b0;
      #(STOP_NS * 500) slow <= 1'b1;
      #(STOP_NS * 500) en <= 1'b1;
    end
  end

  // the second divider runs each modulus of band search and the modulator once from the dco at
  // its fastest, a new modulus every period in steps of -2 to +3, then it stops
  localparam int REACH_COUNT = 11;
  localparam logic [5 * REACH_COUNT - 1:0] REACH_ORDER = {5'd24, 5'd21, 5'd23, 5'd20, 5'd22, 5'd19,
                                                          5'd16, 5'd18, 5'd15, 5'd17, 5'd14};

  int reach_edges = 0;

  // it starts once the dco's starve node has settled
  initial begin
    reach_mod = REACH_ORDER[4:0];
    reach_en = 1'b0;
    dco_en = 1'b0;
    #500 dco_en = 1'b1;
    #29500 reach_en = 1'b1;
  end

  always @(posedge reach_out) begin
    reach_edges = reach_edges + 1;
    if (reach_edges < REACH_COUNT)
      reach_mod <= REACH_ORDER[5 * reach_edges +: 5];
    else if (reach_edges == REACH_COUNT + 1) begin
      reach_en <= 1'b0;
      #10000 dco_en <= 1'b0;
    end
  end
endmodule
