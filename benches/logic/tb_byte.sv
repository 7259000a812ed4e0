// Testbench top for the byte: clocks, the strobe dividers' start, and wires for the Python plant.
`timescale 1ns / 1ps
module tb_byte #(
  parameter int TAPS      = 14,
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
  logic                 strobe_dead = 1'b0;   // set by a case to keep the dividers stopped

  // CLOCKS
  // strobe/4 runs at the ck200 rate with its own phase, 1.2 ns after ck200
  always #2.5 ck200 = !ck200;
  always #5.0 ck100 = !ck100;
  initial begin
    #1.2;
    forever #2.5 s4_free = !s4_free;
  end

  // STROBE DIVIDERS
  // Held while strobe_rst_n is low; released through two strobe edges and started glitch-free.
  logic [1:0] strobe_sync;
  logic       s4_run;
  integer     s4_edges = 0;

  always @(posedge s4_free or negedge strobe_rst_n)
    if (!strobe_rst_n) strobe_sync <= 2'b00;
    else               strobe_sync <= {strobe_sync[0], !strobe_dead};

  always @(negedge s4_free or negedge strobe_rst_n)
    if (!strobe_rst_n) s4_run <= 1'b0;
    else               s4_run <= strobe_sync[1];

  assign s4_clk = s4_free & s4_run;

  always @(posedge s4_clk) s4_edges <= s4_edges + 1;

  // PLANT VIEW
  wire [2 * SELECTORS + 129:0] plant_controls =
    {strobe_rst_n, pol, wb, sel_odd, sel_even, vref_code_fall, vref_code_rise};
  wire [2 * SELECTORS + 16:0] strobe_lines = {pol, wb, sel_odd, sel_even};

  murva_byte #(.TAPS(TAPS), .SELECTORS(SELECTORS)) dut (.*);

endmodule
