// ==============================================================================
// alars_sar_ctrl_cosim.sv    d_cosim wrapper of the SAR controller
// ==============================================================================

// ngspice's Verilator build reorders separate ports, so every input shares one
// vector and every output another. Element 0 of each d_cosim port list is the
// vector's most significant bit.
module alars_sar_ctrl_cosim (
  input  logic [3:0]  din,
  output logic [26:0] dout
);

  logic [9:0] dac;
  logic [9:0] code;
  logic       sample;
  logic       cal;
  logic       comp_clk;
  logic       valid;
  logic       cal_busy;
  logic       cal_overflow;
  logic       pwr_on;

  alars_sar_ctrl ctrl (
    .clk          (din[0]),
    .rst_n        (din[1]),
    .en           (din[2]),
    .cmp          (din[3]),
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

  assign dout = {dac, sample, cal, comp_clk, code, valid, cal_busy, cal_overflow, pwr_on};

endmodule
