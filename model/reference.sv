// ============================================================================
// reference.sv  Reference source and receiver with seeded noise
// ============================================================================

`timescale 1ns / 1fs

module reference_model (
    input  logic rephase,
    input  real  rephase_time,
    output logic REF,
    output real  last_edge,
    output real  next_edge,
    output real  period
);

  localparam int MaxEdges = 1 << 20;
  localparam int MaxTones = 8;

  string     dir;
  real       noise_scale;
  real       step_ps;
  int        step_edge;
  real       stop_from;
  real       stop_length;
  real       tone_mhz[MaxTones];
  real       tone_ps[MaxTones];
  int        noise_count;
  reg [63:0] noise_ps[0:MaxEdges-1];
  real       start_time;
  int        index;
  bit        moved;

  // ------------------------------------------------------------------
  // Parameters
  // ------------------------------------------------------------------

  initial begin
    period      = 10.0;
    noise_count = 0;
    step_ps     = 0.0;
    step_edge   = -1;
    stop_from   = -1.0;
    stop_length = 0.0;
    start_time  = 5.0;
    void'($value$plusargs("dir=%s", dir));
    void'($value$plusargs("ref_start_ns=%f", start_time));
    void'($value$plusargs("ref_period_ns=%f", period));
    void'($value$plusargs("ref_noise_count=%d", noise_count));
    void'($value$plusargs("ref_step_edge=%d", step_edge));
    void'($value$plusargs("ref_step_ps=%f", step_ps));
    void'($value$plusargs("ref_stop_ns=%f", stop_from));
    void'($value$plusargs("ref_stop_length_ns=%f", stop_length));
    for (int i = 0; i < MaxTones; i++) begin
      real value;
      value = 0.0;
      void'($value$plusargs($sformatf("tone%0d_mhz=%%f", i), value));
      tone_mhz[i] = value;
      value = 0.0;
      void'($value$plusargs($sformatf("tone%0d_ps=%%f", i), value));
      tone_ps[i] = value;
    end
    if (noise_count > MaxEdges)
      $fatal(1, "reference: %0d noise samples, at most %0d", noise_count, MaxEdges);
    if (noise_count > 0)
      $readmemh({dir, "/ref_noise.hex"}, noise_ps, 0, noise_count - 1);
  end

  // ------------------------------------------------------------------
  // Edge k
  // ------------------------------------------------------------------

  // t(k) = t0 + k Tr + step + sum of tones + noise, every term in ps
  function automatic real edge_time(input int k);
    real ideal;
    real shift;
    ideal = start_time + k * period;
    shift = 0.0;
    if (step_edge >= 0 && k >= step_edge)
      shift += step_ps;
    for (int i = 0; i < MaxTones; i++)
      if (tone_ps[i] != 0.0)
        shift += tone_ps[i] * $sin(2.0 * 3.14159265358979 * tone_mhz[i] * 1.0e-3 * ideal);
    if (k < noise_count)
      shift += $bitstoreal(noise_ps[k]);
    return ideal + shift * 1.0e-3;
  endfunction

  function automatic bit stopped(input real time_ns);
    return stop_from >= 0.0 && time_ns >= stop_from && time_ns < stop_from + stop_length;
  endfunction

  // ------------------------------------------------------------------
  // Edges
  // ------------------------------------------------------------------

  // A stopped reference leaves last_edge where it was and moves next_edge
  // past the gap, so the TDC sees no edge within its reach. A rephase
  // makes the next edge edge 0 at rephase_time.
  initial begin
    REF       = 1'b0;
    last_edge = -1.0e9;
    #0;
    index     = 0;
    next_edge = edge_time(0);
    forever begin
      moved = 1'b0;
      fork
        #(next_edge - $realtime);
        begin
          @(posedge rephase);
          moved = 1'b1;
        end
      join_any
      disable fork;

      if (moved) begin
        start_time = rephase_time;
        index      = 0;
        next_edge  = edge_time(0);
      end else begin
        if (!stopped($realtime)) begin
          last_edge = next_edge;
          REF = 1'b1;
          REF <= #(period / 2.0) 1'b0;
        end
        index     = index + 1;
        next_edge = edge_time(index);
        while (stopped(next_edge)) begin
          index     = index + 1;
          next_edge = edge_time(index);
        end
      end
    end
  end

endmodule
