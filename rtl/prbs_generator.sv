// PRBS7 or PRBS15 generator, sixteen bits a clock, bit 0 first in time.
module prbs_generator #(
  parameter logic [14:0] RESET_SEED = 15'h7fff
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        long_sequence,  // 1 selects PRBS15 (x^15 + x^14 + 1), 0 PRBS7 (x^7 + x^6 + 1)
  input  logic        load,
  input  logic [14:0] seed,           // bit 14 is the most recent bit
  output logic [15:0] word
);

  logic [14:0] history;
  logic [5:0]  short_first, short_second;
  logic [3:0]  short_third;
  logic [13:0] long_first;
  logic [1:0]  long_second;
  logic [15:0] next;

  // b[n] = b[n - order] xor b[n - tap], taken in blocks that each depend only on bits before
  // them, so every block is one vector operation on the ones above it.
  assign short_first  = history[13:8] ^ history[14:9];
  assign short_second = {short_first[4:0], history[14]} ^ short_first;
  assign short_third  = {short_second[2:0], short_first[5]} ^ short_second[3:0];
  assign long_first   = history[13:0] ^ history[14:1];
  assign long_second  = {long_first[0], history[14]} ^ long_first[1:0];
  assign next         = long_sequence ? {long_second, long_first} : {short_third, short_second, short_first};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history <= RESET_SEED;
      word    <= 16'b0;
    end else if (load) begin
      history <= seed;
      word    <= 16'b0;
    end else begin
      history <= next[15:1];
      word    <= next;
    end
  end

endmodule
