// 8:16 receive path of the byte: one FIFO for the eight DQ from strobe/4 into ck100.
module deserializer #(
  // DEPTH rule: FILL, plus up to three words of start latency, one of read-pointer
  // synchronisation and one of drift, rounded up to a power of two for the Gray pointers, so
  // eight entries for a fill of two. Four entries overflow.
  parameter int FILL  = 2,             // pairs written before the reads start
  parameter int DEPTH = 8
) (
  input  logic             s4_clk,
  input  logic [7:0][7:0]  rxd,
  input  logic             ck100,
  input  logic             rst_n,      // asynchronous chip reset
  input  logic             rst100_n,   // the same, released on ck100
  input  logic             strobe_rst_n,
  output logic [7:0][15:0] word,
  output logic             valid,
  output logic             underflow,
  output logic             overflow
);

  logic       hold_n;
  logic       write_rst_n;
  logic       read_rst_n;
  logic       write_phase;
  logic [2:0] filled;
  logic       fill_done;
  logic       read_enable;

  // The FIFOs stay in reset with the strobe dividers, and the write side leaves it on strobe/4.
  assign hold_n     = rst_n & strobe_rst_n;
  assign read_rst_n = rst100_n & strobe_rst_n;

  reset_sync write_release (.clk(s4_clk), .rst_n(hold_n), .rst_n_out(write_rst_n));

  // SHARED START
  // Every DQ is written on the same strobe/4 edges from the same reset, so one fill count and one
  // synchronised enable start all eight reads on the same entry.
  always_ff @(posedge s4_clk or negedge write_rst_n) begin
    if (!write_rst_n) begin
      write_phase <= 1'b0;
      filled      <= 3'd0;
      fill_done   <= 1'b0;
    end else begin
      write_phase <= !write_phase;
      if (write_phase && !fill_done) begin
        filled <= filled + 3'd1;
        if (filled + 3'd1 >= 3'(FILL))
          fill_done <= 1'b1;
      end
    end
  end

  synchronizer start_sync (.clk(ck100), .rst_n(read_rst_n), .d(fill_done), .q(read_enable));

  // valid follows the first word read and falls for good on a FIFO fault
  always_ff @(posedge ck100 or negedge read_rst_n) begin
    if (!read_rst_n) valid <= 1'b0;
    else             valid <= read_enable && !underflow && !overflow;
  end

  receive_fifo #(.DEPTH(DEPTH)) fifo (
    .s4_clk(s4_clk), .write_rst_n(write_rst_n), .write_phase(write_phase), .rxd(rxd),
    .ck100(ck100), .read_rst_n(read_rst_n), .read_enable(read_enable),
    .word(word), .underflow(underflow), .overflow(overflow)
  );

endmodule
