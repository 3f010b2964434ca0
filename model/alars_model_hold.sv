// ==============================================================================
// alars_model_hold.sv    sample-and-hold with its output buffer
// ==============================================================================

`timescale 1ns / 1ps

module alars_model_hold (
  input  real  vamp,
  input  logic sample,
  output real  vsh,
  output real  vsh_slope,
  output real  vsh_time
);

  import alars_model_pkg::*;

  localparam real SECONDS_PER_UNIT = 1.0e-9;

  // vsh is carried as a level at vsh_time (s) and a slope vsh_slope (V/s) after
  // it. The comparator evaluates it at its own decision instant, so the droop is
  // exact and nothing has to refresh vsh on the comparator's clock edge.

  // Level placed on the capacitor at the last hold edge (V)
  real held_v = 0.0;

  int  state;
  real subtractor_noise;
  real ktc_noise;

  always @(posedge ready) state = stream_seed(1);

  // Track
  always @(vamp, sample, ready) begin
    if (ready && sample) begin
      vsh       = ideal_front ? vamp : lookup(BUF, 0, vamp);
      vsh_slope = 0.0;
      vsh_time  = $realtime * SECONDS_PER_UNIT;
    end
  end

  // Hold
  always @(negedge sample) begin
    if (ready) begin
      subtractor_noise = 0.0;
      ktc_noise        = 0.0;
      if (noise_on && !ideal_front) begin
        subtractor_noise = noise_sub * $dist_normal(state, 0, NORMAL_SCALE) / real'(NORMAL_SCALE);
        ktc_noise        = noise_ktc * $dist_normal(state, 0, NORMAL_SCALE) / real'(NORMAL_SCALE);
      end

      if (ideal_front)
        held_v = vamp;
      else
        held_v = lookup(BUF, 0, vamp) + lookup(HOLD, RESIDUAL, vamp) + lookup(HOLD, PEDESTAL, vamp)
               + subtractor_noise + ktc_noise;

      vsh       = held_v;
      vsh_slope = ideal_front ? 0.0 : droop;
      vsh_time  = $realtime * SECONDS_PER_UNIT;
    end
  end

endmodule
