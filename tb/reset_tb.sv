// ============================================================================
// reset_tb.sv  Unknown outputs of the loop logic after reset
// ============================================================================

`timescale 1ns / 1ps

module reset_tb;

  logic        ckfb    = 1'b0;
  logic        ckr     = 1'b0;
  logic        hclk    = 1'b0;
  logic        resetb;
  logic        hresetb;
  logic [13:0] q       = 14'h007f;
  logic        hwrite  = 1'b0;
  logic [4:0]  haddr   = 5'd0;
  logic [15:0] hwdata  = 16'd0;
  logic [5:0]  band;
  logic [9:0]  fine;
  logic [3:0]  modulus;
  logic [3:0]  csel;
  logic [7:0]  fsel;
  logic        sync;
  logic        lock;
  logic        lol;
  logic [15:0] hrdata;

  ustix_logic dut (
      .CKFB    (ckfb),
      .CKR     (ckr),
      .HCLK    (hclk),
      .RESETB  (resetb),
      .HRESETB (hresetb),
      .Q       (q),
      .HWRITE  (hwrite),
      .HADDR   (haddr),
      .HWDATA  (hwdata),
      .BAND    (band),
      .FINE    (fine),
      .M       (modulus),
      .CSEL    (csel),
      .FSEL    (fsel),
      .SYNC    (sync),
      .LOCK    (lock),
      .LOL     (lol),
      .HRDATA  (hrdata)
  );

  // ------------------------------------------------------------------
  // Unknown output bits
  // ------------------------------------------------------------------

  int unknowns  = 0;
  int samples   = 0;
  int wrong     = 0;

  function automatic int count_unknown(input logic [50:0] outputs);
    int count;
    count = 0;
    for (int i = 0; i < 51; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        count++;
    return count;
  endfunction

  task automatic sample(input string where);
    int count;
    count = count_unknown({band, fine, modulus, csel, fsel, sync, lock, lol, hrdata});
    samples++;
    unknowns += count;
    if (count != 0)
      $display("reset_tb: %0d unknown output bits %s", count, where);
  endtask

  // ------------------------------------------------------------------
  // Sequence
  // ------------------------------------------------------------------

  // Both resets fall from unknown at power-up with every clock still, then
  // the clocks run with reset held, then the loop logic is released.
  initial begin
    resetb  = 1'bx;
    hresetb = 1'bx;
    #1.0;
    resetb  = 1'b0;
    hresetb = 1'b0;
    #1.0;
    sample("with the clocks still");
    if (modulus !== 4'd10 || csel !== 4'd8 || fsel !== 8'd0 || band !== 6'd52 || fine !== 10'd560
        || sync !== 1'b0 || lock !== 1'b0 || lol !== 1'b0 || hrdata !== 16'd0) begin
      wrong++;
      $display("reset_tb: outputs at reset M %0d CSEL %0d FSEL %0d BAND %0d FINE %0d",
               modulus, csel, fsel, band, fine);
    end

    repeat (20) begin
      #3.0 ckfb = 1'b1; hclk = 1'b1; ckr = 1'b1;
      #3.0 ckfb = 1'b0; hclk = 1'b0; ckr = 1'b0;
      sample("with the clocks running in reset");
    end

    hresetb = 1'b1;
    resetb  = 1'b1;
    repeat (200) begin
      #2.5 ckfb = 1'b1;
      #2.5 hclk = 1'b1; ckr = 1'b1;
      #2.5 ckfb = 1'b0;
      #2.5 hclk = 1'b0; ckr = 1'b0;
      sample("after the release");
    end

    $display("reset_tb: %0d samples", samples);
    $display("reset_unknowns = %0d", unknowns);
    $display("reset_presets_wrong = %0d", wrong);
    $finish;
  end

endmodule
