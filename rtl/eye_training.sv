// Eye training of the byte: strobe delay and the sixteen slicers' Vref codes in one loop.
module eye_training #(
  parameter int TAPS  = 14,
  parameter int CODES = (TAPS - 1) * 16,
  parameter int SKIP  = 2,             // words dropped after a delay write, 32 bits of each DQ
  parameter int WORDS = 16             // words counted a point, 256 bits of each DQ
) (
  input  logic             clk,
  input  logic             rst_n,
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
  output logic [8:0]       window_high
);

  localparam logic [8:0] LAST_CODE = 9'(CODES - 1);

  typedef enum logic [3:0] {
    IDLE, COARSE_POINT, COARSE_NEXT, COARSE_JUDGE, SWEEP_START, SWEEP_POINT, SWEEP_NEXT, SWEEP_END,
    VREF_POINT, VREF_NEXT, VREF_END, FINAL_POINT, FINAL_END, MEASURE, FINISH
  } state_t;

  state_t      state;
  state_t      after_measure;
  logic        recentre;                   // second delay sweep

  // MEASUREMENT
  logic [7:0]  since_vref;
  logic [7:0]  fresh;
  logic [5:0]  counted;
  logic [15:0][7:0] point_errors;
  logic [15:0] pass;
  logic        pass_all;

  // COARSE SEARCH
  logic        coarse_pol;
  logic [1:0]  coarse_index;
  logic [3:0]  coarse_vref;
  logic [15:0][3:0] run_start;
  logic [15:0][4:0] run_length;
  logic [15:0][3:0] best_start;
  logic [15:0][4:0] best_length;
  logic [4:0]  best_metric;
  logic        best_pol;
  logic [15:0][6:0] start_vref;
  logic [15:0] seen;
  logic [4:0]  metric;
  logic [9:0]  coarse_code;

  // DELAY SWEEP
  logic [8:0]  code;
  logic        in_run;
  logic [8:0]  run_low;
  logic        found;
  logic [8:0]  found_low;
  logic [8:0]  found_high;

  // VREF SWEEP
  logic [6:0]  level;
  logic [15:0] vref_in_run;
  logic [15:0][6:0] vref_run_low;
  logic [15:0] vref_found;
  logic [15:0][6:0] vref_low;
  logic [15:0][6:0] vref_high;
  logic [15:0] touched;

  assign pass_all = &pass;

  // error tally of each slicer, cleared while a point waits to be counted
  for (genvar slicer = 0; slicer < 16; slicer++) begin : tally
    logic [8:0] sum;
    assign sum          = 9'(point_errors[slicer]) + 9'(errors[slicer]);
    assign pass[slicer] = point_errors[slicer] == 8'd0;

    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n)
        point_errors[slicer] <= 8'd0;
      else if (state == MEASURE && !counting)
        point_errors[slicer] <= 8'd0;
      else if (counting)
        point_errors[slicer] <= sum[8] ? 8'hff : sum[7:0];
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
        reach[length] &= best_length[slicer] >= 5'(length);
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
      since_vref       <= 8'd0;
      fresh            <= 8'd0;
      counted          <= 6'd0;
      coarse_pol       <= 1'b0;
      coarse_index     <= 2'd0;
      coarse_vref      <= 4'd0;
      run_start        <= '0;
      run_length       <= '0;
      best_start       <= '0;
      best_length      <= '0;
      best_metric      <= 5'd0;
      best_pol         <= 1'b0;
      start_vref       <= '0;
      seen             <= '0;
      code             <= 9'd0;
      in_run           <= 1'b0;
      run_low          <= 9'd0;
      found            <= 1'b0;
      found_low        <= 9'd0;
      found_high       <= 9'd0;
      level            <= 7'd0;
      vref_in_run      <= '0;
      vref_run_low     <= '0;
      vref_found       <= '0;
      vref_low         <= '0;
      vref_high        <= '0;
      touched          <= '0;
      delay_load       <= 1'b0;
      delay_code       <= 10'd0;
      vref             <= '0;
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
          run_length       <= '0;
          best_length      <= '0;
          recentre         <= 1'b0;
          state            <= COARSE_POINT;
        end

        // COARSE SEARCH
        // Every eighth Vref code at four delay codes and both polarities. The point whose worst
        // slicer has the longest run of passing Vref codes sets the polarity and each start Vref.
        COARSE_POINT: begin
          for (int slicer = 0; slicer < 16; slicer++)
            vref[slicer] <= {coarse_vref, 3'b100};
          since_vref <= 8'd0;
          if (coarse_vref == 4'd0) begin
            delay_code <= coarse_code;
            delay_load <= 1'b1;
          end
          after_measure <= COARSE_NEXT;
          state         <= MEASURE;
        end

        COARSE_NEXT: begin
          seen <= seen | pass;
          for (int slicer = 0; slicer < 16; slicer++) begin
            if (pass[slicer]) begin
              if (run_length[slicer] == 5'd0)
                run_start[slicer] <= coarse_vref;
              run_length[slicer] <= run_length[slicer] + 5'd1;
              if (run_length[slicer] + 5'd1 > best_length[slicer]) begin
                best_length[slicer] <= run_length[slicer] + 5'd1;
                best_start[slicer]  <= (run_length[slicer] == 5'd0) ? coarse_vref : run_start[slicer];
              end
            end else begin
              run_length[slicer] <= 5'd0;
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

        // DELAY SWEEP
        // Every code of the chosen polarity at the slicers' current Vref codes. The longest run of
        // codes where all sixteen slicers pass, clear of both range ends, is centred on. A run
        // shorter than delay_minimum is a lucky pass near an edge of the eye and is never taken.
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

        // the last Vref of a coarse delay is in best_length one clock after COARSE_NEXT
        COARSE_JUDGE: begin
          if (metric > best_metric) begin
            best_metric <= metric;
            best_pol    <= coarse_pol;
            for (int slicer = 0; slicer < 16; slicer++)
              start_vref[slicer] <= {best_start[slicer] + 4'((best_length[slicer] - 5'd1) >> 1), 3'b100};
          end
          run_length  <= '0;
          best_length <= '0;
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

        // sweeps start from the start Vref codes, or the centred ones when re-centring
        SWEEP_START: begin
          if (!recentre)
            vref <= start_vref;
          since_vref <= 8'd0;
          code       <= 9'd0;
          in_run     <= 1'b0;
          found      <= 1'b0;
          state      <= SWEEP_POINT;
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
              level       <= 7'd0;
              vref_in_run <= '0;
              vref_found  <= '0;
              touched     <= '0;
              state       <= VREF_POINT;
            end else begin
              state <= FINAL_POINT;
            end
          end
        end

        // VREF SWEEP
        // All 128 codes on every slicer at once, at the centred delay. Each slicer is centred on
        // its longest passing run clear of both ends; a run at an end is flagged.
        VREF_POINT: begin
          for (int slicer = 0; slicer < 16; slicer++)
            vref[slicer] <= level;
          since_vref    <= 8'd0;
          after_measure <= VREF_NEXT;
          state         <= MEASURE;
        end

        VREF_NEXT: begin
          for (int slicer = 0; slicer < 16; slicer++) begin
            if (pass[slicer]) begin
              if (!vref_in_run[slicer]) begin
                vref_in_run[slicer]  <= 1'b1;
                vref_run_low[slicer] <= level;
              end
              if (level == 7'd127)
                touched[slicer] <= 1'b1;
            end else if (vref_in_run[slicer]) begin
              vref_in_run[slicer] <= 1'b0;
              if (vref_run_low[slicer] == 7'd0)
                touched[slicer] <= 1'b1;
              else if (level - vref_run_low[slicer] >= vref_minimum
                       && (!vref_found[slicer]
                           || level - 7'd1 - vref_run_low[slicer] > vref_high[slicer] - vref_low[slicer])) begin
                vref_found[slicer] <= 1'b1;
                vref_low[slicer]   <= vref_run_low[slicer];
                vref_high[slicer]  <= level - 7'd1;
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

        VREF_END: begin
          vref_edge <= touched | ~vref_found;
          for (int slicer = 0; slicer < 16; slicer++)
            vref[slicer] <= vref_found[slicer]
                            ? 7'((8'(vref_low[slicer]) + 8'(vref_high[slicer])) >> 1)
                            : start_vref[slicer];
          since_vref <= 8'd0;
          if ((touched | ~vref_found) != 16'd0) begin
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
        // than vref_settle clocks after a Vref write.
        MEASURE: begin
          if (!counting) begin
            counted <= 6'd0;
            if (!delay_load && strobe_ready && rx_valid && fresh >= 8'(SKIP) && since_vref >= vref_settle)
              counting <= 1'b1;
          end else begin
            if (rx_valid)
              counted <= counted + 6'd1;
            if (counted == 6'(WORDS)) begin
              counting <= 1'b0;
              state    <= after_measure;
            end
          end
        end

        FINISH: begin
          done  <= 1'b1;
          state <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
