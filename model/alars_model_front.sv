// ==============================================================================
// alars_model_front.sv    input mux and subtractor
// ==============================================================================

`timescale 1ns / 1ps

module alars_model_front (
  input  real  vdiff,
  input  logic cal,
  output real  vamp
);

  import alars_model_pkg::*;

  localparam real IDEAL_MID  = 0.6;
  localparam real IDEAL_GAIN = 8.0;

  // Input-referred offset (V) for mismatch studies, set from a testbench
  real offset_v = 0.0;

  // In calibration both amplifier inputs sit on the reference half, so the
  // offset alone moves the output away from sub_cal along the transfer.
  always @(vdiff, cal, offset_v, ready) begin
    if (!ready)
      vamp = IDEAL_MID;
    else if (ideal_front)
      vamp = IDEAL_MID + IDEAL_GAIN * ((cal ? 0.0 : vdiff) + offset_v);
    else if (cal)
      vamp = sub_cal + lookup(SUB, 0, offset_v) - lookup(SUB, 0, 0.0);
    else
      vamp = lookup(SUB, 0, vdiff + offset_v);
  end

endmodule
