// The byte's receive FIFO: rxd pairs of eight DQ at strobe/4 into 16-bit words at ck100.
module receive_fifo #(
  parameter int DEPTH = 8              // a power of two, sized by the deserializer's rule
) (
  input  logic             s4_clk,
  input  logic             write_rst_n,   // strobe/4 domain, released by its own synchroniser
  input  logic             write_phase,   // 0 takes the first rxd word of a pair
  input  logic [7:0][7:0]  rxd,
  input  logic             ck100,
  input  logic             read_rst_n,
  input  logic             read_enable,
  output logic [7:0][15:0] word,          // bit 0 first in time
  output logic             underflow,     // a read found no new entry; held until the restart
  output logic             overflow       // an entry was written over before it was read; held
);

  localparam int INDEX = $clog2(DEPTH);
  localparam int WIDTH = INDEX + 1;        // one more bit tells a full FIFO from an empty one

  logic [7:0][7:0]  first_half;
  logic [7:0][15:0] entries [DEPTH];
  logic [7:0][15:0] pair;
  logic [7:0][7:0]  ordered;
  logic [WIDTH-1:0] write_binary;
  logic [WIDTH-1:0] write_next;
  logic [WIDTH-1:0] write_gray;
  logic [WIDTH-1:0] write_gray_seen;
  logic [WIDTH-1:0] write_seen;
  logic [WIDTH-1:0] read_binary;
  logic [WIDTH-1:0] filled;

  // The deserializer gives a word's bits in time order on rxd 3 7 1 5 2 6 0 4.
  for (genvar dq = 0; dq < 8; dq++) begin : order
    assign ordered[dq] = {rxd[dq][4], rxd[dq][0], rxd[dq][6], rxd[dq][2],
                          rxd[dq][5], rxd[dq][1], rxd[dq][7], rxd[dq][3]};
    assign pair[dq]    = {ordered[dq], first_half[dq]};
  end

  // WRITE SIDE
  // One pointer for all eight DQ, since they share the clock, the reset and the pair phase.
  assign write_next = write_binary + WIDTH'(1);

  always_ff @(posedge s4_clk or negedge write_rst_n) begin
    if (!write_rst_n) begin
      write_binary <= '0;
      write_gray   <= '0;
    end else if (write_phase) begin
      write_binary <= write_next;
      write_gray   <= write_next ^ (write_next >> 1);
    end
  end

  always_ff @(posedge s4_clk) begin
    if (!write_phase)
      first_half <= ordered;
    else
      entries[write_binary[INDEX-1:0]] <= pair;
  end

  // READ SIDE
  for (genvar index = 0; index < WIDTH; index++) begin : gray_sync
    synchronizer stage (.clk(ck100), .rst_n(read_rst_n), .d(write_gray[index]), .q(write_gray_seen[index]));
  end

  always_comb begin
    write_seen[WIDTH-1] = write_gray_seen[WIDTH-1];
    for (int index = WIDTH - 2; index >= 0; index--)
      write_seen[index] = write_seen[index + 1] ^ write_gray_seen[index];
  end

  // The synchronised write pointer runs two reads behind, so a read that finds no new entry is
  // a true underflow, and more than DEPTH unread entries seen there is a true overflow.
  assign filled = write_seen - read_binary;

  always_ff @(posedge ck100 or negedge read_rst_n) begin
    if (!read_rst_n) begin
      read_binary <= '0;
      underflow   <= 1'b0;
      overflow    <= 1'b0;
    end else begin
      if (read_enable) begin
        read_binary <= read_binary + WIDTH'(1);
        if (filled == '0)
          underflow <= 1'b1;
      end
      if (filled > WIDTH'(DEPTH))
        overflow <= 1'b1;
    end
  end

  always_ff @(posedge ck100) begin
    if (read_enable)
      word <= entries[read_binary[INDEX-1:0]];
  end

endmodule
