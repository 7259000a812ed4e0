// Word alignment of the eight DQ against the transmitted PRBS15, with a check that they agree.
module word_alignment #(
  parameter int COMPARE = 4            // words that must match for a candidate to count
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             start,
  input  logic             active,     // alignment or mission; the words are ignored before
  input  logic             rx_valid,
  input  logic [7:0][15:0] rx_word,
  input  logic [15:0]      reference,  // the word sent on every DQ this clock
  output logic [7:0][15:0] aligned,
  output logic [7:0][3:0]  shift,
  output logic [7:0][3:0]  word_delay,
  output logic [7:0]       locked,
  output logic             done,
  output logic             fail,       // some DQ matches at no candidate
  output logic             skew        // the DQ match at different word delays
);

  typedef enum logic [1:0] {IDLE, SETTLE, COMPARE_WORDS, FINISH} state_t;

  state_t            state;
  logic [15:0][15:0] history;
  logic [7:0][15:0]  previous;
  logic [3:0]        candidate_shift;
  logic [3:0]        candidate_delay;
  logic [2:0]        compared;
  logic [7:0]        match;
  logic [7:0][31:0]  window;
  logic [7:0]        candidate_match;


  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history  <= '0;
      previous <= '0;
    end else begin
      if (active)
        history <= {history[14:0], reference};
      if (active && rx_valid)
        previous <= rx_word;
    end
  end

  for (genvar dq = 0; dq < 8; dq++) begin : lane
    // bits 0 to 15 hold the older word, so shift 0 is the whole previous word
    assign window[dq] = active ? {rx_word[dq], previous[dq]} : 32'd0;

    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n)        aligned[dq] <= 16'h0000;
      else if (active && rx_valid) aligned[dq] <= window[dq][shift[dq] +: 16];
    end

    assign candidate_match[dq] = window[dq][candidate_shift +: 16] == history[candidate_delay];
  end

  // SEARCH
  // Every word delay of the reference, and within it every bit shift, in turn for all DQ at once.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= IDLE;
      candidate_shift <= 4'd0;
      candidate_delay <= 4'd0;
      compared        <= 3'd0;
      match           <= '0;
      shift           <= '0;
      word_delay      <= '0;
      locked          <= '0;
      done            <= 1'b0;
      fail            <= 1'b0;
      skew            <= 1'b0;
    end else begin
      done <= 1'b0;
      case (state)
        IDLE: if (start) begin
          candidate_shift <= 4'd0;
          candidate_delay <= 4'd0;
          locked          <= '0;
          fail            <= 1'b0;
          skew            <= 1'b0;
          state           <= SETTLE;
        end

        SETTLE: begin
          compared <= 3'd0;
          match    <= '1;
          state    <= COMPARE_WORDS;
        end

        COMPARE_WORDS: if (rx_valid) begin
          match <= match & candidate_match;
          compared <= compared + 3'd1;
          if (compared == 3'(COMPARE)) begin
            for (int dq = 0; dq < 8; dq++)
              if (match[dq] && !locked[dq]) begin
                locked[dq]     <= 1'b1;
                shift[dq]      <= candidate_shift;
                word_delay[dq] <= candidate_delay;
              end
            state           <= SETTLE;
            candidate_shift <= candidate_shift + 4'd1;
            if (candidate_shift == 4'd15) begin
              candidate_delay <= candidate_delay + 4'd1;
              if (candidate_delay == 4'd15)
                state <= FINISH;
            end
          end
        end

        FINISH: begin
          fail <= !(&locked);
          for (int dq = 1; dq < 8; dq++)
            if (word_delay[dq] != word_delay[0])
              skew <= 1'b1;
          done  <= 1'b1;
          state <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
