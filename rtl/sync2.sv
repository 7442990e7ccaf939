// ============================================================================
// sync2.sv  Two-flop synchroniser
// ============================================================================

module sync2 #(
    parameter int Width = 1
) (
    input  logic             clock,
    input  logic             resetb,
    input  logic [Width-1:0] in,
    output logic [Width-1:0] out
);

  logic [Width-1:0] meta;

  always_ff @(posedge clock or negedge resetb) begin
    if (!resetb) begin
      meta <= '0;
      out  <= '0;
    end else begin
      meta <= in;
      out  <= meta;
    end
  end

endmodule
