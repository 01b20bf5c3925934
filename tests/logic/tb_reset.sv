`timescale 1ps/1ps

module tb_reset;

  `include "check.svh"

  logic        ref_clk = 1'b0, ckv = 1'b0, rst_n, sign;
  logic [4:0]  lap;
  logic [8:0]  ph;
  logic [4:0]  int_word = 5'd20;
  logic [15:0] frac_word = 16'd6554;
  logic [1:0]  mode = 2'd1;
  logic        standby_req = 1'b0, reg_write = 1'b0;
  logic [3:0]  reg_address = '0;
  logic [15:0] reg_data = '0, reg_read_data;
  logic [5:0]  band, band_q;
  logic [9:0]  fine, fine_q;
  logic [4:0]  div_mod;
  logic [2:0]  trim, trim_q;
  logic [15:0] integ_q;
  logic        vmode, fixed, realign, tdc_rst, en_dco, en_div, en_out, lock, lol, cfg_error, cal_fail;

  watgro_logic dut (.*);

  localparam int WIDTH = 6 + 10 + 5 + 3 + 8 + 4 + 6 + 10 + 3 + 16 + 16;

  logic [WIDTH-1:0] outputs, unknown = '0;
  assign outputs = {band, fine, div_mod, trim, vmode, fixed, realign, tdc_rst, en_dco, en_div, en_out, lock,
                    lol, cfg_error, cal_fail, 1'b0, band_q, fine_q, trim_q, integ_q, reg_read_data};

  // bits that were ever x or z at a check
  task automatic sample_outputs(input string when);
    logic [WIDTH-1:0] bits;
    bits = '0;
    for (int i = 0; i < WIDTH; i++)
      bits[i] = $isunknown(outputs[i]);
    if (bits != 0) $display("unknown output bits %b %s", bits, when);
    unknown |= bits;
    check(bits == 0, {"outputs known ", when});
  endtask

  bit clocks = 1'b0, ckv_runs = 1'b0;

  initial forever begin
    #10000;
    if (clocks) ref_clk = !ref_clk;
  end

  initial forever begin
    #497;
    if (ckv_runs) ckv = !ckv;
  end

  // register writes are driven from the rising edge
  task automatic write(input logic [3:0] address, input logic [15:0] data);
    @(posedge ref_clk) #1000;
    reg_address = address;
    reg_data    = data;
    reg_write   = 1'b1;
    @(posedge ref_clk) #1000;
    reg_write   = 1'b0;
  endtask

  initial begin
    // power-up: reset asserted before any clock edge, tdc inputs unknown, ckv stopped
    #1000 rst_n = 1'b0;
    #1000 sample_outputs("before any clock edge");
    check(tdc_rst === 1'b1 && fine === 10'd512 && div_mod === 5'd20 && fixed === 1'b1 && vmode === 1'b0
          && realign === 1'b0 && band === 6'd32 && en_out === 1'b0 && lock === 1'b0, "reset values");

    clocks = 1'b1;
    repeat (4) begin
      @(negedge ref_clk) #1000;
      sample_outputs("while clocked in reset");
    end

    // release with ckv still stopped and the tdc inputs unknown
    @(posedge ref_clk) #3000 rst_n = 1'b1;
    repeat (6) begin
      @(negedge ref_clk) #1000;
      sample_outputs("after release, ckv stopped");
    end
    check(tdc_rst === 1'b1, "tdc held in reset before the loop closes");

    // ckv starts, the tdc reports its reset pattern, and the loop is closed by command
    ckv_runs = 1'b1;
    sign = 1'b1;
    lap = '0;
    ph = 9'b010101010;
    repeat (4) @(negedge ref_clk);
    write(4'd0, 16'h0001);
    repeat (10) begin
      @(negedge ref_clk) #1000;
      sample_outputs("after the close command");
    end
    check(tdc_rst === 1'b0, "tdc reset released after the close command");
    check(en_out === 1'b1, "output enabled after the close command");

    repeat (20) begin
      @(negedge ref_clk) #1000;
      sample_outputs("closed");
      @(posedge ref_clk) #1000;
      sample_outputs("closed");
    end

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
