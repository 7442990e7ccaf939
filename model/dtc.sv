// ============================================================================
// dtc.sv  Phase-select and fine-delay DTC
// ============================================================================

`timescale 1ns / 1fs

module dtc_model (
    input  logic       DIV,
    input  real        launch_edge,
    input  logic       p0_tick,
    input  real        p0_edge,
    input  real        period,
    input  logic [3:0] CSEL,
    input  logic [7:0] FSEL,
    output logic       FB,
    output logic [3:0] csel_used,
    output logic [7:0] fsel_used
);

  localparam real PulseWidth = 1.5;

  string     dir;
  real       offset_ps;
  reg [63:0] fine_ps[0:255];
  reg [63:0] coarse_error_ps[0:15];
  reg [63:0] phase_error_ps[0:7];
  int        phase;
  int        cycles_left;
  real       base;
  bit        pending;

  initial begin
    offset_ps = 0.0;
    void'($value$plusargs("dir=%s", dir));
    void'($value$plusargs("dtc_offset_ps=%f", offset_ps));
    $readmemh({dir, "/dtc_fine.hex"}, fine_ps);
    $readmemh({dir, "/dtc_coarse.hex"}, coarse_error_ps);
    $readmemh({dir, "/dco_phase.hex"}, phase_error_ps);
    FB        = 1'b0;
    pending   = 1'b0;
    csel_used = 4'd8;
    fsel_used = 8'd0;
  end

  // ------------------------------------------------------------------
  // Edge
  // ------------------------------------------------------------------

  // FB = phase edge (4 + CSEL) after the launching P0 edge, with that
  // phase's spacing error and the coarse step's error, plus D0 and the
  // fine stage's delay at FSEL.
  task automatic fire(input real edge_ns);
    real delay_ps;
    delay_ps = (phase % 8) * period * 1000.0 / 8.0
             + $bitstoreal(phase_error_ps[phase % 8])
             + $bitstoreal(coarse_error_ps[csel_used])
             + offset_ps
             + $bitstoreal(fine_ps[fsel_used]);
    FB <= #(edge_ns + delay_ps * 1.0e-3 - $realtime) 1'b1;
    FB <= #(edge_ns + delay_ps * 1.0e-3 - $realtime + PulseWidth) 1'b0;
  endtask

  // The codes are latched at DIV. A phase edge that comes before DIV
  // itself is missed and the selector takes the same phase a cycle later.
  always @(posedge DIV) begin
    csel_used   = CSEL;
    fsel_used   = FSEL;
    phase       = 4 + int'(CSEL);
    cycles_left = phase / 8;
    if (cycles_left == 0
        && launch_edge + (phase % 8) * period / 8.0 <= $realtime)
      cycles_left = 1;
    if (cycles_left == 0)
      fire(launch_edge);
    else
      pending = 1'b1;
  end

  always @(p0_tick) begin
    if (pending) begin
      cycles_left = cycles_left - 1;
      if (cycles_left == 0) begin
        pending = 1'b0;
        fire(p0_edge);
      end
    end
  end

endmodule
