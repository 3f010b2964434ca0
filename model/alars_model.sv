// ==============================================================================
// alars_model.sv    real-number ALARS chain around the SAR controller
// ==============================================================================

`timescale 1ns / 1ps

module alars_model (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  real        vdiff,
  output logic [9:0] dac,
  output logic       sample,
  output logic       cal,
  output logic       comp_clk,
  output logic [9:0] code,
  output logic       valid,
  output logic       cal_busy,
  output logic       cal_overflow,
  output logic       pwr_on
);

  import alars_model_pkg::*;

  // ----------------------------------------------------------------------------
  // Parameters and run options
  // ----------------------------------------------------------------------------
  string params_path;
  int    noise_option;
  int    ideal_option;

  initial begin
    if (!$value$plusargs("params=%s", params_path))
      $fatal(1, "no parameter file, give +params=PATH");
    if ($value$plusargs("seed=%d", seed)) ;
    if ($value$plusargs("noise=%d", noise_option))
      noise_on = (noise_option != 0);
    if ($value$plusargs("ideal_front=%d", ideal_option))
      ideal_front = (ideal_option != 0);
    load(params_path);
    ready = 1'b1;
  end

  // ----------------------------------------------------------------------------
  // Chain
  // ----------------------------------------------------------------------------
  logic cmp;
  real  vamp;
  real  vsh;
  real  vsh_slope;
  real  vsh_time;
  real  vdac;

  alars_model_front front (
    .vdiff (vdiff),
    .cal   (cal),
    .vamp  (vamp)
  );

  alars_model_hold hold (
    .vamp      (vamp),
    .sample    (sample),
    .vsh       (vsh),
    .vsh_slope (vsh_slope),
    .vsh_time  (vsh_time)
  );

  alars_model_comparator comparator (
    .comp_clk  (comp_clk),
    .vsh       (vsh),
    .vsh_slope (vsh_slope),
    .vsh_time  (vsh_time),
    .vdac      (vdac),
    .cmp       (cmp)
  );

  alars_model_ladder ladder (
    .dac  (dac),
    .vdac (vdac)
  );

  alars_sar_ctrl ctrl (
    .clk          (clk),
    .rst_n        (rst_n),
    .en           (en),
    .cmp          (cmp),
    .dac          (dac),
    .sample       (sample),
    .cal          (cal),
    .comp_clk     (comp_clk),
    .code         (code),
    .valid        (valid),
    .cal_busy     (cal_busy),
    .cal_overflow (cal_overflow),
    .pwr_on       (pwr_on)
  );

endmodule
