// One DQ's receive FIFO: rxd pairs at strobe/4 into 16-bit words at ck100, Gray pointers.
module receive_fifo (
  input  logic        s4_clk,
  input  logic        write_rst_n,   // strobe/4 domain, released by its own synchroniser
  input  logic        write_phase,   // shared: 0 takes the first rxd word of a pair
  input  logic [7:0]  rxd,
  input  logic        ck100,
  input  logic        read_rst_n,
  input  logic        read_enable,   // shared by the byte
  output logic [15:0] word,          // bit 0 first in time
  output logic        underflow
);

  logic [7:0]  first_half;
  logic [15:0] entries [8];
  logic [3:0]  write_binary;
  logic [3:0]  write_gray;
  logic [3:0]  write_gray_seen;
  logic [3:0]  read_binary;
  logic [15:0] pair;

  logic [7:0]  ordered;
  logic [3:0]  write_next;

  // The deserializer gives a word's bits in time order on rxd 3 7 1 5 2 6 0 4.
  assign ordered    = {rxd[4], rxd[0], rxd[6], rxd[2], rxd[5], rxd[1], rxd[7], rxd[3]};
  assign write_next = write_binary + 4'd1;

  // WRITE SIDE
  always_ff @(posedge s4_clk or negedge write_rst_n) begin
    if (!write_rst_n) begin
      first_half   <= 8'h00;
      write_binary <= 4'd0;
      write_gray   <= 4'd0;
    end else if (!write_phase) begin
      first_half <= ordered;
    end else begin
      write_binary <= write_next;
      write_gray   <= write_next ^ (write_next >> 1);
    end
  end

  assign pair = {ordered, first_half};

  always_ff @(posedge s4_clk) begin
    if (write_phase)
      entries[write_binary[2:0]] <= pair;
  end

  // READ SIDE
  for (genvar index = 0; index < 4; index++) begin : gray_sync
    synchronizer stage (.clk(ck100), .rst_n(read_rst_n), .d(write_gray[index]), .q(write_gray_seen[index]));
  end

  always_ff @(posedge ck100 or negedge read_rst_n) begin
    if (!read_rst_n) begin
      read_binary <= 4'd0;
      word        <= 16'h0000;
      underflow   <= 1'b0;
    end else if (read_enable) begin
      read_binary <= read_binary + 4'd1;
      word        <= entries[read_binary[2:0]];
      if ((read_binary ^ (read_binary >> 1)) == write_gray_seen)
        underflow <= 1'b1;
    end
  end

endmodule
