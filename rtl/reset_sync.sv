// Reset that asserts at once and releases on the second edge of its own clock.
module reset_sync (
  input  logic clk,
  input  logic rst_n,
  output logic rst_n_out
);

  logic stage;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stage     <= 1'b0;
      rst_n_out <= 1'b0;
    end else begin
      stage     <= 1'b1;
      rst_n_out <= stage;
    end
  end

endmodule
