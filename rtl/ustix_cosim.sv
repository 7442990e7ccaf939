// ============================================================================
// ustix_cosim.sv  Loop logic packed into words for d_cosim
// ============================================================================

// The d_cosim shim that vlnggen builds handles ports of at most 32 bits and
// takes them in the order of the generated header, which sorts ports by
// storage size before declaration order. Every port is therefore 17 to 32
// bits wide and declared from the top word down, so the instance line reads
// din[40] .. din[0], then dout[50] .. dout[0].

module ustix_cosim (
    input  logic [19:0] din_hi,    // din[40:21]
    input  logic [20:0] din_lo,    // din[20:0]
    output logic [25:0] dout_hi,   // dout[50:25]
    output logic [24:0] dout_lo    // dout[24:0]
);

  logic [40:0] din;
  logic [50:0] dout;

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
      .BAND    (dout[5:0]),
      .FINE    (dout[15:6]),
      .M       (dout[19:16]),
      .CSEL    (dout[23:20]),
      .FSEL    (dout[31:24]),
      .SYNC    (dout[32]),
      .LOCK    (dout[33]),
      .LOL     (dout[34]),
      .HRDATA  (dout[50:35])
  );

endmodule
