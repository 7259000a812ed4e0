// 16:8 serializer of the byte's words from ck100 to txd at ck200, with the DQS pattern.
module serializer (
  input  logic             ck100,
  input  logic             ck200,
  input  logic             rst100_n,
  input  logic             rst200_n,
  input  logic [7:0][15:0] word,      // per DQ, bit 0 first in time
  output logic [7:0][7:0]  txd,
  output logic [7:0]       dqs_txd
);

  logic            word_toggle;
  logic            toggle_seen;
  logic [7:0][7:0] upper;
  logic [7:0][7:0] txd_next;
  logic [7:0]      dqs_next;

  logic [7:0][7:0] lower_lines;
  logic [7:0][7:0] upper_lines;

  // The mux tree sends txd bits in the order 0 4 2 6 1 5 3 7, a bit reversal of the index.
  localparam logic [7:0] DQS_LINES = 8'b1111_0000;   // serial 0 1 0 1 0 1 0 1

  always_ff @(posedge ck100 or negedge rst100_n) begin
    if (!rst100_n) word_toggle <= 1'b0;
    else           word_toggle <= !word_toggle;
  end

  // A new word is taken on the ck200 edge in the middle of its ck100 cycle.
  always_ff @(posedge ck200 or negedge rst200_n) begin
    if (!rst200_n) begin
      toggle_seen <= 1'b0;
      dqs_next    <= 8'h00;
    end else begin
      toggle_seen <= word_toggle;
      dqs_next    <= DQS_LINES;
    end
  end

  for (genvar dq = 0; dq < 8; dq++) begin : lane
    for (genvar index = 0; index < 8; index++) begin : line
      assign lower_lines[dq][index] = word[dq][{index[0], index[1], index[2]}];
      assign upper_lines[dq][index] = upper[dq][{index[0], index[1], index[2]}];
    end

    always_ff @(posedge ck200 or negedge rst200_n) begin
      if (!rst200_n) begin
        upper[dq]    <= 8'h00;
        txd_next[dq] <= 8'h00;
      end else if (word_toggle != toggle_seen) begin
        upper[dq]    <= word[dq][15:8];
        txd_next[dq] <= lower_lines[dq];
      end else begin
        txd_next[dq] <= upper_lines[dq];
      end
    end
  end

  // The lines leave on the ck200 fall. The mux tree takes them from the middle of the ck200 high
  // phase to its fall, and the tree's ck200 comes from the divider ahead of this clock's tree.
  always_ff @(negedge ck200 or negedge rst200_n) begin
    if (!rst200_n) begin
      txd     <= '0;
      dqs_txd <= 8'h00;
    end else begin
      txd     <= txd_next;
      dqs_txd <= dqs_next;
    end
  end

endmodule
