// ============================================================================
// handshake.sv  Toggle handshake for a word between clock domains
// ============================================================================

module handshake #(
    parameter int Width = 16
) (
    input  logic             source_clock,
    input  logic             source_resetb,
    input  logic             send,
    input  logic [Width-1:0] source_data,
    output logic             busy,
    output logic [Width-1:0] held,
    input  logic             destination_clock,
    input  logic             destination_resetb,
    input  logic             destination_enable,
    output logic             capture
);

  logic request;
  logic request_sync;
  logic seen;
  logic acknowledge_sync;

  // ------------------------------------------------------------------
  // Source side
  // ------------------------------------------------------------------

  // held stays still from the toggle of request until seen has come back,
  // so the destination may take it whole at capture
  assign busy = request ^ acknowledge_sync;

  always_ff @(posedge source_clock or negedge source_resetb) begin
    if (!source_resetb)
      request <= 1'b0;
    else if (send && !busy)
      request <= ~request;
  end

  // held has no reset. A reset of the source alone can then only hand the
  // destination a word that was sent before, never a cleared one.
  always_ff @(posedge source_clock) begin
    if (send && !busy)
      held <= source_data;
  end

  sync2 u_acknowledge (
      .clock  (source_clock),
      .resetb (source_resetb),
      .in     (seen),
      .out    (acknowledge_sync)
  );

  // ------------------------------------------------------------------
  // Destination side
  // ------------------------------------------------------------------

  sync2 u_request (
      .clock  (destination_clock),
      .resetb (destination_resetb),
      .in     (request),
      .out    (request_sync)
  );

  // A toggle seen while the destination is disabled is acknowledged and
  // dropped, so either side may be reset alone and the pair resynchronises
  assign capture = destination_enable && (request_sync != seen);

  always_ff @(posedge destination_clock or negedge destination_resetb) begin
    if (!destination_resetb)
      seen <= 1'b0;
    else
      seen <= request_sync;
  end

endmodule
