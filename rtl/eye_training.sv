// Eye training of the byte: strobe delay and the sixteen slicers' Vref codes in one loop.
module eye_training #(
  parameter int TAPS  = 22,
  parameter int CODES = (TAPS - 1) * 16,
  parameter int SKIP  = 2,             // words dropped after a delay write, 32 bits of each DQ
  parameter int WORDS = 16             // words counted a point, 256 bits of each DQ
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             abort,
  input  logic             start,
  input  logic [8:0]       coarse_start,   // first delay code of the coarse search
  input  logic [8:0]       coarse_step,    // delay codes in a quarter UI
  input  logic [7:0]       vref_settle,    // clocks from a Vref write to counting
  input  logic [8:0]       delay_minimum,  // shortest delay window taken, in codes
  input  logic [6:0]       vref_minimum,   // shortest Vref window taken, in codes
  input  logic             strobe_ready,
  input  logic             rx_valid,
  input  logic [15:0][3:0] errors,         // per slicer (2 x DQ + edge), one word's checker errors
  output logic             delay_load,
  output logic [9:0]       delay_code,     // {polarity, code}
  output logic [15:0][6:0] vref,
  output logic             counting,
  output logic             done,
  output logic             coarse_fail,    // some slicer passes at no coarse point
  output logic             delay_window_end,
  output logic             vref_window_end,
  output logic             final_fail,
  output logic [7:0]       dq_trained,
  output logic [15:0]      vref_edge,      // slicers whose Vref window touches a range end
  output logic [15:0]      slicer_dead,    // slicers that pass at no coarse point
  output logic [8:0]       window_low,
  output logic [8:0]       window_high,
  output logic             idle
);

  localparam logic [8:0] LAST_CODE = 9'(CODES - 1);

  typedef enum logic [3:0] {
    IDLE, COARSE_POINT, COARSE_NEXT, COARSE_JUDGE, SWEEP_START, SWEEP_POINT, SWEEP_NEXT, SWEEP_END,
    VREF_POINT, VREF_NEXT, VREF_END, FINAL_POINT, FINAL_END, MEASURE, TALLY, FINISH
  } state_t;

  state_t      state;
  state_t      after_measure;
  logic        recentre;                   // second delay sweep

  // VREF LINES
  // The coarse search and the Vref sweep drive one code onto every slicer, so while they run the
  // slicers' own registers hold the start codes or the best run found so far.
  logic        shared;
  logic [6:0]  shared_code;
  logic [15:0][6:0] held;

  // MEASUREMENT
  logic [7:0]  since_vref;
  logic [7:0]  fresh;
  logic [4:0]  counted;
  logic        tallying;                   // the checkers' errors are of a counted word
  logic [15:0] fail;
  logic [15:0] wrong;                      // errors in the word the checkers report now
  logic [15:0] pass;
  logic        pass_all;

  // RUNS OF PASSING VREF CODES, PER SLICER
  logic [15:0][6:0] run;                   // length of the run up to the last code
  logic [15:0][6:0] best;                  // longest run taken so far
  logic [15:0][3:0] centre;                // coarse index at the centre of the best coarse run
  logic [15:0] touched;
  logic [15:0] taken;                      // some run long enough was taken
  logic [15:0] seen;

  // COARSE SEARCH
  logic        coarse_pol;
  logic [1:0]  coarse_index;
  logic [3:0]  coarse_vref;
  logic [4:0]  best_metric;
  logic        best_pol;
  logic [4:0]  metric;
  logic [9:0]  coarse_code;

  // DELAY SWEEP
  logic [8:0]  code;
  logic        in_run;
  logic [8:0]  run_low;
  logic        found;
  logic [8:0]  found_low;
  logic [8:0]  found_high;

  logic [6:0]  level;

  assign idle     = state == IDLE;
  assign pass     = ~fail;
  assign pass_all = &pass;

  for (genvar slicer = 0; slicer < 16; slicer++) begin : lines
    assign vref[slicer]  = shared ? shared_code : held[slicer];
    assign taken[slicer] = best[slicer] != 7'd0;
  end

  // a slicer fails a point on any error in its counted words
  for (genvar slicer = 0; slicer < 16; slicer++) begin : tally
    assign wrong[slicer] = errors[slicer] != 4'd0;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      fail     <= '0;
      tallying <= 1'b0;
    end else begin
      tallying <= counting && rx_valid;
      if (state == MEASURE && !counting)
        fail <= '0;
      else if (tallying)
        fail <= fail | wrong;
    end
  end

  // worst slicer's run of passing coarse Vref codes
  // A run is at most 16 codes long, so the minimum is read off a thermometer of "every slicer
  // reaches this length". A chain of sixteen compares took 45 ns at the slow corner.
  always_comb begin
    logic [17:1] reach;
    reach[17] = 1'b0;
    for (int length = 1; length <= 16; length++) begin
      reach[length] = 1'b1;
      for (int slicer = 0; slicer < 16; slicer++)
        reach[length] &= best[slicer] >= 7'(length);
    end
    metric = 5'd0;
    for (int length = 1; length <= 16; length++)
      metric |= (reach[length] && !reach[length + 1]) ? 5'(length) : 5'd0;
  end

  // coarse delay codes a quarter UI apart, clipped to the last code
  always_comb begin : coarse_delay
    logic [11:0] wanted;
    wanted = 12'(coarse_start) + 12'(coarse_step) * 12'(coarse_index);
    coarse_code = {coarse_pol, (wanted > 12'(LAST_CODE)) ? LAST_CODE : wanted[8:0]};
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state            <= IDLE;
      after_measure    <= IDLE;
      recentre         <= 1'b0;
      shared           <= 1'b0;
      shared_code      <= 7'd0;
      held             <= '0;
      since_vref       <= 8'd0;
      fresh            <= 8'd0;
      counted          <= 5'd0;
      run              <= '0;
      best             <= '0;
      centre           <= '0;
      touched          <= '0;
      seen             <= '0;
      coarse_pol       <= 1'b0;
      coarse_index     <= 2'd0;
      coarse_vref      <= 4'd0;
      best_metric      <= 5'd0;
      best_pol         <= 1'b0;
      code             <= 9'd0;
      in_run           <= 1'b0;
      run_low          <= 9'd0;
      found            <= 1'b0;
      found_low        <= 9'd0;
      found_high       <= 9'd0;
      level            <= 7'd0;
      delay_load       <= 1'b0;
      delay_code       <= 10'd0;
      counting         <= 1'b0;
      done             <= 1'b0;
      coarse_fail      <= 1'b0;
      delay_window_end <= 1'b0;
      vref_window_end  <= 1'b0;
      final_fail       <= 1'b0;
      dq_trained       <= 8'd0;
      vref_edge        <= '0;
      slicer_dead      <= '0;
      window_low       <= 9'd0;
      window_high      <= 9'd0;
    end else if (abort) begin
      state      <= IDLE;
      shared     <= 1'b0;
      delay_load <= 1'b0;
      counting   <= 1'b0;
      done       <= 1'b0;
    end else begin
      delay_load <= 1'b0;
      done       <= 1'b0;
      if (since_vref != 8'hff)
        since_vref <= since_vref + 8'd1;
      if (delay_load)
        fresh <= 8'd0;
      else if (strobe_ready && rx_valid && fresh != 8'hff)
        fresh <= fresh + 8'd1;

      case (state)
        IDLE: if (start) begin
          coarse_fail      <= 1'b0;
          delay_window_end <= 1'b0;
          vref_window_end  <= 1'b0;
          final_fail       <= 1'b0;
          dq_trained       <= 8'd0;
          vref_edge        <= '0;
          slicer_dead      <= '0;
          seen             <= '0;
          best_metric      <= 5'd0;
          coarse_pol       <= 1'b0;
          coarse_index     <= 2'd0;
          coarse_vref      <= 4'd0;
          run              <= '0;
          best             <= '0;
          recentre         <= 1'b0;
          shared           <= 1'b1;
          state            <= COARSE_POINT;
        end

        // COARSE SEARCH
        // Every eighth Vref code at four delay codes and both polarities. The point whose worst
        // slicer has the longest run of passing Vref codes sets the polarity and each start Vref.
        COARSE_POINT: begin
          shared_code <= {coarse_vref, 3'b100};
          since_vref  <= 8'd0;
          if (coarse_vref == 4'd0) begin
            delay_code <= coarse_code;
            delay_load <= 1'b1;
          end
          after_measure <= COARSE_NEXT;
          state         <= MEASURE;
        end

        // a run of n passes ending here is centred (n - 1) / 2 codes from its start, rounded down
        COARSE_NEXT: begin
          seen <= seen | pass;
          for (int slicer = 0; slicer < 16; slicer++) begin
            if (pass[slicer]) begin
              run[slicer] <= run[slicer] + 7'd1;
              if (run[slicer] + 7'd1 > best[slicer]) begin
                best[slicer]   <= run[slicer] + 7'd1;
                centre[slicer] <= coarse_vref - 4'((run[slicer] + 7'd1) >> 1);
              end
            end else begin
              run[slicer] <= 7'd0;
            end
          end
          if (coarse_vref != 4'd15) begin
            coarse_vref <= coarse_vref + 4'd1;
            state       <= COARSE_POINT;
          end else begin
            coarse_vref <= 4'd0;
            state       <= COARSE_JUDGE;
          end
        end

        // the last Vref of a coarse delay is in best one clock after COARSE_NEXT
        COARSE_JUDGE: begin
          if (metric > best_metric) begin
            best_metric <= metric;
            best_pol    <= coarse_pol;
            for (int slicer = 0; slicer < 16; slicer++)
              held[slicer] <= {centre[slicer], 3'b100};
          end
          run  <= '0;
          best <= '0;
          if (coarse_index != 2'd3) begin
            coarse_index <= coarse_index + 2'd1;
            state        <= COARSE_POINT;
          end else if (!coarse_pol) begin
            coarse_index <= 2'd0;
            coarse_pol   <= 1'b1;
            state        <= COARSE_POINT;
          end else begin
            slicer_dead <= ~seen;
            if (metric == 5'd0 && best_metric == 5'd0) begin
              coarse_fail <= 1'b1;
              state       <= FINISH;
            end else begin
              state <= SWEEP_START;
            end
          end
        end

        // DELAY SWEEP
        // Every code of the chosen polarity at the slicers' own codes: the start codes, or the
        // centred ones when re-centring. The longest run of codes where all sixteen slicers pass,
        // clear of both range ends, is centred on. A run shorter than delay_minimum is a lucky
        // pass near an edge of the eye and is never taken.
        SWEEP_START: begin
          shared     <= 1'b0;
          since_vref <= 8'd0;
          code       <= 9'd0;
          in_run     <= 1'b0;
          found      <= 1'b0;
          state      <= SWEEP_POINT;
        end

        SWEEP_POINT: begin
          delay_code    <= {best_pol, code};
          delay_load    <= 1'b1;
          after_measure <= SWEEP_NEXT;
          state         <= MEASURE;
        end

        SWEEP_NEXT: begin
          if (pass_all) begin
            if (!in_run) begin
              in_run  <= 1'b1;
              run_low <= code;
            end
          end else if (in_run) begin
            in_run <= 1'b0;
            if (run_low != 9'd0 && code - run_low >= delay_minimum
                && (!found || code - 9'd1 - run_low > found_high - found_low)) begin
              found      <= 1'b1;
              found_low  <= run_low;
              found_high <= code - 9'd1;
            end
          end
          if (code != LAST_CODE) begin
            code  <= code + 9'd1;
            state <= SWEEP_POINT;
          end else begin
            state <= SWEEP_END;
          end
        end

        SWEEP_END: begin
          if (!found) begin
            delay_window_end <= 1'b1;
            state            <= FINISH;
          end else begin
            window_low  <= found_low;
            window_high <= found_high;
            delay_code  <= {best_pol, 9'((10'(found_low) + 10'(found_high)) >> 1)};
            delay_load  <= 1'b1;
            if (!recentre) begin
              level   <= 7'd0;
              run     <= '0;
              best    <= '0;
              touched <= '0;
              state   <= VREF_POINT;
            end else begin
              state <= FINAL_POINT;
            end
          end
        end

        // VREF SWEEP
        // All 128 codes on every slicer at once, at the centred delay. Each slicer is centred on
        // its longest passing run clear of both ends, and a run at an end is flagged. A run of n
        // passes that ends at the code below this one is centred at this code less (n + 1) / 2.
        VREF_POINT: begin
          shared        <= 1'b1;
          shared_code   <= level;
          since_vref    <= 8'd0;
          after_measure <= VREF_NEXT;
          state         <= MEASURE;
        end

        VREF_NEXT: begin
          for (int slicer = 0; slicer < 16; slicer++) begin
            if (pass[slicer]) begin
              run[slicer] <= run[slicer] + 7'd1;
              if (level == 7'd127)
                touched[slicer] <= 1'b1;
            end else if (run[slicer] != 7'd0) begin
              run[slicer] <= 7'd0;
              if (run[slicer] == level)
                touched[slicer] <= 1'b1;
              else if (run[slicer] >= vref_minimum && run[slicer] > best[slicer]) begin
                best[slicer] <= run[slicer];
                held[slicer] <= 7'((8'({level, 1'b0}) - 8'(run[slicer]) - 8'd1) >> 1);
              end
            end
          end
          if (level != 7'd127) begin
            level <= level + 7'd1;
            state <= VREF_POINT;
          end else begin
            state <= VREF_END;
          end
        end

        // a slicer with no run taken keeps its start code
        VREF_END: begin
          shared     <= 1'b0;
          since_vref <= 8'd0;
          vref_edge  <= touched | ~taken;
          if ((touched | ~taken) != 16'd0) begin
            vref_window_end <= 1'b1;
            state           <= FINISH;
          end else begin
            recentre <= 1'b1;
            state    <= SWEEP_START;
          end
        end

        // CHECK AT THE TRAINED POINT
        FINAL_POINT: begin
          after_measure <= FINAL_END;
          state         <= MEASURE;
        end

        FINAL_END: begin
          for (int dq = 0; dq < 8; dq++)
            dq_trained[dq] <= pass[2 * dq] & pass[2 * dq + 1] & !vref_edge[2 * dq] & !vref_edge[2 * dq + 1];
          final_fail <= !pass_all;
          state      <= FINISH;
        end

        // MEASUREMENT
        // Counting starts SKIP words after the FIFOs restart from a delay write, and no sooner
        // than vref_settle clocks after a Vref write. Exactly WORDS words are counted, and the
        // checkers report the last of them during TALLY.
        MEASURE: begin
          if (!counting) begin
            counted <= 5'd0;
            if (!delay_load && strobe_ready && rx_valid && fresh >= 8'(SKIP) && since_vref >= vref_settle)
              counting <= 1'b1;
          end else if (rx_valid) begin
            counted <= counted + 5'd1;
            if (counted == 5'(WORDS - 1)) begin
              counting <= 1'b0;
              state    <= TALLY;
            end
          end
        end

        TALLY: state <= after_measure;

        FINISH: begin
          done   <= 1'b1;
          shared <= 1'b0;
          state  <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
