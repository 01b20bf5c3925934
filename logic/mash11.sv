`timescale 1ps/1ps

module mash11 #(
  parameter int PRED_WIDTH = 20,
  parameter int INDEX_WIDTH = 16
) (
  input  logic                          ckv,
  input  logic                          rst_n,
  input  logic [4:0]                    int_word,
  input  logic [15:0]                   frac_word,
  output logic [4:0]                    div_mod,
  output logic signed [PRED_WIDTH-1:0]  prediction,
  output logic [INDEX_WIDTH-1:0]        index
);

  // a constant 17th lsb of one keeps the sequence long and sets the mean to (2 frac + 1) / 2^17
  logic [16:0] fraction;
  assign fraction = {frac_word, 1'b1};

  logic [16:0] acc1, acc2;
  logic        carry2_prev;
  logic signed [2:0] offset;

  logic [17:0] sum1, sum2;
  assign sum1 = {1'b0, acc1} + {1'b0, fraction};
  assign sum2 = {1'b0, acc2} + {1'b0, sum1[16:0]};

  // modulus loaded by the divider at the next ckv edge
  assign div_mod = int_word + {{2{offset[2]}}, offset};

  // the phase register lags the prediction by one fraction, which centres the prediction in +-1 period
  logic signed [PRED_WIDTH-1:0] phase;
  assign prediction = phase + $signed({{(PRED_WIDTH-17){1'b0}}, fraction});

  always_ff @(posedge ckv or negedge rst_n) begin
    if (!rst_n) begin
      acc1        <= '0;
      acc2        <= '0;
      carry2_prev <= 1'b0;
      offset      <= '0;
      phase       <= '0;
      index       <= '0;
    end else begin
      acc1        <= sum1[16:0];
      acc2        <= sum2[16:0];
      carry2_prev <= sum2[17];
      offset      <= $signed({2'b00, sum1[17]}) + $signed({2'b00, sum2[17]}) - $signed({2'b00, carry2_prev});

      // the divider loads offset at this edge, so it sets the period to the next edge
      phase       <= phase + ($signed({{(PRED_WIDTH-3){offset[2]}}, offset}) <<< 17)
                           - $signed({{(PRED_WIDTH-17){1'b0}}, fraction});
      index       <= index + 1'b1;
    end
  end

endmodule
