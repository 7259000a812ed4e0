// Margin scan of one slicer: PRBS errors at every Vref code against every strobe delay code.
module margin_scan #(
  parameter int TAPS  = 22,
  parameter int CODES = (TAPS - 1) * 16,
  parameter int SKIP  = 2,             // words dropped after a delay write, as in training
  parameter int DEPTH = 4              // result FIFO entries
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             abort,

  // REGISTER PORT (0x50 to 0x5f)
  input  logic [7:0]       address,
  input  logic             write,
  input  logic [15:0]      write_data,
  output logic [15:0]      read_data,      // combinational, registered by the register file

  // BYTE
  input  logic             mission,        // sequencer in mission
  input  logic [9:0]       applied_code,   // {polarity, code} on the strobe lines
  input  logic [7:0]       vref_settle,
  input  logic             strobe_ready,
  input  logic             rx_valid,
  input  logic [15:0][3:0] errors,         // per slicer, one word's checker errors
  output logic             active,         // the byte is taken from mission
  output logic             delay_load,
  output logic [9:0]       delay_code,
  output logic [3:0]       slicer,         // 2 x DQ + edge
  output logic             vref_override,
  output logic [6:0]       vref_code,
  output logic             counting,
  output logic             restored,       // pulse: the trained codes are back and the FIFOs run
  output logic             idle
);

  localparam logic [8:0] LAST_CODE = 9'(CODES - 1);
  localparam int         LEVEL_WIDTH = $clog2(DEPTH + 1);

  typedef enum logic [2:0] {IDLE, LOAD, MEASURE, TALLY, PUSH, RESTORE, SETTLE} state_t;

  state_t      state;

  // SETTINGS
  logic [3:0]  slicer_setting;
  logic [7:0]  words;
  logic [8:0]  delay_first, delay_last;
  logic [6:0]  vref_first, vref_last;
  logic        start, stop;

  // STATUS
  logic        done;
  logic        refused;                    // start outside mission or over an empty range
  logic        stalled;                    // the scan waited on a full result FIFO

  // POINT
  logic [9:0]  saved_code;
  logic [8:0]  delay;
  logic [6:0]  level;
  logic [7:0]  since_vref;
  logic [7:0]  fresh;
  logic [7:0]  counted;
  logic        tallying;                   // the checker's errors are of a counted word
  logic [9:0]  point_errors;
  logic [10:0] sum;

  // RESULT FIFO
  logic [DEPTH-1:0][25:0]   entry;         // {delay, Vref, errors}
  logic [LEVEL_WIDTH-1:0]   filled;
  logic                     push, pop;

  assign start = write && address == 8'h50 && write_data[0];
  assign stop  = write && address == 8'h50 && write_data[1];
  assign pop   = write && address == 8'h59 && filled != '0;
  assign push  = state == PUSH && filled != LEVEL_WIDTH'(DEPTH);
  assign sum   = 11'(point_errors) + 11'(errors[slicer]);
  assign idle  = state == IDLE;

  // SETTINGS AND STATUS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      slicer_setting <= 4'd0;
      words          <= 8'd16;
      delay_first    <= 9'd0;
      delay_last     <= LAST_CODE;
      vref_first     <= 7'd0;
      vref_last      <= 7'd127;
    end else if (write && state == IDLE) begin
      case (address)
        8'h51: slicer_setting <= write_data[3:0];
        8'h52: words          <= (write_data[7:0] == 8'd0) ? 8'd1 : write_data[7:0];
        8'h53: delay_first    <= (write_data[8:0] > LAST_CODE) ? LAST_CODE : write_data[8:0];
        8'h54: delay_last     <= (write_data[8:0] > LAST_CODE) ? LAST_CODE : write_data[8:0];
        8'h55: vref_first     <= write_data[6:0];
        8'h56: vref_last      <= write_data[6:0];
        default: ;
      endcase
    end
  end

  always_comb begin
    case (address[3:0])
      4'h0: read_data = {9'd0, 3'(filled), stalled, refused, done, active};
      4'h1: read_data = {12'd0, slicer_setting};
      4'h2: read_data = {8'd0, words};
      4'h3: read_data = {7'd0, delay_first};
      4'h4: read_data = {7'd0, delay_last};
      4'h5: read_data = {9'd0, vref_first};
      4'h6: read_data = {9'd0, vref_last};
      4'h7: read_data = {6'd0, saved_code};
      4'h8: read_data = (filled != '0) ? entry[0][25:10] : 16'd0;
      4'h9: read_data = (filled != '0) ? {1'b1, 5'd0, entry[0][9:0]} : 16'd0;
      default: read_data = 16'd0;
    endcase
  end

  // RESULT FIFO
  // A shift register of a few entries, head at 0; a write to 0x59 drops the head.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      entry  <= '0;
      filled <= '0;
    end else begin
      if (pop) begin
        for (int index = 0; index < DEPTH - 1; index++)
          entry[index] <= entry[index + 1];
        entry[DEPTH - 1] <= '0;
      end
      if (push)
        entry[pop ? filled - LEVEL_WIDTH'(1) : filled] <= {delay, level, point_errors};
      if (push && !pop)
        filled <= filled + LEVEL_WIDTH'(1);
      else if (pop && !push)
        filled <= filled - LEVEL_WIDTH'(1);
    end
  end

  // SCAN
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= IDLE;
      active        <= 1'b0;
      done          <= 1'b0;
      refused       <= 1'b0;
      stalled       <= 1'b0;
      saved_code    <= 10'd0;
      slicer        <= 4'd0;
      delay         <= 9'd0;
      level         <= 7'd0;
      since_vref    <= 8'd0;
      fresh         <= 8'd0;
      counted       <= 8'd0;
      point_errors  <= 10'd0;
      delay_load    <= 1'b0;
      delay_code    <= 10'd0;
      vref_override <= 1'b0;
      vref_code     <= 7'd0;
      counting      <= 1'b0;
      tallying      <= 1'b0;
      restored      <= 1'b0;
    end else if (abort) begin
      state         <= IDLE;
      active        <= 1'b0;
      delay_load    <= 1'b0;
      vref_override <= 1'b0;
      counting      <= 1'b0;
      tallying      <= 1'b0;
      restored      <= 1'b0;
    end else begin
      delay_load <= 1'b0;
      restored   <= 1'b0;
      tallying   <= counting && rx_valid;
      if (tallying)
        point_errors <= sum[10] ? 10'h3ff : sum[9:0];
      if (since_vref != 8'hff)
        since_vref <= since_vref + 8'd1;
      if (delay_load)
        fresh <= 8'd0;
      else if (strobe_ready && rx_valid && fresh != 8'hff)
        fresh <= fresh + 8'd1;

      // a new start of the sequencer takes the byte back, and training reloads every code
      if (active && !mission) begin
        active        <= 1'b0;
        vref_override <= 1'b0;
        counting      <= 1'b0;
        state         <= IDLE;
      end else if (stop && state != IDLE && state != RESTORE && state != SETTLE) begin
        counting <= 1'b0;
        state    <= RESTORE;
      end else begin
        case (state)
          // a start outside mission or over a range that runs backwards is refused
          IDLE: if (start) begin
            if (!mission || delay_first > delay_last || vref_first > vref_last) begin
              refused <= 1'b1;
            end else begin
              refused    <= 1'b0;
              done       <= 1'b0;
              stalled    <= 1'b0;
              active     <= 1'b1;
              saved_code <= applied_code;
              slicer     <= slicer_setting;
              delay      <= delay_first;
              level      <= vref_first;
              state      <= LOAD;
            end
          end

          // every delay code starts from a strobe write at the trained polarity
          LOAD: begin
            delay_code    <= {saved_code[9], delay};
            delay_load    <= 1'b1;
            vref_override <= 1'b1;
            vref_code     <= level;
            since_vref    <= 8'd0;
            state         <= MEASURE;
          end

          // The start rules of training: SKIP words after the FIFOs restart, Vref settled. The
          // words valid while counting are summed, and the checker reports the last one in TALLY.
          MEASURE: begin
            if (!counting) begin
              counted      <= 8'd0;
              point_errors <= 10'd0;
              if (!delay_load && strobe_ready && rx_valid && fresh >= 8'(SKIP) && since_vref >= vref_settle)
                counting <= 1'b1;
            end else if (rx_valid) begin
              counted <= counted + 8'd1;
              if (counted + 8'd1 == words) begin
                counting <= 1'b0;
                state    <= TALLY;
              end
            end
          end

          TALLY: state <= PUSH;

          PUSH: begin
            if (!push) begin
              stalled <= 1'b1;
            end else if (level != vref_last) begin
              level      <= level + 7'd1;
              vref_code  <= level + 7'd1;
              since_vref <= 8'd0;
              state      <= MEASURE;
            end else if (delay != delay_last) begin
              delay <= delay + 9'd1;
              level <= vref_first;
              state <= LOAD;
            end else begin
              state <= RESTORE;
            end
          end

          // trained delay and Vref back, then the byte returns to mission once both have settled
          RESTORE: begin
            delay_code    <= saved_code;
            delay_load    <= 1'b1;
            vref_override <= 1'b0;
            since_vref    <= 8'd0;
            state         <= SETTLE;
          end

          // the sequencer then aligns the words again
          SETTLE: begin
            if (!delay_load && strobe_ready && rx_valid && since_vref >= vref_settle) begin
              active   <= 1'b0;
              done     <= 1'b1;
              restored <= 1'b1;
              state    <= IDLE;
            end
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
