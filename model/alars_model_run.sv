// ==============================================================================
// alars_model_run.sv    chain model run over a file of inputs
// ==============================================================================

`timescale 1ns / 1ps

module alars_model_run;

  localparam realtime HALF_PERIOD     = 2083.333;
  localparam int      RESET_CYCLES    = 3;
  localparam int      WATCHDOG_CYCLES = 200;

  logic       clk   = 1'b0;
  logic       rst_n = 1'b0;
  logic       en    = 1'b0;
  real        vdiff = 0.0;
  logic [9:0] dac;
  logic       sample;
  logic       cal;
  logic       comp_clk;
  logic [9:0] code;
  logic       valid;
  logic       cal_busy;
  logic       cal_overflow;

  always #(HALF_PERIOD) clk = ~clk;

  alars_model dut (
    .clk          (clk),
    .rst_n        (rst_n),
    .en           (en),
    .vdiff        (vdiff),
    .dac          (dac),
    .sample       (sample),
    .cal          (cal),
    .comp_clk     (comp_clk),
    .code         (code),
    .valid        (valid),
    .cal_busy     (cal_busy),
    .cal_overflow (cal_overflow)
  );

  // ----------------------------------------------------------------------------
  // Inputs
  // ----------------------------------------------------------------------------
  real inputs [$];

  task automatic read_inputs(input string path);
    int    file;
    int    line_number = 0;
    string line;
    string rest;
    real   value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "input file %s cannot be read", path);
    while ($fgets(line, file) > 0) begin
      line_number++;
      while (line.len() > 0 && (line[line.len() - 1] == 8'd10 || line[line.len() - 1] == 8'd13))
        line = line.substr(0, line.len() - 2);
      if ($sscanf(line, "%f%s", value, rest) != 1)
        $fatal(1, "%s line %0d: '%s' is not one number", path, line_number, line);
      inputs.push_back(value);
    end
    $fclose(file);
    if (inputs.size() == 0) $fatal(1, "input file %s holds no inputs", path);
  endtask

  // ----------------------------------------------------------------------------
  // Watchdog
  // ----------------------------------------------------------------------------
  bit running     = 1'b0;
  int count       = 0;
  int cycles      = 0;
  int idle_cycles = 0;

  always @(posedge clk) begin
    if (running) begin
      cycles++;
      idle_cycles++;
      if (idle_cycles > WATCHDOG_CYCLES)
        $fatal(1, "no valid code for %0d cycles after code %0d", WATCHDOG_CYCLES, count);
    end
  end

  // ----------------------------------------------------------------------------
  // Run
  // ----------------------------------------------------------------------------
  string input_path;
  string codes_path;
  int    codes_file;
  int    first_valid_cycles;

  initial begin
    if (!$value$plusargs("input=%s", input_path)) $fatal(1, "no input file, give +input=PATH");
    if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "no code file, give +codes=PATH");
    read_inputs(input_path);
    codes_file = $fopen(codes_path, "w");
    if (codes_file == 0) $fatal(1, "code file %s cannot be written", codes_path);
    vdiff = inputs[0];

    // Release reset and raise en together, in the low half
    repeat (RESET_CYCLES) @(posedge clk);
    @(negedge clk);
    #(HALF_PERIOD / 2);
    rst_n   = 1'b1;
    en      = 1'b1;
    running = 1'b1;

    // The next track phase opens with each valid strobe
    while (count < inputs.size()) begin
      @(posedge valid);
      if (count == 0) first_valid_cycles = cycles;
      $fdisplay(codes_file, "%0d %0d", count, code);
      count++;
      idle_cycles = 0;
      if (count < inputs.size()) vdiff = inputs[count];
    end
    $fclose(codes_file);

    $display("stored_offset = %0d", int'(dut.ctrl.offset));
    $display("cal_overflow = %0d", cal_overflow);
    $display("first_valid_cycles = %0d", first_valid_cycles);
    $display("conversions = %0d", count);
    $finish(0);
  end

endmodule
