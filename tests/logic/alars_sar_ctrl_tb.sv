// ==============================================================================
// alars_sar_ctrl_tb.sv    self-checking testbench of the controller in the chain model
// ==============================================================================

`timescale 1ns / 1ps

module alars_sar_ctrl_tb;

  // ----------------------------------------------------------------------------
  // Clock and stimulus
  // ----------------------------------------------------------------------------
  localparam realtime HALF_PERIOD = 2083.333;
  localparam realtime STROBE      = 100.0;
  localparam int      FIRST_VALID = 75;
  localparam int      FIRST_RESET = 75;
  localparam int      POWER_EDGE  = 3;
  localparam int      POWER_HOLD  = 14;
  localparam real     GAIN        = 8.0;
  localparam int      WATCHDOG    = 12000;

  localparam int      SINE_CONVERSIONS = 200;
  localparam real     SINE_CYCLES      = 3.0;
  localparam real     SINE_AMPLITUDE   = 400.0;
  localparam real     HELD_TOLERANCE   = 1.0e-6;
  localparam real     PI               = 3.14159265358979323846;

  logic       clk   = 1'b0;
  logic       rst_n;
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
  logic       pwr_on;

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
    .cal_overflow (cal_overflow),
    .pwr_on       (pwr_on)
  );

  // ----------------------------------------------------------------------------
  // Stimulus through the chain model (levels in LSB at the comparator)
  // ----------------------------------------------------------------------------
  real analog_offset = 0.0;
  real signal_level  = 0.0;
  real cal_step [4]  = '{0.0, 0.0, 0.0, 0.0};
  int  cal_index     = 0;

  function automatic real volts(input real level);
    return level * alars_model_pkg::lsb / GAIN;
  endfunction

  // The model's input offset carries the analog offset, and the calibration
  // steps on top of it during the four calibration samples.
  task automatic apply_offset();
    real step;
    step = (cal_busy === 1'b1 && cal_index < 4) ? cal_step[cal_index] : 0.0;
    dut.front.offset_v = volts(analog_offset + step);
  endtask

  task automatic set_offset(input real level);
    analog_offset = level;
    apply_offset();
  endtask

  task automatic set_signal(input real level);
    signal_level = level;
    vdiff        = volts(level);
  endtask

  always @(posedge cal_busy) begin
    cal_index = 0;
    apply_offset();
  end

  always @(negedge cal_busy) apply_offset();

  // The next step waits until the hold has taken the present one
  always @(negedge sample) begin
    if (cal) begin
      #(STROBE);
      cal_index++;
      apply_offset();
    end
  end

  // ----------------------------------------------------------------------------
  // Bookkeeping
  // ----------------------------------------------------------------------------
  int passed  = 0;
  int failed  = 0;
  bit watch_x = 1'b0;
  bit [8:0] unknown_seen = '0;

  // Works on the RTL and on the synthesised netlist alike
  function automatic int stored_offset();
    return int'($signed(dut.ctrl.offset));
  endfunction

  task automatic check(input bit condition, input string what);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  // Unknown outputs, seen on either clock edge after the first reset
  always @(clk) begin
    if (watch_x) begin
      #(STROBE);
      if ($isunknown(dac))          unknown_seen[0]  = 1'b1;
      if ($isunknown(sample))       unknown_seen[1]  = 1'b1;
      if ($isunknown(cal))          unknown_seen[2]  = 1'b1;
      if ($isunknown(comp_clk))     unknown_seen[3]  = 1'b1;
      if ($isunknown(code))         unknown_seen[4]  = 1'b1;
      if ($isunknown(valid))        unknown_seen[5]  = 1'b1;
      if ($isunknown(cal_busy))     unknown_seen[6]  = 1'b1;
      if ($isunknown(cal_overflow)) unknown_seen[7]  = 1'b1;
      if ($isunknown(pwr_on))       unknown_seen[8]  = 1'b1;
    end
  end

  // Comparator clock only in the low half
  int comp_clk_errors = 0;
  int comp_pulses     = 0;
  always @(posedge comp_clk) begin
    comp_pulses++;
    if (clk !== 1'b0) comp_clk_errors++;
  end
  always @(posedge clk) begin
    #(STROBE);
    if (comp_clk !== 1'b0) comp_clk_errors++;
  end

  // Nothing runs on the analog side while it is powered down
  int unpowered_pulses  = 0;
  int unpowered_strobes = 0;
  int unpowered_dac     = 0;
  always @(posedge comp_clk) begin
    if (pwr_on !== 1'b1) unpowered_pulses++;
  end
  always @(posedge clk) begin
    #(STROBE);
    if (watch_x && pwr_on === 1'b0) begin
      if (valid !== 1'b0)                 unpowered_strobes++;
      if (dac !== 10'd0 || cal !== 1'b0)  unpowered_dac++;
    end
  end

  // Mux release on the rising edge a cycle after the hold opens
  realtime sample_fall = 0;
  int      release_errors  = 0;
  int      release_count   = 0;
  always @(negedge sample) sample_fall = $realtime;
  always @(negedge cal) begin
    if (cal_busy === 1'b1) begin
      release_count++;
      if (clk !== 1'b1 || comp_clk !== 1'b0
                       || $realtime - sample_fall < 2 * HALF_PERIOD - 1.0
                       || $realtime - sample_fall > 2 * HALF_PERIOD + 1.0)
        release_errors++;
    end
  end

  // ----------------------------------------------------------------------------
  // Helpers
  // ----------------------------------------------------------------------------
  // Inputs change in the middle of the low half, away from both edges.
  task automatic set_en(input logic level);
    @(negedge clk);
    #(HALF_PERIOD / 2);
    en = level;
  endtask

  task automatic count_to_valid(output int cycles);
    cycles = 0;
    do begin
      @(posedge clk);
      cycles++;
      #(STROBE);
    end while (!valid && cycles < 200);
  endtask

  task automatic next_valid();
    int cycles;
    count_to_valid(cycles);
  endtask

  // Ladder levels at (r + 0.5) LSB round the held level to the nearest code
  function automatic int expected_code(input real level, input int offset);
    int raw;
    int corrected;
    raw = $rtoi($floor(level + 0.5));
    if (raw < 1)    raw = 1;
    if (raw > 1023) raw = 1023;
    corrected = raw - offset;
    if (corrected < 0)    corrected = 0;
    if (corrected > 1023) corrected = 1023;
    return corrected;
  endfunction

  task automatic check_code(input real signal, input int offset);
    int expected;
    next_valid();
    set_signal(signal);
    next_valid();
    expected = expected_code(512.0 + analog_offset + signal, offset);
    check(code == expected,
          $sformatf("signal %0.1f offset %0d: code %0d, expected %0d", signal, offset, code, expected));
  endtask

  task automatic calibrate(input real offset_in, input int offset_expected,
                           input bit overflow_expected, input string label);
    int cycles;
    set_offset(offset_in);
    set_signal(0.0);
    set_en(1'b1);
    count_to_valid(cycles);
    check(cycles == FIRST_VALID,
          $sformatf("%s: first valid after %0d cycles, expected %0d", label, cycles, FIRST_VALID));
    check((stored_offset() == offset_expected),
          $sformatf("%s: offset %0d, expected %0d", label, stored_offset(), offset_expected));
    check(cal_overflow == overflow_expected,
          $sformatf("%s: cal_overflow %0b, expected %0b", label, cal_overflow, overflow_expected));
    check(code == expected_code(512.0 + offset_in, offset_expected),
          $sformatf("%s: first code %0d", label, code));
  endtask

  task automatic check_idle(input int cycles, input logic [9:0] code_held,
                            input bit overflow_held, input string label);
    int strobes = 0;
    int busy    = 0;
    int moved   = 0;
    repeat (cycles) begin
      @(posedge clk);
      #(STROBE);
      if (valid)    strobes++;
      if (cal_busy || cal) busy++;
      if (code != code_held || cal_overflow != overflow_held) moved++;
    end
    check(strobes == 0, $sformatf("%s: %0d valid strobes in idle", label, strobes));
    check(busy == 0,    $sformatf("%s: cal or cal_busy high in idle", label));
    check(moved == 0,   $sformatf("%s: code or cal_overflow changed in idle", label));
    check(sample == 1'b1 && dac == 10'd0 && pwr_on == 1'b0,
          $sformatf("%s: idle rest sample %0b dac %0d pwr_on %0b", label, sample, dac, pwr_on));
  endtask

  // One conversion, cycle by cycle, against the SAR search of a known level
  task automatic check_conversion(input real signal);
    int  target;
    int  expected;
    int  sample_errors = 0;
    int  dac_errors    = 0;
    int  pulses        = 0;
    int  pulse_errors  = 0;
    next_valid();
    set_signal(signal);
    target = expected_code(512.0 + analog_offset + signal, 0) - 1;
    for (int c = 0; c < 12; c++) begin
      if (sample !== (c < 2)) sample_errors++;
      if (c >= 2) begin
        expected = (target & ~((1 << (12 - c)) - 1)) | (1 << (11 - c));
        if (dac != expected) dac_errors++;
      end
      pulses = comp_pulses;
      @(posedge clk);
      pulses = comp_pulses - pulses;
      if (pulses != (c >= 2)) pulse_errors++;
      #(STROBE);
    end
    check(sample_errors == 0, $sformatf("sample high outside cycles 0 and 1 (%0d)", sample_errors));
    check(dac_errors == 0,    $sformatf("ladder sequence wrong in %0d cycles", dac_errors));
    check(pulse_errors == 0,  $sformatf("comparator clock wrong in %0d cycles", pulse_errors));
    check(valid && code == expected_code(512.0 + analog_offset + signal, stored_offset()),
          $sformatf("conversion code %0d", code));
  endtask

  task automatic check_strobe_spacing();
    int cycles;
    next_valid();
    count_to_valid(cycles);
    check(cycles == 12, $sformatf("valid spacing %0d cycles", cycles));
    @(posedge clk);
    #(STROBE);
    check(!valid, "valid wider than one cycle");
  endtask

  // Bridge setting from enable, at a code centre
  task automatic check_setting(input int setting);
    int cycles;
    set_en(1'b0);
    repeat (3) @(posedge clk);
    set_offset(0.0);
    set_signal(setting - 512.0);
    set_en(1'b1);
    count_to_valid(cycles);
    check(cycles == FIRST_VALID && stored_offset() == 0 && cal_overflow == 1'b0,
          $sformatf("setting %0d: first valid after %0d cycles, offset %0d, cal_overflow %0b",
                    setting, cycles, stored_offset(), cal_overflow));
    check(valid && code == setting, $sformatf("setting %0d: code %0d", setting, code));
  endtask

  task automatic check_reset_outputs(input string label);
    check(dac === 10'd0 && sample === 1'b1 && cal === 1'b0 && comp_clk === 1'b0 && code === 10'd0
          && valid === 1'b0 && cal_busy === 1'b0 && cal_overflow === 1'b0 && pwr_on === 1'b0,
          $sformatf("%s: dac %0d sample %b cal %b comp_clk %b code %0d valid %b cal_busy %b cal_overflow %b pwr_on %b",
                    label, dac, sample, cal, comp_clk, code, valid, cal_busy, cal_overflow, pwr_on));
  endtask

  // Reset in the bit phase with comp_clk high, en held high throughout
  task automatic check_reset(input real offset_after);
    int cycles;
    next_valid();
    repeat (5) @(posedge clk);
    #(HALF_PERIOD * 1.5);
    check(sample === 1'b0 && comp_clk === 1'b1 && cal_busy === 1'b0, "reset not in mid-conversion");
    rst_n = 1'b0;
    #(STROBE);
    check_reset_outputs("reset asserted");
    repeat (3) @(posedge clk);
    #(STROBE);
    check_reset_outputs("reset held");

    set_offset(offset_after);
    @(negedge clk);
    #(HALF_PERIOD / 2);
    rst_n = 1'b1;
    count_to_valid(cycles);
    check(cycles == FIRST_RESET,
          $sformatf("reset in conversion: first valid %0d cycles after release, expected %0d", cycles, FIRST_RESET));
    check(stored_offset() == $rtoi(offset_after) && cal_overflow == 1'b0,
          $sformatf("reset in conversion: offset %0d, cal_overflow %0b", stored_offset(), cal_overflow));
    check(code == expected_code(512.0 + offset_after + signal_level, $rtoi(offset_after)),
          $sformatf("reset in conversion: first code %0d", code));
  endtask

  // Slow sine, each code against the level that the hold kept
  task automatic check_sine(input int offset);
    int  code_errors = 0;
    int  held_errors = 0;
    real level;
    real error;
    next_valid();
    for (int k = 0; k < SINE_CONVERSIONS; k++) begin
      set_signal(SINE_AMPLITUDE * $sin(2.0 * PI * SINE_CYCLES * real'(k) / SINE_CONVERSIONS));
      next_valid();
      level = dut.hold.held_v / alars_model_pkg::lsb;
      error = level - (512.0 + analog_offset + signal_level);
      if (error > HELD_TOLERANCE || error < -HELD_TOLERANCE) held_errors++;
      if (!valid || code != expected_code(level, offset)) code_errors++;
    end
    check(held_errors == 0, $sformatf("sine: %0d held levels off the applied input", held_errors));
    check(code_errors == 0, $sformatf("sine: %0d of %0d codes wrong", code_errors, SINE_CONVERSIONS));
  endtask

  // Power-up from idle: pwr_on rises with the sequencer, and the hold first
  // opens a whole start-up wait later
  task automatic check_power_up(input string label);
    int edges = 0;
    int holds = 0;
    check(pwr_on === 1'b0, $sformatf("%s: pwr_on high before en", label));
    set_en(1'b1);
    do begin
      @(posedge clk);
      edges++;
      #(STROBE);
    end while (pwr_on !== 1'b1 && edges < 20);
    check(edges == POWER_EDGE && cal_busy === 1'b1 && dac == 10'd512,
          $sformatf("%s: pwr_on rose %0d edges after en, expected %0d, cal_busy %b dac %0d",
                    label, edges, POWER_EDGE, cal_busy, dac));
    do begin
      @(posedge clk);
      holds++;
      #(STROBE);
    end while (sample !== 1'b0 && holds < 40);
    check(holds == POWER_HOLD && pwr_on === 1'b1,
          $sformatf("%s: first hold %0d cycles after pwr_on, expected %0d", label, holds, POWER_HOLD));
  endtask

  // Power-down: pwr_on falls on the edge that idles the sequencer
  task automatic check_power_down(input string label);
    int edges = 0;
    set_en(1'b0);
    do begin
      @(posedge clk);
      edges++;
      #(STROBE);
    end while (pwr_on !== 1'b0 && edges < 20);
    check(edges == POWER_EDGE && sample === 1'b1 && dac == 10'd0 && !cal_busy && !valid,
          $sformatf("%s: pwr_on fell %0d edges after en, expected %0d, sample %b dac %0d cal_busy %b",
                    label, edges, POWER_EDGE, sample, dac, cal_busy));
  endtask

  // en falls so that the last bit decision would come on the powering-down edge
  task automatic check_dropped_conversion();
    logic [9:0] code_held;
    int         strobes = 0;
    next_valid();
    code_held = code;
    set_signal(211.0);
    repeat (9) @(posedge clk);
    set_en(1'b0);
    repeat (6) begin
      @(posedge clk);
      #(STROBE);
      if (valid) strobes++;
    end
    check(strobes == 0 && code == code_held && pwr_on === 1'b0,
          $sformatf("conversion cut by en: %0d strobes, code %0d, held %0d, pwr_on %b",
                    strobes, code, code_held, pwr_on));
  endtask

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------
  int settings [8] = '{192, 283, 375, 466, 558, 649, 741, 832};

  initial begin
    int cycles;
    int offset_before;
    bit overflow_before;
    logic [9:0] code_before;

    rst_n = 1'b0;
    #(3 * HALF_PERIOD);
    watch_x = 1'b1;
    check(pwr_on === 1'b0 && dac === 10'd0, "pwr_on low and ladder at 0 in reset");

    // en rising with the release of reset
    #(HALF_PERIOD / 2);
    rst_n = 1'b1;
    en    = 1'b1;
    count_to_valid(cycles);
    check(cycles == FIRST_RESET,
          $sformatf("first valid %0d cycles after reset release, expected %0d", cycles, FIRST_RESET));
    check((stored_offset() == 0) && cal_overflow == 0, "offset 0 after reset calibration");
    check(code == 512, $sformatf("zero input code %0d", code));

    // Conversion shape and codes
    check_conversion(99.0);
    check_conversion(-300.0);
    check_strobe_spacing();
    check_code(0.0,    0);
    check_code(311.0,  0);
    check_code(-511.0, 0);
    check_code(-520.0, 0);
    check_code(520.0,  0);

    // Conversion dropped by en, power-down and power-up edges, restarted wait
    check_dropped_conversion();
    repeat (4) @(posedge clk);
    check_power_up("power-up after a cut conversion");
    count_to_valid(cycles);
    check(cycles == FIRST_VALID - POWER_EDGE - POWER_HOLD,
          $sformatf("power-up: first valid %0d cycles after the first hold", cycles));
    check(code == expected_code(512.0 + signal_level, 0), $sformatf("power-up: first code %0d", code));
    check_power_down("power-down after a code");
    repeat (2) @(posedge clk);
    check_power_up("power-up after two idle cycles");
    check_power_down("power-down in calibration");
    set_signal(0.0);
    set_en(1'b1);

    // en dropped in cycle 0
    next_valid();
    #(HALF_PERIOD);
    en = 1'b0;
    @(posedge clk);
    #(STROBE);
    check(!valid, "valid still high after cycle 0");
    repeat (2) @(posedge clk);
    code_before = code;
    check_idle(12, code_before, cal_overflow, "en low in cycle 0");

    // Offsets at and beyond the limit
    calibrate( 64.0,  64, 1'b0, "offset +64");
    check_code(200.0,  64);
    check_code(-566.0, 64);
    set_en(1'b0);
    repeat (3) @(posedge clk);

    calibrate(-64.0, -64, 1'b0, "offset -64");
    check_code(-200.0, -64);
    check_code(560.0,  -64);
    set_en(1'b0);
    repeat (3) @(posedge clk);

    calibrate( 65.0,  64, 1'b1, "offset +65");
    check_code(100.0,  64);
    set_en(1'b0);
    repeat (3) @(posedge clk);

    calibrate(-65.0, -64, 1'b1, "offset -65");
    check_code(-100.0, -64);

    // en dropped in mid-calibration, then late in the last calibration conversion
    set_en(1'b0);
    repeat (3) @(posedge clk);
    offset_before   = stored_offset();
    overflow_before = cal_overflow;
    code_before     = code;
    set_offset(10.0);
    set_en(1'b1);
    repeat (30) @(posedge clk);
    check(cal_busy && cal, "calibration running before en drops");
    set_en(1'b0);
    repeat (3) @(posedge clk);
    #(STROBE);
    check(!cal_busy && !cal, "calibration still running after en dropped");
    check((stored_offset() == offset_before) && cal_overflow == overflow_before,
          "offset or cal_overflow changed by an aborted calibration");
    check_idle(12, code_before, overflow_before, "en low in calibration");

    set_en(1'b1);
    repeat (58) @(posedge clk);
    check(cal_busy && !cal, "mux not released late in the last calibration conversion");
    set_en(1'b0);
    repeat (3) @(posedge clk);
    check((stored_offset() == offset_before), "offset changed by a calibration aborted in its last conversion");
    check_idle(8, code_before, overflow_before, "en low in the last calibration conversion");

    calibrate(10.0, 10, 1'b0, "offset +10");
    check_code(37.0, 10);

    // en low for exactly two cycles
    next_valid();
    #(HALF_PERIOD * 1.5);
    en = 1'b0;
    set_offset(-20.0);
    #(HALF_PERIOD * 4);
    en = 1'b1;
    count_to_valid(cycles);
    check(cycles == FIRST_VALID,
          $sformatf("two-cycle en low: first valid after %0d cycles, expected %0d", cycles, FIRST_VALID));
    check((stored_offset() == -20), $sformatf("two-cycle en low: offset %0d, expected -20", stored_offset()));
    check_code(-50.0, -20);

    // Rounding of the four-code mean
    set_en(1'b0);
    repeat (3) @(posedge clk);
    cal_step = '{0.0, 0.0, 0.0, 1.0};
    calibrate(8.0, 8, 1'b0, "mean 520.25");
    set_en(1'b0);
    repeat (3) @(posedge clk);
    cal_step = '{0.0, 1.0, 0.0, 1.0};
    calibrate(8.0, 9, 1'b0, "mean 520.5");
    set_en(1'b0);
    repeat (3) @(posedge clk);
    cal_step = '{1.0, 1.0, 0.0, 1.0};
    calibrate(8.0, 9, 1'b0, "mean 520.75");
    set_en(1'b0);
    repeat (3) @(posedge clk);
    cal_step = '{0.0, 1.0, 1.0, 0.0};
    calibrate(-9.0, -8, 1'b0, "mean 503.5");
    cal_step = '{0.0, 0.0, 0.0, 0.0};

    // Zero offset
    set_en(1'b0);
    repeat (3) @(posedge clk);
    calibrate(0.0, 0, 1'b0, "offset 0");
    check_code(-137.0, 0);

    // Bridge settings, each from enable
    foreach (settings[s]) check_setting(settings[s]);

    // Reset in mid-conversion after an overflowed calibration
    set_en(1'b0);
    repeat (3) @(posedge clk);
    calibrate(70.0, 64, 1'b1, "offset +70");
    check_code(100.0, 64);
    check_reset(23.0);

    // Slow sine
    check_sine(23);

    // Edge, power and release monitors
    check(comp_clk_errors == 0, $sformatf("comparator clock high with clk high %0d times", comp_clk_errors));
    check(unpowered_pulses == 0 && unpowered_strobes == 0 && unpowered_dac == 0,
          $sformatf("with pwr_on low: %0d comparator clocks, %0d valid strobes, %0d cycles of ladder or cal not at rest",
                    unpowered_pulses, unpowered_strobes, unpowered_dac));
    check(release_count > 0 && release_errors == 0,
          $sformatf("mux release: %0d of %0d not on the rising edge a cycle after the hold", release_errors, release_count));

    // Summary
    $display("unknown_outputs = %0d", $countones(unknown_seen));
    if (unknown_seen != 0) failed++;
    else                   passed++;
    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $stop(0);
    $finish(0);
  end

  // Watchdog
  initial begin
    repeat (WATCHDOG) @(posedge clk);
    $display("FAIL watchdog");
    $display("failures = %0d", failed + 1);
    $display("%0d passed, %0d failed", passed, failed + 1);
    $stop(0);
  end

endmodule
