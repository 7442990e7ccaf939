// ============================================================================
// window_tb.sv  Monitor window sum against a known count
// ============================================================================

`timescale 1ns / 1ps

module window_tb;

  logic        ckfb    = 1'b0;
  logic        resetb  = 1'b0;
  logic        window  = 1'b0;
  logic        restart = 1'b0;
  logic [3:0]  modulus = 4'd7;
  logic [15:0] count;
  logic [7:0]  windows;
  logic        count_error;
  logic        finished;

  monitor dut (
      .CKFB        (ckfb),
      .RESETB      (resetb),
      .enable      (1'b1),
      .window      (window),
      .restart     (restart),
      .modulus     (modulus),
      .expected    (16'd28672),
      .error       (11'sd0),
      .count       (count),
      .windows     (windows),
      .count_error (count_error),
      .finished    (finished),
      .mean        (),
      .square      ()
  );

  always #5.0 ckfb = ~ckfb;

  int cycles;
  int first_modulus;
  int second_modulus;

  always @(posedge finished)
    $strobe("window_count = %0d", count);

  // Each window ends with a toggle, and the next modulus starts with it
  task automatic run_window(input int length, input int next_modulus);
    repeat (length) @(negedge ckfb);
    window  = ~window;
    modulus = 4'(next_modulus);
  endtask

  initial begin
    cycles         = 4096;
    first_modulus  = 7;
    second_modulus = 10;
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("first=%d", first_modulus));
    void'($value$plusargs("second=%d", second_modulus));
    #12.0 resetb = 1'b1;

    // A partial window, then a whole one at each modulus
    run_window(100, first_modulus);
    run_window(cycles, second_modulus);
    run_window(cycles, first_modulus);
    repeat (4) @(negedge ckfb);
    $display("window_windows = %0d", windows);
    $finish;
  end

endmodule
