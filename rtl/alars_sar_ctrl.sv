// ==============================================================================
// alars_sar_ctrl.sv    SAR sequencer with offset calibration
// ==============================================================================

module alars_sar_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       cmp,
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

  // ----------------------------------------------------------------------------
  // Constants
  // ----------------------------------------------------------------------------
  localparam logic        [3:0]  STARTUP_CYCLES = 4'd12;
  localparam logic        [3:0]  SETTLE_LAST    = 4'd3;
  localparam logic        [3:0]  TRACK_LAST     = 4'd1;
  localparam logic        [3:0]  CYCLE_LAST     = 4'd11;
  localparam logic        [1:0]  PASS_LAST      = 2'd3;
  localparam logic        [9:0]  MID_SCALE      = 10'd512;
  localparam logic        [9:0]  MSB_TRIAL      = 10'b10_0000_0000;
  localparam logic signed [11:0] OFFSET_LIMIT   = 12'sd64;

  typedef enum logic [1:0] {
    IDLE      = 2'd0,
    SETTLE    = 2'd1,
    CALIBRATE = 2'd2,
    CONVERT   = 2'd3
  } state_t;

  // ----------------------------------------------------------------------------
  // Registers
  // ----------------------------------------------------------------------------
  logic [3:0]        startup_count;
  logic [1:0]        en_sync;
  logic              en_last;
  state_t            state;
  logic [3:0]        cycle;
  logic [1:0]        pass;
  logic [9:0]        ladder;
  logic [9:0]        probe;
  logic [11:0]       sum;
  logic signed [7:0] offset;
  logic              bit_phase;
  logic              cal_release;

  // ----------------------------------------------------------------------------
  // Combinational terms
  // ----------------------------------------------------------------------------
  logic               startup_done;
  logic               en_level;
  logic               en_rise;
  logic               last_cycle;
  logic [9:0]         ladder_final;
  logic [9:0]         raw;
  logic [11:0]        sum_next;
  logic [9:0]         mean;
  logic signed [11:0] offset_full;
  logic signed [7:0]  offset_next;
  logic               overflow_next;
  logic signed [11:0] corrected;
  logic [9:0]         code_next;

  assign startup_done = (startup_count == STARTUP_CYCLES);
  assign en_level     = en_sync[1];
  assign en_rise      = en_sync[1] & ~en_last;
  assign last_cycle   = (cycle == CYCLE_LAST);

  // Bit decision and raw code
  assign ladder_final = (cmp ? ladder : (ladder & ~probe)) | (probe >> 1);
  assign raw          = (ladder_final == 10'd1023) ? 10'd1023 : ladder_final + 10'd1;

  // Offset from the four calibration codes
  assign sum_next      = sum + {2'b00, raw};
  assign mean          = 10'((sum_next + 12'd2) >> 2);
  assign offset_full   = $signed({2'b00, mean}) - $signed({2'b00, MID_SCALE});
  assign overflow_next = (offset_full > OFFSET_LIMIT) || (offset_full < -OFFSET_LIMIT);
  assign offset_next   = (offset_full > OFFSET_LIMIT)  ?  OFFSET_LIMIT[7:0]
                       : (offset_full < -OFFSET_LIMIT) ? -OFFSET_LIMIT[7:0]
                       : offset_full[7:0];

  // Corrected code
  assign corrected = $signed({2'b00, raw}) - $signed({{4{offset[7]}}, offset});
  assign code_next = (corrected < 0)    ? 10'd0
                   : (corrected > 1023) ? 10'd1023
                   : corrected[9:0];

  // ----------------------------------------------------------------------------
  // Enable synchroniser, analog power and start-up count
  // ----------------------------------------------------------------------------
  // pwr_on follows the synchronised en on the same edge that idles the
  // sequencer, so a conversion under way when en falls is dropped before its
  // comparator loses supply. The start-up wait begins again with every power-up.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      startup_count <= '0;
      en_sync       <= '0;
      en_last       <= 1'b0;
      pwr_on        <= 1'b0;
    end else begin
      if (!en_level)
        startup_count <= '0;
      else if (!startup_done)
        startup_count <= startup_count + 4'd1;
      en_sync <= {en_sync[0], en};
      en_last <= en_sync[1];
      pwr_on  <= en_level;
    end
  end

  // ----------------------------------------------------------------------------
  // Sequencer
  // ----------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      cycle        <= '0;
      pass         <= '0;
      ladder       <= '0;
      probe        <= '0;
      sum          <= '0;
      offset       <= '0;
      sample       <= 1'b1;
      bit_phase    <= 1'b0;
      code         <= '0;
      valid        <= 1'b0;
      cal_busy     <= 1'b0;
      cal_overflow <= 1'b0;
    end else begin
      valid <= 1'b0;

      // Idle while en is low, ladder at register 0 so that it draws no current
      if (!en_level) begin
        state     <= IDLE;
        cycle     <= '0;
        pass      <= '0;
        ladder    <= '0;
        probe     <= '0;
        sample    <= 1'b1;
        bit_phase <= 1'b0;
        cal_busy  <= 1'b0;

      // Rising en starts a calibration
      end else if (en_rise) begin
        state    <= SETTLE;
        cycle    <= '0;
        pass     <= '0;
        ladder   <= MID_SCALE;
        sum      <= '0;
        cal_busy <= 1'b1;

      end else begin
        case (state)
          SETTLE: begin
            if (cycle >= SETTLE_LAST && startup_done) begin
              state <= CALIBRATE;
              cycle <= '0;
            end else if (cycle < SETTLE_LAST) begin
              cycle <= cycle + 4'd1;
            end
          end

          CALIBRATE, CONVERT: begin
            // Track, then MSB trial
            if (cycle == TRACK_LAST) begin
              sample    <= 1'b0;
              bit_phase <= 1'b1;
              ladder    <= MSB_TRIAL;
              probe     <= MSB_TRIAL;
              cycle     <= cycle + 4'd1;

            // Keep or clear the bit under trial, try the next
            end else if (cycle > TRACK_LAST && !last_cycle) begin
              ladder <= ladder_final;
              probe  <= probe >> 1;
              cycle  <= cycle + 4'd1;

            // Bit 0 decided, back to track
            end else if (last_cycle) begin
              sample    <= 1'b1;
              bit_phase <= 1'b0;
              ladder    <= MID_SCALE;
              probe     <= '0;
              cycle     <= '0;

              if (state == CALIBRATE) begin
                sum  <= sum_next;
                pass <= pass + 2'd1;
                if (pass == PASS_LAST) begin
                  state        <= CONVERT;
                  offset       <= offset_next;
                  cal_overflow <= overflow_next;
                  cal_busy     <= 1'b0;
                end
              end else begin
                code  <= code_next;
                valid <= 1'b1;
              end

            end else begin
              cycle <= cycle + 4'd1;
            end
          end

          default: ;
        endcase
      end
    end
  end

  // ----------------------------------------------------------------------------
  // Mux release
  // ----------------------------------------------------------------------------
  // The mux leaves calibration on the rising edge that starts the last
  // calibration conversion's cycle 3. The hold opened a cycle earlier, and the
  // comparator is in reset for the high half that follows, so the switching
  // neither disturbs the held sample nor meets the MSB decision.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      cal_release <= 1'b0;
    else
      cal_release <= (state == CALIBRATE) && (pass == PASS_LAST) && (cycle > TRACK_LAST);
  end

  // ----------------------------------------------------------------------------
  // Outputs
  // ----------------------------------------------------------------------------
  assign dac = ladder;
  assign cal = cal_busy & ~cal_release;

  // bit_phase changes only after a rising edge, while ~clk is already low, so the
  // gated comparator clock cannot glitch.
  assign comp_clk = ~clk & bit_phase;

endmodule
