// Testbench top for the byte: clocks, the strobe dividers' start and the word-level link.
`timescale 1ns / 1ps
module tb_byte #(
  parameter int TAPS      = 22,
  parameter int SELECTORS = (TAPS + 1) / 2
);

  logic                 ck100 = 1'b0;
  logic                 ck200 = 1'b0;
  logic                 s4_free = 1'b0;
  logic                 rst_n;
  logic [7:0]           reg_address;
  logic                 reg_write;
  logic [15:0]          reg_write_data;
  logic [15:0]          reg_read_data;
  logic [7:0][15:0]     tx_word;
  logic [7:0][15:0]     rx_word;
  logic                 rx_valid;
  logic                 trained;
  logic                 error;
  logic [7:0][7:0]      txd;
  logic [7:0]           dqs_txd;
  logic                 s4_clk;
  logic [7:0][7:0]      rxd;
  logic [7:0][6:0]      vref_code_rise;
  logic [7:0][6:0]      vref_code_fall;
  logic [5:0]           drive_code;
  logic                 cal_en;
  logic                 cal_swap;
  logic                 cal_clk;
  logic                 cal_high;
  logic [SELECTORS-1:0] sel_even;
  logic [SELECTORS-1:0] sel_odd;
  logic [15:0]          wb;
  logic                 pol;
  logic                 strobe_rst_n;

  // CASE CONTROLS
  // Set by the cocotb case: a strobe that never starts or stops in mission, the strobe/4 phase
  // and one more strobe edge before the dividers start, and a slip of the FIFO start.
  logic                 strobe_dead = 1'b0;
  logic                 strobe_stop = 1'b0;
  integer               s4_phase_ps = 1200;
  logic                 s4_extra = 1'b0;
  logic                 start_slip = 1'b0;

  // CLOCKS
  // strobe/4 runs at the ck200 rate, s4_phase_ps after it
  always #2.5 ck200 = !ck200;
  always #5.0 ck100 = !ck100;
  always @(ck200) s4_free <= #(s4_phase_ps / 1000.0) ck200;

  // STROBE DIVIDERS
  // Held while strobe_rst_n is low; released through two or three strobe edges and started
  // glitch-free, and stopped at a falling edge by strobe_stop.
  logic [2:0] strobe_sync;
  logic       s4_run;
  integer     s4_edges = 0;

  always @(posedge s4_free or negedge strobe_rst_n)
    if (!strobe_rst_n) strobe_sync <= 3'b000;
    else               strobe_sync <= {strobe_sync[1:0], !strobe_dead};

  always @(negedge s4_free or negedge strobe_rst_n)
    if (!strobe_rst_n) s4_run <= 1'b0;
    else               s4_run <= (s4_extra ? strobe_sync[2] : strobe_sync[1]) && !strobe_stop;

  assign s4_clk = s4_free & s4_run;

  always @(posedge s4_clk) s4_edges <= s4_edges + 1;

  // START SLIP
  // The shared start's first synchroniser flop misses fill_done for one ck100 edge, as a
  // metastable capture may.
  always @(posedge dut.receive_words.fill_done) begin
    if (start_slip) begin
      force dut.receive_words.start_sync.meta = 1'b0;
      @(posedge ck100);
      @(negedge ck100);
      release dut.receive_words.start_sync.meta;
    end
  end

  // LINK
  // Each DQ's serial transmit bits, delayed by whole ck200 cycles and one bit more at polarity 1,
  // with each bit flipped at the error threshold that the plant sets for its slicer (a fraction
  // of 2^32, slicer 2 x DQ + edge). The first two words after the dividers start, and lines that
  // hold no delay code, give random bits. Bit orders are wired, because loops over bits make
  // Icarus several times slower than the byte itself.
  logic [64*8-1:0]   serial = '0;         // per DQ, cycle k back in bits 8 x (7 - k) up, bit 0 first in time
  logic [64*8-1:0]   serial_next;
  logic [63:0]       sent;                // txd in time order, eight bits a DQ
  logic [63:0]       received = '0;       // rxd in time order
  logic              link_valid = 1'b0;
  logic [16*33-1:0]  link_threshold = '0;
  logic [23:0]       link_delay = {8{3'd3}};
  logic [7:0]        link_stuck = 8'd0;
  integer            link_seed = 1;
  integer            link_edges = 0;
  integer            since_start = 0;
  real               last_stale_ns = 0.0;
  integer            dqs_errors = 0;
  integer            ck200_cycles = 0;

  // the mux tree sends txd 0 4 2 6 1 5 3 7, and the deserializer gives time order on rxd 3 7 1 5 2 6 0 4
  for (genvar dq = 0; dq < 8; dq++) begin : link_order
    assign sent[8 * dq +: 8] = {txd[dq][7], txd[dq][3], txd[dq][5], txd[dq][1],
                                txd[dq][6], txd[dq][2], txd[dq][4], txd[dq][0]};
    assign rxd[dq] = {received[8 * dq + 1], received[8 * dq + 5], received[8 * dq + 3], received[8 * dq + 7],
                      received[8 * dq],     received[8 * dq + 4], received[8 * dq + 2], received[8 * dq + 6]};
    assign serial_next[64 * dq +: 64] = {sent[8 * dq +: 8], serial[64 * dq + 8 +: 56]};
  end

  always @(negedge ck200) begin : link
    logic [7:0]  bits;
    logic [63:0] word;
    logic        stale;
    logic [31:0] draw;
    logic [32:0] threshold;
    int          delay;

    serial = serial_next;

    ck200_cycles = ck200_cycles + 1;
    if (!rst_n)
      ck200_cycles = 0;
    else if (ck200_cycles > 16 && dqs_txd != 8'hf0)
      dqs_errors = dqs_errors + 1;

    if (!s4_run)
      since_start = 0;
    if (s4_edges != link_edges) begin
      link_edges  = s4_edges;
      stale       = since_start < 2;
      since_start = since_start + 1;
      if (stale || !link_valid) begin
        word = {$random(link_seed), $random(link_seed)};
      end else begin
        for (int dq = 0; dq < 8; dq++) begin
          delay = link_delay[3 * dq +: 3];
          bits  = serial[64 * dq + 48 - 8 * delay + pol +: 8];
          // even positions are the fall slicer's (edge 1), odd ones the rise slicer's (edge 0)
          for (int edge_index = 0; edge_index < 2; edge_index++) begin
            threshold = link_threshold[33 * (2 * dq + edge_index) +: 33];
            if (threshold != 33'd0)
              for (int position = 1 - edge_index; position < 8; position += 2) begin
                draw = $random(link_seed);
                if ({1'b0, draw} < threshold)
                  bits[position] = !bits[position];
              end
          end
          word[8 * dq +: 8] = link_stuck[dq] ? 8'd0 : bits;
        end
      end
      received <= word;
      if (stale)
        last_stale_ns = $realtime;
    end
  end

  // WORDS COUNTED A POINT
  // Each counting pulse of training and of the scan must hold exactly its number of valid words.
  integer train_words = 0, train_points = 0, train_miscounts = 0;
  integer scan_words = 0, scan_points = 0, scan_miscounts = 0;

  always @(posedge ck100) begin
    if (dut.training.counting === 1'b1 && dut.received_valid === 1'b1)
      train_words = train_words + 1;
    if (dut.scan.counting === 1'b1 && dut.received_valid === 1'b1)
      scan_words = scan_words + 1;
  end

  always @(negedge dut.training.counting) begin
    if (train_words != 0 || rst_n === 1'b1) begin
      train_points = train_points + 1;
      if (train_words != 16)
        train_miscounts = train_miscounts + 1;
    end
    train_words = 0;
  end

  always @(negedge dut.scan.counting) begin
    if (scan_words != 0 || rst_n === 1'b1) begin
      scan_points = scan_points + 1;
      if (scan_words != int'(dut.scan.words))
        scan_miscounts = scan_miscounts + 1;
    end
    scan_words = 0;
  end

  // PLANT VIEW
  wire [2 * SELECTORS + 129:0] plant_controls =
    {strobe_rst_n, pol, wb, sel_odd, sel_even, vref_code_fall, vref_code_rise};
  wire [2 * SELECTORS + 16:0] strobe_lines = {pol, wb, sel_odd, sel_even};

  murva_byte #(.TAPS(TAPS), .SELECTORS(SELECTORS)) dut (.*);

endmodule
