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
      dqs_txd     <= 8'h00;
    end else begin
      toggle_seen <= word_toggle;
      dqs_txd     <= DQS_LINES;
    end
  end

  for (genvar dq = 0; dq < 8; dq++) begin : lane
    for (genvar index = 0; index < 8; index++) begin : line
      assign lower_lines[dq][index] = word[dq][{index[0], index[1], index[2]}];
      assign upper_lines[dq][index] = upper[dq][{index[0], index[1], index[2]}];
    end

    always_ff @(posedge ck200 or negedge rst200_n) begin
      if (!rst200_n) begin
        upper[dq] <= 8'h00;
        txd[dq]   <= 8'h00;
      end else if (word_toggle != toggle_seen) begin
        upper[dq] <= word[dq][15:8];
        txd[dq]   <= lower_lines[dq];
      end else begin
        txd[dq]   <= upper_lines[dq];
      end
    end
  end

endmodule
