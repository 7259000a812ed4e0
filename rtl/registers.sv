// Register port of the byte: settings, limits, status, flags, trained codes and error counts.
module registers #(
  parameter logic [15:0] ALIGN_LIMIT = 16'd33   // default alignment time-out
) (
  input  logic             clk,
  input  logic             rst_n,

  // PORT
  input  logic [7:0]       address,
  input  logic             write,
  input  logic [15:0]      write_data,
  output logic [15:0]      read_data,

  // SETTINGS
  output logic             start,           // pulse
  output logic             manual_load,     // pulse: apply manual_delay to the strobe
  output logic             check_enable,    // count checker errors outside training
  output logic             clear_counts,    // pulse
  output logic [9:0]       manual_delay,
  output logic [15:0]      reset_limit,     // time-outs in units of 256 clocks
  output logic [15:0]      cal_limit,
  output logic [15:0]      train_limit,
  output logic [15:0]      align_limit,
  output logic [7:0]       strobe_settle,
  output logic [7:0]       vref_settle,
  output logic [7:0]       cal_settle,
  output logic [8:0]       coarse_start,
  output logic [8:0]       coarse_step,
  output logic [8:0]       delay_minimum,
  output logic [6:0]       vref_minimum,

  // STATUS
  input  logic [2:0]       step,
  input  logic             busy,
  input  logic             finished,
  input  logic [11:0]      flags,           // set by the sequencer, held here until cleared
  input  logic [7:0]       dq_trained,
  input  logic [5:0]       drive_code,
  input  logic [5:0]       flip_low,
  input  logic [5:0]       flip_swapped,
  input  logic [9:0]       delay_code,
  input  logic [8:0]       window_low,
  input  logic [8:0]       window_high,
  input  logic [15:0]      vref_edge,
  input  logic [15:0]      slicer_dead,
  input  logic [15:0][6:0] vref,
  input  logic [15:0][3:0] errors,          // checker errors of this word per slicer
  input  logic             count_now,
  input  logic [7:0][3:0]  shift,
  input  logic [7:0][3:0]  word_delay,
  input  logic [1:0]       fifo_status,     // overflow, underflow since the FIFOs last started
  input  logic [15:0]      scan_data        // the margin scan's register at address
);

  logic [11:0]       flags_held;
  logic [15:0][15:0] error_count;

  // MAP
  // 0x00 control    0x01 status     0x02 flags (write 1 to clear)  0x03 trained DQ
  // 0x04 drive code 0x05 flip codes 0x06 delay code                0x07 window low
  // 0x08 window high 0x09 Vref edge 0x0a dead slicers              0x0b FIFO status
  // 0x10 manual delay 0x11-0x14 time-outs 0x15 strobe settle 0x16 Vref settle
  // 0x17 calibration settle 0x18 coarse start 0x19 coarse step 0x1a, 0x1b shortest windows
  // 0x20 + slicer Vref code, 0x30 + slicer error count, 0x40 + DQ alignment
  // 0x50 to 0x5f margin scan, decoded by the scan itself
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start         <= 1'b0;
      manual_load   <= 1'b0;
      clear_counts  <= 1'b0;
      check_enable  <= 1'b0;
      manual_delay  <= 10'd0;
      reset_limit   <= 16'd4;
      cal_limit     <= 16'd64;
      train_limit   <= 16'd1024;
      align_limit   <= ALIGN_LIMIT;
      strobe_settle <= 8'd8;
      vref_settle   <= 8'd15;
      cal_settle    <= 8'd4;
      coarse_start  <= 9'd0;
      coarse_step   <= 9'd24;
      delay_minimum <= 9'd8;
      vref_minimum  <= 7'd4;
      flags_held    <= 12'd0;
    end else begin
      start        <= 1'b0;
      manual_load  <= 1'b0;
      clear_counts <= 1'b0;
      flags_held   <= flags_held | flags;
      if (write) begin
        case (address)
          8'h00: begin
            start        <= write_data[0];
            manual_load  <= write_data[1];
            check_enable <= write_data[2];
            clear_counts <= write_data[3];
          end
          8'h02: flags_held    <= (flags_held & ~write_data[11:0]) | flags;
          8'h10: manual_delay  <= write_data[9:0];
          8'h11: reset_limit   <= write_data;
          8'h12: cal_limit     <= write_data;
          8'h13: train_limit   <= write_data;
          8'h14: align_limit   <= write_data;
          8'h15: strobe_settle <= write_data[7:0];
          8'h16: vref_settle   <= write_data[7:0];
          8'h17: cal_settle    <= write_data[7:0];
          8'h18: coarse_start  <= write_data[8:0];
          8'h19: coarse_step   <= write_data[8:0];
          8'h1a: delay_minimum <= write_data[8:0];
          8'h1b: vref_minimum  <= write_data[6:0];
          default: ;
        endcase
      end
    end
  end

  // ERROR COUNTS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      error_count <= '0;
    end else if (clear_counts || count_now) begin
      for (int slicer = 0; slicer < 16; slicer++) begin
        if (clear_counts)
          error_count[slicer] <= 16'd0;
        else if (count_now && error_count[slicer] + 16'(errors[slicer]) >= error_count[slicer])
          error_count[slicer] <= error_count[slicer] + 16'(errors[slicer]);
        else if (count_now)
          error_count[slicer] <= 16'hffff;
      end
    end
  end

  // READ
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      read_data <= 16'h0000;
    end else begin
      case (address[7:4])
        4'h0: case (address[3:0])
          4'h0: read_data <= {13'd0, check_enable, 2'd0};
          4'h1: read_data <= {11'd0, finished, busy, 1'b0, step};
          4'h2: read_data <= {4'd0, flags_held};
          4'h3: read_data <= {8'd0, dq_trained};
          4'h4: read_data <= {10'd0, drive_code};
          4'h5: read_data <= {2'd0, flip_swapped, 2'd0, flip_low};
          4'h6: read_data <= {6'd0, delay_code};
          4'h7: read_data <= {7'd0, window_low};
          4'h8: read_data <= {7'd0, window_high};
          4'h9: read_data <= vref_edge;
          4'ha: read_data <= slicer_dead;
          4'hb: read_data <= {14'd0, fifo_status};
          default: read_data <= 16'h0000;
        endcase
        4'h1: case (address[3:0])
          4'h0: read_data <= {6'd0, manual_delay};
          4'h1: read_data <= reset_limit;
          4'h2: read_data <= cal_limit;
          4'h3: read_data <= train_limit;
          4'h4: read_data <= align_limit;
          4'h5: read_data <= {8'd0, strobe_settle};
          4'h6: read_data <= {8'd0, vref_settle};
          4'h7: read_data <= {8'd0, cal_settle};
          4'h8: read_data <= {7'd0, coarse_start};
          4'h9: read_data <= {7'd0, coarse_step};
          4'ha: read_data <= {7'd0, delay_minimum};
          4'hb: read_data <= {9'd0, vref_minimum};
          default: read_data <= 16'h0000;
        endcase
        4'h2: read_data <= {9'd0, vref[address[3:0]]};
        4'h3: read_data <= error_count[address[3:0]];
        4'h4: read_data <= address[3] ? 16'h0000 : {8'd0, word_delay[address[2:0]], shift[address[2:0]]};
        4'h5: read_data <= scan_data;
        default: read_data <= 16'h0000;
      endcase
    end
  end

endmodule
