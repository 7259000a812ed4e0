// Strobe delay and polarity writes, made with the strobe dividers and receive FIFOs held in reset.
module strobe_control #(
  parameter int TAPS      = 22,
  parameter int SELECTORS = (TAPS + 1) / 2
) (
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 load,
  input  logic [9:0]           delay_code,     // {polarity, interval[4:0], field[3:0]}
  input  logic [7:0]           settle_cycles,  // clocks held after the last write
  output logic [SELECTORS-1:0] sel_even,
  output logic [SELECTORS-1:0] sel_odd,
  output logic [15:0]          wb,
  output logic                 pol,
  output logic                 strobe_rst_n,
  output logic                 ready,
  output logic [9:0]           applied_code,
  output logic                 idle            // no write under way
);

  typedef enum logic [1:0] {HOLD, STEP, SETTLE, RUN} state_t;

  state_t               state;
  logic [7:0]           count;
  logic [9:0]           target;
  logic [SELECTORS-1:0] target_even;
  logic [SELECTORS-1:0] target_odd;
  logic [15:0]          target_wb;

  assign idle = state == RUN && !load;

  // DECODER
  // In an even interval k both selectors sit at k/2 and the field counts weights onto the odd
  // tap. In an odd interval the even selector moves to (k+1)/2 and the weights count down, so a
  // tap boundary is crossed while the moving selector carries no weight.
  always_comb begin : decode
    logic [4:0] interval;
    logic [4:0] ones;
    int         even_index;
    int         odd_index;
    interval = target[8:4];
    if (!interval[0]) begin
      even_index = int'(interval >> 1);
      odd_index  = int'(interval >> 1);
      ones       = {1'b0, target[3:0]};
    end else begin
      even_index = int'((interval + 5'd1) >> 1);
      odd_index  = int'((interval - 5'd1) >> 1);
      ones       = 5'd16 - {1'b0, target[3:0]};
    end
    target_even = '0;
    target_odd  = '0;
    for (int index = 0; index < SELECTORS; index++) begin
      target_even[index] = (index == even_index);
      target_odd[index]  = (index == odd_index);
    end
    for (int index = 0; index < 16; index++)
      target_wb[index] = (5'(index) < ones);
  end

  // WRITE SEQUENCE
  // One control change a clock. A selector moves only after the weights have left its tap
  // (wb all zero for the odd selector, all ones for the even one), and the final weights follow.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= RUN;
      count        <= 8'd0;
      target       <= 10'd0;
      applied_code <= 10'd0;
      sel_even     <= SELECTORS'(1);
      sel_odd      <= SELECTORS'(1);
      wb           <= 16'h0000;
      pol          <= 1'b0;
      strobe_rst_n <= 1'b0;
      ready        <= 1'b0;
    end else if (load) begin
      target       <= delay_code;
      strobe_rst_n <= 1'b0;
      ready        <= 1'b0;
      count        <= 8'd0;
      state        <= HOLD;
    end else begin
      case (state)
        // the dividers and FIFOs see the reset before any control line moves
        HOLD: begin
          count <= count + 8'd1;
          if (count == 8'd1) begin
            count <= 8'd0;
            state <= STEP;
          end
        end

        STEP: begin
          if (pol != target[9])
            pol <= target[9];
          else if (sel_odd != target_odd) begin
            if (wb != 16'h0000) wb <= 16'h0000;
            else                sel_odd <= target_odd;
          end else if (sel_even != target_even) begin
            if (wb != 16'hffff) wb <= 16'hffff;
            else                sel_even <= target_even;
          end else if (wb != target_wb)
            wb <= target_wb;
          else begin
            applied_code <= target;
            state        <= SETTLE;
          end
        end

        SETTLE: begin
          count <= count + 8'd1;
          if (count >= settle_cycles) begin
            count        <= 8'd0;
            strobe_rst_n <= 1'b1;
            ready        <= 1'b1;
            state        <= RUN;
          end
        end

        RUN: ;

        default: state <= HOLD;
      endcase
    end
  end

endmodule
