// The MURVA byte's logic: eight DQ and the strobe around one sequencer.
module murva_byte #(
  parameter int TAPS      = 22,
  parameter int SELECTORS = (TAPS + 1) / 2
) (
  input  logic                 ck100,
  input  logic                 ck200,
  input  logic                 rst_n,           // asynchronous

  // REGISTER PORT (ck100)
  input  logic [7:0]           reg_address,
  input  logic                 reg_write,
  input  logic [15:0]          reg_write_data,
  output logic [15:0]          reg_read_data,

  // CORE WORDS (ck100)
  input  logic [7:0][15:0]     tx_word,         // bit 0 first in time
  output logic [7:0][15:0]     rx_word,
  output logic                 rx_valid,
  output logic                 trained,
  output logic                 error,

  // DQ SLICES
  output logic [7:0][7:0]      txd,             // ck200
  output logic [7:0]           dqs_txd,
  input  logic                 s4_clk,          // strobe/4
  input  logic [7:0][7:0]      rxd,             // strobe/4
  output logic [7:0][6:0]      vref_code_rise,
  output logic [7:0][6:0]      vref_code_fall,

  // CALIBRATION
  output logic [5:0]           drive_code,
  output logic                 cal_en,
  output logic                 cal_swap,
  output logic                 cal_clk,
  input  logic                 cal_high,        // asynchronous

  // STROBE
  output logic [SELECTORS-1:0] sel_even,
  output logic [SELECTORS-1:0] sel_odd,
  output logic [15:0]          wb,
  output logic                 pol,
  output logic                 strobe_rst_n
);

  // WORD ALIGNMENT SEARCH
  // DQ 0 tries 16 shifts at 16 word delays, each other DQ 16 shifts at five, COMPARE words and
  // one clock for the registered compare each, after 64 clocks of PRBS15. The default time-out
  // is twice that, in units of 256 clocks.
  localparam int ALIGN_COMPARE = 4;
  localparam int ALIGN_REACH   = 2;
  localparam int ALIGN_CLOCKS  = (16 * 16 + 7 * 16 * (2 * ALIGN_REACH + 1)) * (ALIGN_COMPARE + 1) + 64;
  localparam int ALIGN_LIMIT   = (2 * ALIGN_CLOCKS + 255) / 256;

  logic             rst100_n;
  logic             rst200_n;

  logic             start;
  logic             manual_load;
  logic             check_enable;
  logic             clear_counts;
  logic [9:0]       manual_delay;
  logic [15:0]      reset_limit, cal_limit, train_limit, align_limit;
  logic [7:0]       strobe_settle, vref_settle, cal_settle;
  logic [8:0]       coarse_start, coarse_step;
  logic [8:0]       delay_minimum;
  logic [6:0]       vref_minimum;

  logic [2:0]       step;
  logic             busy;
  logic             finished;
  logic [11:0]      flags;
  logic [1:0]       transmit_mode;
  logic             sequencer_load;
  logic [9:0]       sequencer_code;
  logic             cal_start, cal_done, cal_fail;
  logic [5:0]       flip_low, flip_swapped;
  logic             train_start, train_done;
  logic             coarse_fail, delay_window_end, vref_window_end, final_fail;
  logic             align_start, align_done, align_fail, align_skew;

  logic             training_load;
  logic [9:0]       training_code;
  logic             strobe_ready;
  logic [9:0]       applied_code;
  logic [15:0][6:0] vref;
  logic             counting;
  logic [7:0]       dq_trained;
  logic [15:0]      vref_edge, slicer_dead;
  logic [8:0]       window_low, window_high;

  logic [7:0][15:0] generated;
  logic [7:0][15:0] sent;
  logic [1:0]       mode_seen;
  logic [7:0][15:0] received;
  logic             received_valid;
  logic             underflow, overflow;
  logic             fifo_fault;
  logic             abort;
  logic             steps_idle;
  logic             cal_idle, train_idle, align_idle, scan_idle, strobe_idle;
  logic             scan_restored;
  logic             mission;
  logic [15:0][3:0] checker_errors;
  logic [7:0][15:0] aligned;
  logic [7:0][3:0]  shift, word_delay;
  logic [7:0]       locked;
  logic [11:0]      flags_seen;

  logic [15:0]      scan_read_data;
  logic             scan_active;
  logic             scan_load;
  logic [9:0]       scan_code;
  logic [3:0]       scan_slicer;
  logic             scan_override;
  logic [6:0]       scan_vref;
  logic             scan_counting;
  logic [1:0]       pattern_mode;

  // RESETS
  reset_sync reset100 (.clk(ck100), .rst_n(rst_n), .rst_n_out(rst100_n));
  reset_sync reset200 (.clk(ck200), .rst_n(rst_n), .rst_n_out(rst200_n));

  // CONTROL
  assign mission    = step == 3'd5;
  assign fifo_fault = underflow || overflow;
  assign steps_idle = cal_idle && train_idle && align_idle && scan_idle && strobe_idle;

  registers #(.ALIGN_LIMIT(ALIGN_LIMIT)) register_file (
    .clk(ck100), .rst_n(rst100_n),
    .address(reg_address), .write(reg_write), .write_data(reg_write_data), .read_data(reg_read_data),
    .start(start), .manual_load(manual_load), .check_enable(check_enable), .clear_counts(clear_counts),
    .manual_delay(manual_delay), .reset_limit(reset_limit), .cal_limit(cal_limit),
    .train_limit(train_limit), .align_limit(align_limit), .strobe_settle(strobe_settle),
    .vref_settle(vref_settle), .cal_settle(cal_settle), .coarse_start(coarse_start),
    .coarse_step(coarse_step), .delay_minimum(delay_minimum), .vref_minimum(vref_minimum),
    .step(step), .busy(busy), .finished(finished), .flags(flags), .dq_trained(dq_trained),
    .drive_code(drive_code), .flip_low(flip_low), .flip_swapped(flip_swapped),
    .delay_code(applied_code), .window_low(window_low), .window_high(window_high),
    .vref_edge(vref_edge), .slicer_dead(slicer_dead), .vref(vref), .errors(checker_errors),
    .count_now(check_enable && received_valid && mission && !scan_active && !fifo_fault), .shift(shift),
    .word_delay(word_delay), .fifo_status({overflow, underflow}), .scan_data(scan_read_data)
  );

  sequencer steps (
    .clk(ck100), .rst_n(rst100_n), .start(start), .manual_load(manual_load && !scan_active),
    .manual_delay(manual_delay), .reset_limit(reset_limit), .cal_limit(cal_limit),
    .train_limit(train_limit), .align_limit(align_limit),
    .strobe_ready(strobe_ready), .rx_valid(received_valid), .fifo_fault(fifo_fault),
    .scan_restored(scan_restored), .delay_load(sequencer_load), .delay_code(sequencer_code),
    .abort(abort), .steps_idle(steps_idle), .cal_start(cal_start), .cal_done(cal_done), .cal_fail(cal_fail),
    .train_start(train_start), .train_done(train_done),
    .train_errors({final_fail, vref_window_end, delay_window_end, coarse_fail}),
    .align_start(align_start), .align_done(align_done), .align_fail(align_fail),
    .align_skew(align_skew),
    .step(step), .busy(busy), .finished(finished), .transmit_mode(transmit_mode), .flags(flags)
  );

  always_ff @(posedge ck100 or negedge rst100_n) begin
    if (!rst100_n) begin
      flags_seen <= 12'd0;
      trained    <= 1'b0;
      error      <= 1'b0;
    end else begin
      flags_seen <= start ? 12'd0 : (flags_seen | flags);
      trained    <= finished;
      error      <= |flags_seen;
    end
  end

  calibration driver_calibration (
    .clk(ck100), .rst_n(rst100_n), .abort(abort), .start(cal_start), .settle_cycles(cal_settle),
    .cal_high(cal_high), .drive_code(drive_code), .cal_en(cal_en), .cal_swap(cal_swap),
    .cal_clk(cal_clk), .done(cal_done), .fail(cal_fail), .flip_low(flip_low),
    .flip_swapped(flip_swapped), .idle(cal_idle)
  );

  // STROBE
  strobe_control #(.TAPS(TAPS), .SELECTORS(SELECTORS)) strobe (
    .clk(ck100), .rst_n(rst100_n), .load(sequencer_load | training_load | scan_load),
    .delay_code(scan_load ? scan_code : training_load ? training_code : sequencer_code), .settle_cycles(strobe_settle),
    .sel_even(sel_even), .sel_odd(sel_odd), .wb(wb), .pol(pol), .strobe_rst_n(strobe_rst_n),
    .ready(strobe_ready), .applied_code(applied_code), .idle(strobe_idle)
  );

  eye_training #(.TAPS(TAPS)) training (
    .clk(ck100), .rst_n(rst100_n), .abort(abort), .start(train_start), .coarse_start(coarse_start),
    .coarse_step(coarse_step), .vref_settle(vref_settle), .delay_minimum(delay_minimum),
    .vref_minimum(vref_minimum), .strobe_ready(strobe_ready),
    .rx_valid(received_valid), .errors(checker_errors), .delay_load(training_load),
    .delay_code(training_code), .vref(vref), .counting(counting), .done(train_done),
    .coarse_fail(coarse_fail), .delay_window_end(delay_window_end),
    .vref_window_end(vref_window_end), .final_fail(final_fail), .dq_trained(dq_trained),
    .vref_edge(vref_edge), .slicer_dead(slicer_dead), .window_low(window_low),
    .window_high(window_high), .idle(train_idle)
  );

  // MARGIN SCAN
  margin_scan #(.TAPS(TAPS)) scan (
    .clk(ck100), .rst_n(rst100_n), .abort(abort), .address(reg_address), .write(reg_write),
    .write_data(reg_write_data), .read_data(scan_read_data), .mission(mission),
    .applied_code(applied_code), .vref_settle(vref_settle), .strobe_ready(strobe_ready),
    .rx_valid(received_valid), .errors(checker_errors), .active(scan_active),
    .delay_load(scan_load), .delay_code(scan_code), .slicer(scan_slicer),
    .vref_override(scan_override), .vref_code(scan_vref), .counting(scan_counting),
    .restored(scan_restored), .idle(scan_idle)
  );

  for (genvar dq = 0; dq < 8; dq++) begin : vref_lines
    assign vref_code_rise[dq] = (scan_override && scan_slicer == 4'(2 * dq)) ? scan_vref : vref[2 * dq];
    assign vref_code_fall[dq] = (scan_override && scan_slicer == 4'(2 * dq + 1)) ? scan_vref : vref[2 * dq + 1];
  end

  // TRANSMIT
  // Generators reload on every mode change: their own seeds for training, one shared seed for
  // alignment, so that every DQ then carries the reference. A margin scan sends the training
  // pattern in place of the mission words.
  assign pattern_mode = scan_active ? 2'd0 : transmit_mode;

  always_ff @(posedge ck100 or negedge rst100_n) begin
    if (!rst100_n) mode_seen <= 2'd0;
    else           mode_seen <= pattern_mode;
  end

  for (genvar dq = 0; dq < 8; dq++) begin : transmit
    prbs_generator #(.RESET_SEED({7'(dq + 1), 8'ha5})) generator (
      .clk(ck100), .rst_n(rst100_n), .long_sequence(pattern_mode == 2'd1),
      .load(mode_seen != pattern_mode),
      .seed(pattern_mode == 2'd1 ? 15'h2b5d : {7'(dq + 1), 8'ha5}), .word(generated[dq])
    );
  end

  always_ff @(posedge ck100 or negedge rst100_n) begin
    if (!rst100_n) sent <= '0;
    else           sent <= (pattern_mode == 2'd2) ? tx_word : generated;
  end

  serializer transmit_words (
    .ck100(ck100), .ck200(ck200), .rst100_n(rst100_n), .rst200_n(rst200_n), .word(sent),
    .txd(txd), .dqs_txd(dqs_txd)
  );

  // RECEIVE
  deserializer #(.FILL(2), .DEPTH(8)) receive_words (
    .s4_clk(s4_clk), .rxd(rxd), .ck100(ck100), .rst_n(rst_n), .rst100_n(rst100_n),
    .strobe_rst_n(strobe_rst_n), .word(received), .valid(received_valid), .underflow(underflow),
    .overflow(overflow)
  );

  // rise slicer bits sit at odd positions of a word in time order, fall slicer bits at even ones
  for (genvar dq = 0; dq < 8; dq++) begin : check
    logic [7:0] rise_bits, fall_bits;
    for (genvar index = 0; index < 8; index++) begin : split
      assign rise_bits[index] = received[dq][2 * index + 1];
      assign fall_bits[index] = received[dq][2 * index];
    end
    prbs_checker rise (
      .clk(ck100), .rst_n(rst100_n), .long_sequence(pattern_mode == 2'd1), .valid(received_valid),
      .bits(rise_bits), .errors(checker_errors[2 * dq])
    );
    prbs_checker fall (
      .clk(ck100), .rst_n(rst100_n), .long_sequence(pattern_mode == 2'd1), .valid(received_valid),
      .bits(fall_bits), .errors(checker_errors[2 * dq + 1])
    );
  end

  word_alignment #(.COMPARE(ALIGN_COMPARE), .REACH(ALIGN_REACH)) align_words (
    .clk(ck100), .rst_n(rst100_n), .abort(abort), .start(align_start), .active(transmit_mode != 2'd0),
    .rx_valid(received_valid),
    .rx_word(received), .reference(sent[0]), .aligned(aligned), .shift(shift),
    .word_delay(word_delay), .locked(locked), .done(align_done), .fail(align_fail),
    .skew(align_skew), .idle(align_idle)
  );

  // A word is passed on only in mission, never while the scan holds the byte, in the clock the
  // scan hands it back for alignment, or after a FIFO fault.
  always_ff @(posedge ck100 or negedge rst100_n) begin
    if (!rst100_n) begin
      rx_word  <= '0;
      rx_valid <= 1'b0;
    end else begin
      rx_valid <= received_valid && mission && !scan_active && !scan_restored && !fifo_fault;
      if (received_valid && mission)
        rx_word <= aligned;
    end
  end

endmodule
