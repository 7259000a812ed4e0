// Two-pass chopped search of the driver leg code against the calibration comparator.
module calibration (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       abort,
  input  logic       start,
  input  logic [7:0] settle_cycles,   // clocks from a code or swap change to the comparator clock
  input  logic       cal_high,        // comparator decision, asynchronous
  output logic [5:0] drive_code,
  output logic       cal_en,
  output logic       cal_swap,
  output logic       cal_clk,
  output logic       done,
  output logic       fail,
  output logic [5:0] flip_low,        // last code below the target in the direct pass
  output logic [5:0] flip_swapped,    // the same in the swapped pass
  output logic       idle
);

  typedef enum logic [2:0] {IDLE, SETTLE, CLOCK, WAIT, DECIDE, FINISH} state_t;

  state_t     state;
  logic [7:0] count;
  logic [5:0] code;
  logic       decision;
  logic       too_low;
  logic [6:0] rounded;

  synchronizer decision_sync (.clk(clk), .rst_n(rst_n), .d(cal_high), .q(decision));

  // The swap inverts the comparator, so its output is turned back before use.
  assign too_low = cal_swap ? !decision : decision;
  assign idle    = state == IDLE;

  // Each pass's threshold is its flip code plus a half, so the mean of the two is
  // (a + b + 1) / 2. Rounded to the nearer code, a mean halfway between two codes goes to the
  // lower one: two passes that flip at the same code k give k.
  assign rounded = (7'(flip_low) + 7'(flip_swapped) + 7'd1) >> 1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      count        <= 8'd0;
      code         <= 6'd0;
      drive_code   <= 6'd0;
      cal_en       <= 1'b0;
      cal_swap     <= 1'b0;
      cal_clk      <= 1'b0;
      done         <= 1'b0;
      fail         <= 1'b0;
      flip_low     <= 6'd0;
      flip_swapped <= 6'd0;
    end else if (abort) begin
      state    <= IDLE;
      count    <= 8'd0;
      cal_en   <= 1'b0;
      cal_swap <= 1'b0;
      cal_clk  <= 1'b0;
      done     <= 1'b0;
    end else begin
      done <= 1'b0;
      case (state)
        IDLE: if (start) begin
          code       <= 6'd0;
          drive_code <= 6'd0;
          cal_en     <= 1'b1;
          cal_swap   <= 1'b0;
          fail       <= 1'b0;
          count      <= 8'd0;
          state      <= SETTLE;
        end

        SETTLE: begin
          count <= count + 8'd1;
          if (count >= settle_cycles) begin
            count   <= 8'd0;
            cal_clk <= 1'b1;
            state   <= CLOCK;
          end
        end

        // comparator clock high for two cycles, then the decision through the synchroniser
        CLOCK: begin
          count <= count + 8'd1;
          if (count == 8'd1) begin
            count   <= 8'd0;
            cal_clk <= 1'b0;
            state   <= WAIT;
          end
        end

        WAIT: begin
          count <= count + 8'd1;
          if (count == 8'd2) begin
            count <= 8'd0;
            state <= DECIDE;
          end
        end

        DECIDE: begin
          state <= SETTLE;
          if (too_low) begin
            if (code == 6'd63) begin
              fail  <= 1'b1;
              state <= FINISH;
            end else begin
              code       <= code + 6'd1;
              drive_code <= code + 6'd1;
            end
          end else if (code == 6'd0) begin
            fail  <= 1'b1;
            state <= FINISH;
          end else if (!cal_swap) begin
            flip_low   <= code - 6'd1;
            code       <= 6'd0;
            drive_code <= 6'd0;
            cal_swap   <= 1'b1;
          end else begin
            flip_swapped <= code - 6'd1;
            state        <= FINISH;
          end
        end

        FINISH: begin
          cal_en   <= 1'b0;
          cal_swap <= 1'b0;
          done     <= 1'b1;
          state    <= IDLE;
          if (!fail)
            drive_code <= 6'(rounded);
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
