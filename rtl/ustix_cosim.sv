// ============================================================================
// ustix_cosim.sv  Loop logic packed into words for d_cosim
// ============================================================================

// The d_cosim shim that vlnggen builds handles ports of at most 32 bits and
// takes them in the order of the generated header, which sorts ports by
// storage size before declaration order. Every port is therefore 17 to 32
// bits wide and declared from the top word down, so the instance line reads
// din[86] .. din[0], then dout[35] .. dout[0].

module ustix_cosim (
    input  logic [28:0] din_hi,    // din[86:58]
    input  logic [28:0] din_mid,   // din[57:29]
    input  logic [28:0] din_lo,    // din[28:0]
    output logic [17:0] dout_hi,   // dout[35:18]
    output logic [17:0] dout_lo    // dout[17:0]
);

  logic [86:0] din;
  logic [35:0] dout;

  assign din               = {din_hi, din_mid, din_lo};
  assign {dout_hi, dout_lo} = dout;

  ustix_logic u_logic (
      .CKFB        (din[0]),
      .RESETB      (din[1]),
      .Q           (din[15:2]),
      .FCW         (din[39:16]),
      .BAND_PRESET (din[43:40]),
      .FINE_PRESET (din[53:44]),
      .FINE_GAIN   (din[63:54]),
      .KP          (din[71:64]),
      .KI          (din[79:72]),
      .DITHER_EN   (din[80]),
      .DITHER_AMP  (din[86:81]),
      .BAND        (dout[3:0]),
      .FINE        (dout[13:4]),
      .M           (dout[17:14]),
      .CSEL        (dout[21:18]),
      .FSEL        (dout[29:22]),
      .SYNC        (dout[30]),
      .LOCK        (dout[31]),
      .CODE        (dout[35:32])
  );

endmodule
