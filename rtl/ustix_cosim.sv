// ============================================================================
// ustix_cosim.sv  Loop logic packed into words for d_cosim
// ============================================================================

// The d_cosim shim that vlnggen builds handles ports of at most 32 bits and
// takes them in the order of the generated header, which sorts ports by
// storage size before declaration order. Every port is therefore 17 to 32
// bits wide and declared from the top word down, so the instance line reads
// din[40] .. din[0], then dout[48] .. dout[0].

module ustix_cosim (
    input  logic [19:0] din_hi,    // din[40:21]
    input  logic [20:0] din_lo,    // din[20:0]
    output logic [23:0] dout_hi,   // dout[48:25]
    output logic [24:0] dout_lo    // dout[24:0]
);

  logic [40:0] din;
  logic [48:0] dout;

  assign din                = {din_hi, din_lo};
  assign {dout_hi, dout_lo} = dout;

  ustix_logic u_logic (
      .CKFB    (din[0]),
      .CKR     (din[1]),
      .HCLK    (din[2]),
      .RESETB  (din[3]),
      .HRESETB (din[4]),
      .Q       (din[18:5]),
      .HWRITE  (din[19]),
      .HADDR   (din[24:20]),
      .HWDATA  (din[40:25]),
      .BAND    (dout[3:0]),
      .FINE    (dout[13:4]),
      .M       (dout[17:14]),
      .CSEL    (dout[21:18]),
      .FSEL    (dout[29:22]),
      .SYNC    (dout[30]),
      .LOCK    (dout[31]),
      .LOL     (dout[32]),
      .HRDATA  (dout[48:33])
  );

endmodule
