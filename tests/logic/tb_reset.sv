`timescale 1ps/1ps

module tb_reset;

  `include "check.svh"

  logic       ref_clk = 1'b0, ckv = 1'b0, rst_n, sign;
  logic [4:0] lap;
  logic [8:0] ph;
  logic [5:0] band;
  logic [9:0] fine;
  logic [4:0] div_mod;
  logic       vmode, fixed, realign, tdc_rst;

  watgro_logic dut (.*);

  logic [26:0] outputs, unknown = '0;
  assign outputs = {band, fine, div_mod, vmode, fixed, realign, tdc_rst};

  // bits that were ever x or z at a check
  task automatic sample_outputs(input string when);
    logic [26:0] bits;
    bits = '0;
    for (int i = 0; i < 27; i++)
      bits[i] = $isunknown(outputs[i]);
    if (bits != 0) $display("unknown output bits %b %s", bits, when);
    unknown |= bits;
    check(bits == 0, {"outputs known ", when});
  endtask

  bit clocks = 1'b0;

  initial forever begin
    #10000;
    if (clocks) ref_clk = !ref_clk;
  end

  initial forever begin
    #497;
    if (clocks) ckv = !ckv;
  end

  initial begin
    // power-up: reset asserted before any clock edge, tdc inputs unknown
    #1000 rst_n = 1'b0;
    #1000 sample_outputs("before any clock edge");
    check(tdc_rst === 1'b1 && fine === 10'd512 && div_mod === 5'd20 && fixed === 1'b1 && vmode === 1'b0 && realign === 1'b0,
          "reset values");

    clocks = 1'b1;
    repeat (4) begin
      @(negedge ref_clk) #1000;
      sample_outputs("while clocked in reset");
    end

    // release with the tdc in its reset pattern
    sign = 1'b1;
    lap = '0;
    ph = 9'b010101010;
    @(posedge ref_clk) #3000 rst_n = 1'b1;

    // the tdc stays in reset for two cycles after the logic's own release on the second falling edge
    for (int n = 1; n <= 4; n++) begin
      @(negedge ref_clk) #1000;
      check(tdc_rst === (n < 4), $sformatf("tdc_rst %b after falling edge %0d of the release", tdc_rst, n));
    end

    repeat (20) begin
      @(negedge ref_clk) #1000;
      sample_outputs("after release");
      @(posedge ref_clk) #1000;
      sample_outputs("after release");
    end
    check(tdc_rst === 1'b0, "tdc reset released");

    // a second reset in mid-run
    @(posedge ref_clk) #4000 rst_n = 1'b0;
    #1000 sample_outputs("in a second reset");
    check(tdc_rst === 1'b1 && fine === 10'd512, "second reset values");

    $display("unknown_outputs = %0d", $countones(unknown));
    $display("tb_reset: %0d passed, %0d failed", passed, failed);
    if (failed > 0) $fatal(1, "tb_reset failed");
    $finish;
  end

endmodule
