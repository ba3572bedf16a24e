// One-vector wrapper of sar_ctrl for d_cosim, because vlnggen reorders the ports of a module.

// d_cosim hands the first node of an instance's list to the most significant bit, so the
// vectors read in the same order as the node lists in spice/drosa.spice.
module sar_ctrl_cosim (
  input  logic [3:0]  din,    // {clk, en, trim_en, cmp}
  output logic [11:0] dout    // {en_bias, cal, rst, lclk, half, done, code[5:0]}
);

  sar_ctrl controller (
    .clk     (din[3]),
    .en      (din[2]),
    .trim_en (din[1]),
    .cmp     (din[0]),
    .en_bias (dout[11]),
    .cal     (dout[10]),
    .rst     (dout[9]),
    .lclk    (dout[8]),
    .half    (dout[7]),
    .done    (dout[6]),
    .code    (dout[5:0])
  );

endmodule
