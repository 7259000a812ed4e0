// Self-synchronising PRBS7 or PRBS15 checker for one slicer's eight bits a clock.
module prbs_checker (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       long_sequence,
  input  logic       valid,
  input  logic [7:0] bits,          // bit 0 first in time
  output logic [3:0] errors         // errors in the last valid word
);

  logic [14:0] history;             // bit 14 is the most recent bit
  logic [22:0] stream;
  logic [7:0]  wrong;

  // A bit is wrong when it differs from the prediction out of the received history, or when that
  // history is all zeros, so a stuck-low input never passes as error-free. Bit j of each anyN is
  // a one among stream[j] to stream[j + N - 1]. One procedural block keeps Icarus fast here.
  always_comb begin
    logic [21:0] any2;
    logic [19:0] any4;
    logic [15:0] any8;
    logic [7:0]  mismatch;
    logic [7:0]  zero_history;

    stream       = {bits, history};
    any2         = stream[21:0] | stream[22:1];
    any4         = any2[19:0] | any2[21:2];
    any8         = any4[15:0] | any4[19:4];
    mismatch     = long_sequence ? stream[22:15] ^ stream[7:0] ^ stream[8:1]
                                 : stream[22:15] ^ stream[15:8] ^ stream[16:9];
    zero_history = long_sequence ? ~(any8[7:0] | any4[15:8] | any2[19:12] | stream[21:14])
                                 : ~(any4[15:8] | any2[19:12] | stream[21:14]);
    wrong        = mismatch | zero_history;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history <= 15'b0;
      errors  <= 4'd0;
    end else if (valid) begin
      history <= stream[22:8];
      errors  <= 4'($countones(wrong));
    end else begin
      errors  <= 4'd0;
    end
  end

endmodule
