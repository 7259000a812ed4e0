// Word alignment of the eight DQ against the transmitted PRBS15, with a check that they agree.
module word_alignment #(
  parameter int COMPARE = 4,           // words that must match for a candidate to count
  parameter int REACH   = 2            // word delays either side of DQ 0's tried on the other DQ
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             abort,
  input  logic             start,
  input  logic             active,     // alignment or mission; the words are ignored before
  input  logic             rx_valid,
  input  logic [7:0][15:0] rx_word,
  input  logic [15:0]      reference,  // the word sent on every DQ this clock
  output logic [7:0][15:0] aligned,    // rx_word at each DQ's shift, combinational
  output logic [7:0][3:0]  shift,
  output logic [7:0][3:0]  word_delay,
  output logic [7:0]       locked,
  output logic             done,
  output logic             fail,       // some DQ matches at no candidate
  output logic             skew,       // the DQ match at different word delays
  output logic             idle
);

  typedef enum logic [1:0] {IDLE, SEARCH, FINISH} state_t;

  state_t            state;
  logic [15:0][15:0] history;
  logic [7:0][15:0]  previous;
  logic [2:0]        lane;
  logic [3:0]        candidate_shift;
  logic [3:0]        candidate_delay;
  logic [3:0]        last_delay;
  logic [2:0]        compared;   // words of the candidate taken into the compare
  logic              match;
  logic [15:0]       searched_word;
  logic [15:0]       searched_reference;
  logic              searched;   // a word of the candidate waits in the compare registers
  logic [7:0][31:0]  window;
  logic [7:0][3:0]   selected;
  logic              hit;
  logic              match_now;
  logic [3:0]        first_near, last_near;

  assign idle = state == IDLE;

  // WORDS
  // The reference history and the previous word need no reset: the search starts long after
  // both have filled, and rx_word is registered only in mission.
  always_ff @(posedge clk) begin
    if (active)
      history <= {history[14:0], reference};
    if (active && rx_valid)
      previous <= rx_word;
  end

  // Each DQ's own shifter serves its search too, so one compare covers the byte.
  // bits 0 to 15 of a window hold the older word, so shift 0 is the whole previous word
  for (genvar dq = 0; dq < 8; dq++) begin : lane_shift
    assign window[dq]   = {rx_word[dq], previous[dq]};
    assign selected[dq] = (state == SEARCH && lane == 3'(dq)) ? candidate_shift : shift[dq];
    assign aligned[dq]  = window[dq][selected[dq] +: 16];
  end

  // COMPARE
  // The searched DQ's word and its reference are registered before the compare, because the
  // shift select, shifter, DQ mux, compare and the choice of the next candidate took more than
  // a ck100 clock at slow. A candidate's words are counted one clock later.
  always_ff @(posedge clk) begin
    searched_word      <= aligned[lane];
    searched_reference <= history[candidate_delay];
  end

  assign hit       = searched_word == searched_reference;
  assign match_now = match && hit;

  // word delays that the other DQ may take, about DQ 0's
  always_comb begin
    logic [3:0] centre;
    centre     = (lane == 3'd0) ? candidate_delay : word_delay[0];
    first_near = (centre >= 4'(REACH)) ? centre - 4'(REACH) : 4'd0;
    last_near  = (centre <= 4'(15 - REACH)) ? centre + 4'(REACH) : 4'd15;
  end

  // SEARCH
  // DQ 0 tries every bit shift at every word delay of the reference. Each other DQ then tries
  // every bit shift at the word delays within REACH of DQ 0's, so a DQ a word or two apart is
  // still found and reported as skew. A candidate takes COMPARE words and one clock more, in
  // which its last word is compared and the next candidate is set.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= IDLE;
      lane            <= 3'd0;
      candidate_shift <= 4'd0;
      candidate_delay <= 4'd0;
      last_delay      <= 4'd15;
      compared        <= 3'd0;
      match           <= 1'b1;
      searched        <= 1'b0;
      shift           <= '0;
      word_delay      <= '0;
      locked          <= '0;
      done            <= 1'b0;
      fail            <= 1'b0;
      skew            <= 1'b0;
    end else if (abort) begin
      state    <= IDLE;
      done     <= 1'b0;
      searched <= 1'b0;
    end else begin
      done     <= 1'b0;
      searched <= 1'b0;
      case (state)
        IDLE: if (start) begin
          lane            <= 3'd0;
          candidate_shift <= 4'd0;
          candidate_delay <= 4'd0;
          last_delay      <= 4'd15;
          compared        <= 3'd0;
          match           <= 1'b1;
          locked          <= '0;
          fail            <= 1'b0;
          skew            <= 1'b0;
          state           <= SEARCH;
        end

        SEARCH: begin
          if (rx_valid && compared != 3'(COMPARE)) begin
            compared <= compared + 3'd1;
            searched <= 1'b1;
          end

          if (searched) begin
            match <= match_now;
            if (compared == 3'(COMPARE)) begin
              compared <= 3'd0;
              match    <= 1'b1;
              if (match_now || (candidate_shift == 4'd15 && candidate_delay == last_delay)) begin
                if (match_now) begin
                  locked[lane]     <= 1'b1;
                  shift[lane]      <= candidate_shift;
                  word_delay[lane] <= candidate_delay;
                end
                if (lane == 3'd7 || (lane == 3'd0 && !match_now)) begin
                  state <= FINISH;
                end else begin
                  lane            <= lane + 3'd1;
                  candidate_shift <= 4'd0;
                  candidate_delay <= first_near;
                  last_delay      <= last_near;
                end
              end else if (candidate_shift != 4'd15) begin
                candidate_shift <= candidate_shift + 4'd1;
              end else begin
                candidate_shift <= 4'd0;
                candidate_delay <= candidate_delay + 4'd1;
              end
            end
          end
        end

        FINISH: begin
          fail <= !(&locked);
          for (int dq = 1; dq < 8; dq++)
            if (locked[dq] && word_delay[dq] != word_delay[0])
              skew <= 1'b1;
          done  <= 1'b1;
          state <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
