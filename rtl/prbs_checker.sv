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
  logic [21:0] any2;
  logic [19:0] any4;
  logic [15:0] any8;
  logic [7:0]  mismatch;
  logic [7:0]  zero_history;
  logic [7:0]  wrong;
  logic [3:0]  count;

  assign stream = {bits, history};

  // bit j of each anyN: a one among stream[j] to stream[j + N - 1]
  assign any2 = stream[21:0] | stream[22:1];
  assign any4 = any2[19:0] | any2[21:2];
  assign any8 = any4[15:0] | any4[19:4];

  // A bit is wrong when it differs from the prediction out of the received history, or when that
  // history is all zeros, so a stuck-low input never passes as error-free.
  assign mismatch     = long_sequence ? stream[22:15] ^ stream[7:0] ^ stream[8:1]
                                      : stream[22:15] ^ stream[15:8] ^ stream[16:9];
  assign zero_history = long_sequence ? ~(any8[7:0] | any4[15:8] | any2[19:12] | stream[21:14])
                                      : ~(any4[15:8] | any2[19:12] | stream[21:14]);
  assign wrong        = mismatch | zero_history;

  assign count = 4'(wrong[0]) + 4'(wrong[1]) + 4'(wrong[2]) + 4'(wrong[3])
               + 4'(wrong[4]) + 4'(wrong[5]) + 4'(wrong[6]) + 4'(wrong[7]);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history <= 15'b0;
      errors  <= 4'd0;
    end else if (valid) begin
      history <= stream[22:8];
      errors  <= count;
    end else begin
      errors  <= 4'd0;
    end
  end

endmodule
