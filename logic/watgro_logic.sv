`timescale 1ps/1ps

module watgro_logic #(
  parameter int  INT_WORD          = 20,      // integer part of N.f, 15 to 22
  parameter int  FRAC_WORD         = 6554,    // fraction in 1/65536
  parameter int  BAND              = 32,      // band code preset
  parameter int  FINE_INIT         = 512,     // fine word and integrator preset, lsb
  parameter real KP                = 150.0,   // fine lsb per dco period of residue
  parameter real KI                = 9.42,    // fine lsb per dco period, each reference cycle
  parameter real POLE              = 0.634,   // 1 - exp(-2 pi f_pole / f_ref)
  parameter real STAGE_PS          = 80.0,    // ps per slow-ring stage, plain modes
  parameter real VERNIER_PS        = 10.0,    // ps per Vernier step
  parameter real TDCO_PS           = 995.0,   // dco period, ps
  parameter real FIXED_OFFSET_PS   = 2040.0,  // ckv_late less ckv, ps
  parameter real T_OFF_PS          = 40.0,    // arbiter offset in the lagging enable, ps
  parameter real PLAIN_ODD_PS      = 0.0,     // odd offset by sign, signed plain mode, ps
  parameter real VERNIER_ODD_PS    = 0.0,     // odd offset by sign, Vernier mode, ps
  parameter real FIXED_MARGIN_PS   = 200.0,   // shortest fixed window taken by mode select, ps
  parameter real PLAIN_RANGE_PS    = 8000.0,  // longest plain window, ps
  parameter real VERNIER_WINDOW_PS = 40.0,    // Vernier only inside this expected delay, ps
  parameter bit  LOCKED            = 1'b0,    // lock flag preset
  parameter      RECORD            = ""       // record file when no +record is given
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
  output logic       tdc_rst
);

  // band search is not built, so the preset holds
  assign band = 6'(BAND);

  // reset release in each clock domain
  logic [1:0] ckv_sync;
  logic [2:0] ref_sync;
  logic       ckv_rst_n, ref_rst_n;

  always_ff @(posedge ckv or negedge rst_n)
    if (!rst_n) ckv_sync <= '0;
    else        ckv_sync <= {ckv_sync[0], 1'b1};

  // the tdc leaves reset on a falling edge of ref, two cycles after the logic, away from any window
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) ref_sync <= '0;
    else        ref_sync <= {ref_sync[1:0], 1'b1};

  assign ckv_rst_n = ckv_sync[1];
  assign ref_rst_n = ref_sync[1];

  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) tdc_rst <= 1'b1;
    else        tdc_rst <= !ref_sync[2];

  // modulator
  logic signed [19:0] prediction;
  logic [15:0]        index;

  mash11 modulator (
    .ckv        (ckv),
    .rst_n      (ckv_rst_n),
    .int_word   (5'(INT_WORD)),
    .frac_word  (16'(FRAC_WORD)),
    .div_mod    (div_mod),
    .prediction (prediction),
    .index      (index)
  );

  // decode and mode select
  logic signed [10:0] signed_count;
  logic signed [31:0] bias;
  logic               vernier, window_valid;
  logic signed [17:0] residue;
  logic signed [19:0] window_prediction;
  logic               residue_valid, saturated;
  logic [9:0]         sample;
  logic [15:0]        window_ref, window_index, mismatches;
  logic [1:0]         window_mode;
  logic [4:0]         window_lap;
  logic [8:0]         window_ph;

  tdc_decode #(
    .STAGE_PS          (STAGE_PS),
    .VERNIER_PS        (VERNIER_PS),
    .TDCO_PS           (TDCO_PS),
    .FIXED_OFFSET_PS   (FIXED_OFFSET_PS),
    .T_OFF_PS          (T_OFF_PS),
    .PLAIN_ODD_PS      (PLAIN_ODD_PS),
    .VERNIER_ODD_PS    (VERNIER_ODD_PS),
    .FIXED_MARGIN_PS   (FIXED_MARGIN_PS),
    .PLAIN_RANGE_PS    (PLAIN_RANGE_PS),
    .VERNIER_WINDOW_PS (VERNIER_WINDOW_PS),
    .LOCKED            (LOCKED)
  ) decoder (
    .ref_clk           (ref_clk),
    .rst_n             (ref_rst_n),
    .clear             (tdc_rst),
    .sign              (sign),
    .lap               (lap),
    .ph                (ph),
    .prediction        (prediction),
    .index             (index),
    .fixed             (fixed),
    .vmode             (vmode),
    .realign           (realign),
    .signed_count      (signed_count),
    .vernier           (vernier),
    .bias              (bias),
    .window_valid      (window_valid),
    .residue           (residue),
    .residue_valid     (residue_valid),
    .saturated         (saturated),
    .sample            (sample),
    .window_ref        (window_ref),
    .window_index      (window_index),
    .window_mode       (window_mode),
    .window_lap        (window_lap),
    .window_ph         (window_ph),
    .window_prediction (window_prediction),
    .mismatches        (mismatches)
  );

  // loop filter
  logic [15:0] integrator;
  logic        clamped;

  pi_filter #(
    .KP         (KP),
    .KI         (KI),
    .POLE       (POLE),
    .FINE_INIT  (FINE_INIT),
    .STAGE_PS   (STAGE_PS),
    .VERNIER_PS (VERNIER_PS),
    .TDCO_PS    (TDCO_PS)
  ) loop_filter (
    .ref_clk      (ref_clk),
    .rst_n        (ref_rst_n),
    .signed_count (signed_count),
    .vernier      (vernier),
    .bias         (bias),
    .window_valid (window_valid),
    .fine         (fine),
    .integrator   (integrator),
    .clamped      (clamped)
  );

`ifndef SYNTHESIS
  // one record a window, written after the filter has taken it
  string record_name;
  int    record_file = 0;

  // ngspice cannot pass an equals sign inside sim_args, so +record+FILE is taken as well
  initial begin
    if (!$value$plusargs("record=%s", record_name) && !$value$plusargs("record+%s", record_name))
      record_name = RECORD;
    if (record_name != "") begin
      record_file = $fopen(record_name, "w");
      if (record_file == 0)
        $fatal(1, "watgro_logic: cannot open record file %s", record_name);
      $fdisplay(record_file, "window ref mode lap ph sample prediction residue fine integrator mismatches saturated clamped time_ps");
    end
  end

  // a window's record comes two rising edges of ref after the edge that opened it
  realtime opened [0:2];

  always @(posedge ref_clk) begin
    opened[2] = opened[1];
    opened[1] = opened[0];
    opened[0] = $realtime;
    if (record_file != 0 && residue_valid)
      $fdisplay(record_file, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0.1f",
               window_index, window_ref, window_mode, window_lap, window_ph, sample,
               window_prediction, residue, fine, integrator, mismatches, saturated, clamped, opened[2]);
  end
`endif

endmodule
