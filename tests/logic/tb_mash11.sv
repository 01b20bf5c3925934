`timescale 1ps/1ps

module tb_mash11;

  `include "check.svh"

  logic        ckv = 1'b0, rst_n = 1'b0, hold = 1'b1, integer_mode = 1'b0, calibrate = 1'b0;
  logic [4:0]  int_word;
  logic [15:0] frac_word;
  logic [4:0]  div_mod;
  logic signed [19:0] prediction;
  logic [15:0] index;

  mash11 dut (.*);

  // behavioural dco and divider under the contract: div_mod moves 300 ps after ckv, is loaded at the next ckv edge
  localparam int TDCO = 1000;
  logic       dco = 1'b0, dco_run = 1'b0;
  logic [4:0] mod_late;
  int         count, modulus;
  longint     edge_time [$];
  longint     edge_prediction [$];
  int         edge_index [$];
  int         edges_seen;

  assign #300 mod_late = div_mod;

  always begin
    wait (dco_run);
    #(TDCO / 2) dco = 1'b1;
    #(TDCO / 2) dco = 1'b0;
  end

  always @(posedge dco) begin
    count++;
    if (count >= modulus) begin
      count   = 0;
      modulus = mod_late;
      edge_time.push_back($time);
      edge_prediction.push_back(prediction);
      edge_index.push_back(index);
      edges_seen++;
      ckv = 1'b1;
    end else if (count == modulus / 2)
      ckv = 1'b0;
  end

  // reset, then two edges in hold as band search leaves it
  task automatic start(input int word, input int fraction);
    int_word = word;
    frac_word = fraction;
    hold = 1'b1;
    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    #10 rst_n = 1'b1;
    repeat (2) begin
      #10 ckv = 1'b1;
      #10 ckv = 1'b0;
    end
    hold = 1'b0;
  endtask

  // a whole sequence: the mean modulus is N + (2 frac + 1) / 2^17, within an edge at either end
  task automatic run_period(input int word, input int fraction);
    longint sum = 0;
    int low = 99, high = 0;
    longint pred_low = 0, pred_high = 0;
    start(word, fraction);
    repeat (4) begin
      #10 ckv = 1'b1;
      #10 ckv = 1'b0;
    end
    for (int k = 0; k < (1 << 18); k++) begin
      sum += div_mod - word;
      low = div_mod < low ? div_mod : low;
      high = div_mod > high ? div_mod : high;
      pred_low = prediction < pred_low ? prediction : pred_low;
      pred_high = prediction > pred_high ? prediction : pred_high;
      #10 ckv = 1'b1;
      #10 ckv = 1'b0;
    end
    check(sum >= 2 * (2 * fraction + 1) - 1 && sum <= 2 * (2 * fraction + 1) + 1,
          $sformatf("mean modulus at %0d.%0d: sum %0d", word, fraction, sum));
    check(low >= word - 1 && high <= word + 2, $sformatf("moduli %0d to %0d at %0d.%0d", low, high, word, fraction));
    check(pred_low > -(1 << 17) && pred_high < (1 << 17),
          $sformatf("prediction %0d to %0d inside one period at %0d.%0d", pred_low, pred_high, word, fraction));
  endtask

  // the prediction read at each edge is that of the next edge, from the moduli the divider actually applied
  task automatic run_divider(input int word, input int fraction, input int edges);
    int errors = 0, index_errors = 0;
    longint ratio, phase;
    edge_time.delete();
    edge_prediction.delete();
    edge_index.delete();
    edges_seen = 0;
    count = 1000;
    modulus = word;
    start(word, fraction);
    dco_run = 1'b1;
    wait (edges_seen == edges + 1);
    dco_run = 1'b0;
    #(2 * TDCO);
    ckv = 1'b0;
    ratio = longint'(word) * 131072 + 2 * fraction + 1;
    // from the fourth edge on, as the loop closes four edges after the release
    for (int k = 5; k < edges; k++) begin
      phase = (edge_time[k + 1] - edge_time[5]) / TDCO * 131072 - (k - 4) * ratio;
      if (phase != edge_prediction[k] - edge_prediction[4]) errors++;
      if (edge_index[k] != 16'(edge_index[0] + k)) index_errors++;
    end
    check(errors == 0, $sformatf("%0d of %0d predictions differ from the applied moduli at %0d.%0d", errors, edges, word, fraction));
    check(index_errors == 0, $sformatf("%0d index steps other than one at %0d.%0d", index_errors, word, fraction));
  endtask

  // +dump=FILE writes the registers after each of 4000 edges at 20.24248, released from hold after two
  task automatic dump(input string name);
    int file;
    file = $fopen(name, "w");
    if (file == 0) $fatal(1, "tb_mash11: cannot open %s", name);
    int_word = 20;
    frac_word = 24248;
    hold = 1'b1;
    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    #10 rst_n = 1'b1;
    for (int k = 0; k < 4000; k++) begin
      if (k == 2) hold = 1'b0;
      #10 ckv = 1'b1;
      #10 ckv = 1'b0;
      $fdisplay(file, "%0d %0d", div_mod, prediction);
    end
    $fclose(file);
  endtask

  // +calibration_dump=FILE writes the registers after each of 3000 edges in integer mode, the calibration
  // requested from edge 10 to edge 1999
  task automatic calibration_dump(input string name);
    int file;
    file = $fopen(name, "w");
    if (file == 0) $fatal(1, "tb_mash11: cannot open %s", name);
    int_word = 20;
    frac_word = 0;
    integer_mode = 1'b1;
    hold = 1'b0;
    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    #10 rst_n = 1'b1;
    for (int k = 0; k < 3000; k++) begin
      calibrate = k >= 10 && k < 2000;
      #10 ckv = 1'b1;
      #10 ckv = 1'b0;
      $fdisplay(file, "%0d %0d", div_mod, prediction);
    end
    $fclose(file);
  endtask

  string dump_name;

  initial begin
    if ($value$plusargs("dump=%s", dump_name)) begin
      dump(dump_name);
      $finish;
    end
    if ($value$plusargs("calibration_dump=%s", dump_name)) begin
      calibration_dump(dump_name);
      $finish;
    end

    run_period(20, 6554);
    run_period(15, 0);
    run_period(22, 65535);
    run_period(17, 32768);

    run_divider(20, 6554, 3000);
    run_divider(15, 0, 1000);
    run_divider(22, 65535, 1000);
    run_divider(20, 24248, 2000);

    $display("tb_mash11: %0d passed, %0d failed", passed, failed);
    if (failed > 0) $fatal(1, "tb_mash11 failed");
    $finish;
  end

endmodule
