// Step sequencer of the byte: reset, calibration, training, word alignment, mission.
module sequencer (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        manual_load,
  input  logic [9:0]  manual_delay,
  input  logic [15:0] reset_limit,      // time-outs in units of 256 clocks
  input  logic [15:0] cal_limit,
  input  logic [15:0] train_limit,
  input  logic [15:0] align_limit,

  // STROBE AND RECEIVE
  input  logic        strobe_ready,
  input  logic        rx_valid,
  input  logic        fifo_fault,       // receive FIFO underflow or overflow, held until a restart
  input  logic        scan_restored,    // the margin scan wrote the trained delay back
  output logic        delay_load,
  output logic [9:0]  delay_code,

  // STEPS
  output logic        abort,            // every step back to idle
  input  logic        steps_idle,
  output logic        cal_start,
  input  logic        cal_done,
  input  logic        cal_fail,
  output logic        train_start,
  input  logic        train_done,
  input  logic [3:0]  train_errors,     // coarse, delay window, Vref window, final point
  output logic        align_start,
  input  logic        align_done,
  input  logic        align_fail,
  input  logic        align_skew,

  output logic [2:0]  step,
  output logic        busy,
  output logic        finished,
  output logic [1:0]  transmit_mode,    // 0 PRBS7 per DQ, 1 PRBS15 on every DQ, 2 mission words
  output logic [11:0] flags             // reset, cal, train, align time-outs, the steps' errors, FIFO
);

  localparam logic [2:0] IDLE = 3'd0, RESET = 3'd1, CALIBRATE = 3'd2, TRAIN = 3'd3, ALIGN = 3'd4,
                         MISSION = 3'd5, STOPPED = 3'd6, CLEAR = 3'd7;

  logic [7:0]  prescale;
  logic [15:0] elapsed;
  logic        launched;
  logic [6:0]  receiving;               // clocks of valid words since the alignment step began
  logic [15:0] limit;
  logic        timed;

  always_comb begin
    case (step)
      RESET:     limit = reset_limit;
      CALIBRATE: limit = cal_limit;
      TRAIN:     limit = train_limit;
      ALIGN:     limit = align_limit;
      default:   limit = 16'hffff;
    endcase
  end

  assign timed = (step == RESET) || (step == CALIBRATE) || (step == TRAIN) || (step == ALIGN);
  assign busy  = timed || (step == CLEAR);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step          <= IDLE;
      prescale      <= 8'd0;
      elapsed       <= 16'd0;
      launched      <= 1'b0;
      receiving     <= 7'd0;
      abort         <= 1'b0;
      delay_load    <= 1'b0;
      delay_code    <= 10'd0;
      cal_start     <= 1'b0;
      train_start   <= 1'b0;
      align_start   <= 1'b0;
      finished      <= 1'b0;
      transmit_mode <= 2'd0;
      flags         <= 12'd0;
    end else begin
      abort       <= 1'b0;
      delay_load  <= 1'b0;
      cal_start   <= 1'b0;
      train_start <= 1'b0;
      align_start <= 1'b0;
      flags       <= 12'd0;

      if (timed) begin
        prescale <= prescale + 8'd1;
        if (prescale == 8'hff)
          elapsed <= elapsed + 16'd1;
      end

      // START
      // Every step is aborted and must be seen idle before the reset step begins, so no step's
      // done or command from an earlier run can reach the new one.
      if (start) begin
        abort         <= 1'b1;
        finished      <= 1'b0;
        transmit_mode <= 2'd0;
        step          <= CLEAR;

      // TIME-OUT
      // Counted from the step's own start; a step that runs out sets its flag and stops the byte.
      end else if (timed && elapsed >= limit) begin
        case (step)
          RESET:     flags[0] <= 1'b1;
          CALIBRATE: flags[1] <= 1'b1;
          TRAIN:     flags[2] <= 1'b1;
          default:   flags[3] <= 1'b1;
        endcase
        abort    <= 1'b1;
        finished <= 1'b0;
        step     <= STOPPED;

      end else begin
        case (step)
          CLEAR: begin
            abort <= 1'b1;
            if (abort && steps_idle) begin
              abort    <= 1'b0;
              launched <= 1'b0;
              prescale <= 8'd0;
              elapsed  <= 16'd0;
              step     <= RESET;
            end
          end

          IDLE, STOPPED: if (manual_load) begin
            delay_code <= manual_delay;
            delay_load <= 1'b1;
          end

          // strobe at the manual code, dividers released, FIFOs filled
          RESET: begin
            if (!launched) begin
              launched   <= 1'b1;
              delay_code <= manual_delay;
              delay_load <= 1'b1;
            end else if (!delay_load && strobe_ready && rx_valid) begin
              launched  <= 1'b0;
              prescale  <= 8'd0;
              elapsed   <= 16'd0;
              cal_start <= 1'b1;
              step      <= CALIBRATE;
            end
          end

          CALIBRATE: if (cal_done) begin
            prescale <= 8'd0;
            elapsed  <= 16'd0;
            if (cal_fail) begin
              flags[4] <= 1'b1;
              abort    <= 1'b1;
              step     <= STOPPED;
            end else begin
              train_start <= 1'b1;
              step        <= TRAIN;
            end
          end

          TRAIN: if (train_done) begin
            prescale <= 8'd0;
            elapsed  <= 16'd0;
            if (train_errors != 4'd0) begin
              flags[8:5] <= train_errors;
              abort      <= 1'b1;
              step       <= STOPPED;
            end else begin
              transmit_mode <= 2'd1;
              launched      <= 1'b0;
              receiving     <= 7'd0;
              step          <= ALIGN;
            end
          end

          // The PRBS15 and, after a restart, the FIFOs need 64 clocks of valid words before the
          // search starts.
          ALIGN: begin
            if (!launched) begin
              if (delay_load || !strobe_ready || !rx_valid)
                receiving <= 7'd0;
              else if (receiving != 7'd64)
                receiving <= receiving + 7'd1;
              else begin
                launched    <= 1'b1;
                align_start <= 1'b1;
              end
            end else if (align_done) begin
              if (align_fail || align_skew) begin
                flags[9]  <= align_fail;
                flags[10] <= align_skew;
                abort     <= 1'b1;
                finished  <= 1'b0;
                step      <= STOPPED;
              end else begin
                transmit_mode <= 2'd2;
                finished      <= 1'b1;
                step          <= MISSION;
              end
            end
          end

          // Any restart of the FIFOs in mission is followed by word alignment, because the new
          // start may move the words by a word or by bits.
          MISSION: begin
            if (fifo_fault) begin
              flags[11] <= 1'b1;
              abort     <= 1'b1;
              finished  <= 1'b0;
              step      <= STOPPED;
            end else if (manual_load || scan_restored) begin
              if (manual_load) begin
                delay_code <= manual_delay;
                delay_load <= 1'b1;
              end
              transmit_mode <= 2'd1;
              launched      <= 1'b0;
              receiving     <= 7'd0;
              prescale      <= 8'd0;
              elapsed       <= 16'd0;
              step          <= ALIGN;
            end
          end

        endcase
      end
    end
  end

endmodule
