// ==============================================================================
// alars_model_ladder.sv    resistor ladder level of the register
// ==============================================================================

`timescale 1ns / 1ps

module alars_model_ladder (
  input  logic [9:0] dac,
  output real        vdac
);

  import alars_model_pkg::*;

  always @(dac, ready) begin
    if (ready && !$isunknown(dac))
      vdac = ladder_vdac[dac];
  end

endmodule
