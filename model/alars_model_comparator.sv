// ==============================================================================
// alars_model_comparator.sv    clocked comparator, held level against ladder
// ==============================================================================

`timescale 1ns / 1ps

module alars_model_comparator (
  input  logic comp_clk,
  input  real  vsh,
  input  real  vsh_slope,
  input  real  vsh_time,
  input  real  vdac,
  output logic cmp
);

  import alars_model_pkg::*;

  localparam real SECONDS_PER_UNIT = 1.0e-9;

  int  state;
  real level;
  real threshold;
  real buffer_noise;
  real ladder_noise;
  real comparator_noise;

  initial cmp = 1'b0;

  always @(posedge ready) state = stream_seed(2);

  // Decide on the rising edge, keep the decision until the next one
  always @(posedge comp_clk) begin
    level            = vsh + vsh_slope * ($realtime * SECONDS_PER_UNIT - vsh_time);
    threshold        = ideal_front ? 0.0 : lookup(CMP, 0, level);
    buffer_noise     = 0.0;
    ladder_noise     = 0.0;
    comparator_noise = 0.0;
    if (noise_on && !ideal_front) begin
      buffer_noise     = noise_buffer     * $dist_normal(state, 0, NORMAL_SCALE) / real'(NORMAL_SCALE);
      ladder_noise     = noise_ladder     * $dist_normal(state, 0, NORMAL_SCALE) / real'(NORMAL_SCALE);
      comparator_noise = noise_comparator * $dist_normal(state, 0, NORMAL_SCALE) / real'(NORMAL_SCALE);
    end

    cmp <= (level + buffer_noise) - (vdac + ladder_noise) > threshold + comparator_noise;
  end

endmodule
