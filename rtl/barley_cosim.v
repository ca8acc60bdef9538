// Wrapper for d_cosim: one input vector and two output vectors. The shim that
// ngspice builds reads ports through a 32-bit int mask, so no vector is wider
// than 31 bits, and the Makefile checks the order of the vectors it found.
module barley_cosim (
    input  [10:0] din,
    output [19:0] dout_a,
    output [28:0] dout_b
);

  barley_sequencer sequencer (
      .clk     (din[10]),
      .rst_n   (din[9]),
      .cmp1    (din[8]),
      .cmp2    (din[7]),
      .cal_en  (din[6]),
      .cal_init(din[5:0]),
      .track   (dout_a[19]),
      .rst_top (dout_a[18]),
      .en1     (dout_a[17]),
      .pre_b   (dout_a[16]),
      .dac_en  (dout_a[15]),
      .steer   (dout_a[14]),
      .en2     (dout_a[13]),
      .rst2    (dout_a[12]),
      .up1     (dout_a[11:6]),
      .dn1     (dout_a[5:0]),
      .up2     (dout_b[28:23]),
      .dn2     (dout_b[22:17]),
      .valid   (dout_b[16]),
      .code    (dout_b[15:6]),
      .cal_code(dout_b[5:0])
  );

endmodule
