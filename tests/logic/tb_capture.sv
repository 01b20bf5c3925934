`timescale 1ps/1ps

module tb_capture;

  `include "check.svh"

  localparam int TREF  = 20000;
  localparam int SWING = 1330;
  localparam int STEPS = 133;

  logic       ref_clk = 1'b0, ckv = 1'b0, rst_n = 1'b1, sign = 1'b1;
  logic [4:0] lap = '0;
  logic [8:0] ph = 9'b010101010;

  // fractions 0.37 and 0.5
  logic [1:0][5:0] band;
  logic [1:0][9:0] fine;
  logic [1:0][4:0] div_mod;
  logic [1:0]      vmode, fixed, realign, tdc_rst, en_dco, en_div, en_out;
  logic [1:0][2:0] trim;

  watgro_preset #(.FRAC_WORD(24248)) preset0 (
    .ref_clk, .ckv, .rst_n, .sign, .lap, .ph, .band (band[0]), .fine (fine[0]), .div_mod (div_mod[0]),
    .vmode (vmode[0]), .fixed (fixed[0]), .realign (realign[0]), .tdc_rst (tdc_rst[0]), .trim (trim[0]),
    .en_dco (en_dco[0]), .en_div (en_div[0]), .en_out (en_out[0]));

  watgro_preset #(.FRAC_WORD(32768)) preset1 (
    .ref_clk, .ckv, .rst_n, .sign, .lap, .ph, .band (band[1]), .fine (fine[1]), .div_mod (div_mod[1]),
    .vmode (vmode[1]), .fixed (fixed[1]), .realign (realign[1]), .tdc_rst (tdc_rst[1]), .trim (trim[1]),
    .en_dco (en_dco[1]), .en_div (en_div[1]), .en_out (en_out[1]));

  wire dut0_residue_valid = preset0.logic_top.residue_valid;

  // one ckv edge a reference cycle, swept from 1.33 ns early to 1.33 ns late and back
  int offset [0:1023];
  int windows = 0;

  int w = 0;

  initial begin
    for (int k = -STEPS; k <= STEPS; k++) offset[w++] = k * SWING / STEPS;
    for (int k = STEPS - 1; k >= -STEPS; k--) offset[w++] = k * SWING / STEPS;
    windows = w;
  end

  int ref_count = 0;

  initial forever begin
    #(TREF / 2) ref_clk = 1'b0;
    #(TREF / 2) ref_clk = 1'b1;
  end

  always @(posedge ref_clk) ref_count++;

  // the prediction and index registered before the ckv edge of ref edge r, which are those of edge r + 1
  int edge_prediction [2][0:1023];
  int edge_index [2][0:1023];

  initial begin
    #(TREF - SWING - 1000);
    for (int r = 1; r < windows; r++) begin
      #(r * TREF + offset[r] - int'($time));
      edge_prediction[0][r] = preset0.logic_top.prediction;
      edge_prediction[1][r] = preset1.logic_top.prediction;
      edge_index[0][r] = preset0.logic_top.index;
      edge_index[1][r] = preset1.logic_top.index;
      ckv = 1'b1;
      #5000 ckv = 1'b0;
    end
  end

  // each window must carry the prediction and index of its own ckv edge, read at the edge before it
  int errors [2] = '{0, 0}, checked [2] = '{0, 0}, mismatches [2];

  always @(negedge ref_clk) begin
    int r;
    if (dut0_residue_valid) begin
      r = preset0.logic_top.window_ref + (ref_count - preset0.logic_top.decoder.ref_count);
      if (r < windows && r > 1) begin
        if (preset0.logic_top.residue_prediction != edge_prediction[0][r - 1]
            || preset0.logic_top.window_index != edge_index[0][r - 1]) errors[0]++;
        if (preset1.logic_top.residue_prediction != edge_prediction[1][r - 1]
            || preset1.logic_top.window_index != edge_index[1][r - 1]) errors[1]++;
        checked[0]++;
        checked[1]++;
      end
    end
  end

  initial begin
    #1000 rst_n = 1'b0;
    #1000 rst_n = 1'b1;
    wait (ref_count == windows);
    mismatches = '{preset0.logic_top.mismatches, preset1.logic_top.mismatches};
    wait (ref_count == windows + 2);
    for (int g = 0; g < 2; g++)
      check(errors[g] == 0 && checked[g] > windows - 40,
            $sformatf("fraction %0d: %0d of %0d windows carried another edge's prediction", g, errors[g], checked[g]));
    check(mismatches[0] == 0, $sformatf("fraction 0.37: %0d mismatched pairs", mismatches[0]));
    check(mismatches[1] == 0, $sformatf("fraction 0.5: %0d mismatched pairs", mismatches[1]));
    $display("%0d windows checked, ckv from %0d to %0d ps around ref", checked[0], -SWING, SWING);

    $display("tb_capture: %0d passed, %0d failed", passed, failed);
    if (failed > 0) $fatal(1, "tb_capture failed");
    $finish;
  end

endmodule
