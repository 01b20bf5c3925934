`timescale 1ps/1ps

module watgro_preset #(
  parameter int INT_WORD       = 20,
  parameter int FRAC_WORD      = 6554,
  parameter int MODE           = 1,
  parameter int BAND           = 32,
  parameter int TRIM           = 4,
  parameter int FINE           = 512,
  parameter int INTEGRATOR     = 512 * 64,
  parameter int PROPORTIONAL   = 372,
  parameter int INTEGRAL       = 208,
  parameter int GAIN_PLAIN     = 5269,
  parameter int GAIN_VERNIER   = 659,
  parameter int OFFSET_FIXED   = 8398,
  parameter int OFFSET_PLAIN   = 165,
  parameter int OFFSET_VERNIER = 0,
  parameter int CONTROL        = 0
) (
  input  logic       ref_clk,
  input  logic       ckv,
  input  logic       rst_n,
  input  logic       sign,
  input  logic [4:0] lap,
  input  logic [8:0] ph,
  output logic [5:0] band,
  output logic [9:0] fine,
  output logic [4:0] div_mod,
  output logic       vmode,
  output logic       fixed,
  output logic       realign,
  output logic       tdc_rst,
  output logic [2:0] trim,
  output logic       en_dco,
  output logic       en_div,
  output logic       en_out
);

  logic        reg_write = 1'b0;
  logic [3:0]  reg_address = '0;
  logic [15:0] reg_data = '0, reg_read_data, integ_q;
  logic [5:0]  band_q;
  logic [9:0]  fine_q;
  logic [2:0]  trim_q;
  logic        lock, lol, cfg_error, cal_fail;

  watgro_logic logic_top (
    .ref_clk, .ckv, .rst_n, .int_word (5'(INT_WORD)), .frac_word (16'(FRAC_WORD)), .mode (2'(MODE)),
    .standby_req (1'b0), .reg_write, .reg_address, .reg_data, .reg_read_data,
    .sign, .lap, .ph, .band, .fine, .div_mod, .vmode, .fixed, .realign, .tdc_rst, .trim,
    .en_dco, .en_div, .en_out, .lock, .lol, .cfg_error, .cal_fail, .band_q, .fine_q, .trim_q, .integ_q
  );

  localparam int WRITES = 12;

  logic [3:0]  addresses [WRITES] = '{4'd1, 4'd2, 4'd3, 4'd4, 4'd5, 4'd7, 4'd8, 4'd9, 4'd10, 4'd11, 4'd0, 4'd0};
  logic [15:0] values [WRITES] = '{16'(BAND) | (16'(TRIM) << 8), 16'(FINE), 16'(INTEGRATOR), 16'(PROPORTIONAL),
                                   16'(INTEGRAL), 16'(GAIN_PLAIN), 16'(GAIN_VERNIER), 16'(OFFSET_FIXED),
                                   16'(OFFSET_PLAIN), 16'(OFFSET_VERNIER), 16'(CONTROL) & 16'hfffc,
                                   (16'(CONTROL) & 16'hfffc) | 16'h0001};

  // writes start once the logic's own reset has been released, one a reference cycle
  initial forever begin
    @(posedge rst_n);
    repeat (3) @(posedge ref_clk);
    for (int i = 0; i < WRITES && rst_n; i++) begin
      reg_address <= addresses[i];
      reg_data    <= values[i];
      reg_write   <= 1'b1;
      @(posedge ref_clk);
    end
    reg_write <= 1'b0;
  end

endmodule
