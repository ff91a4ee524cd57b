// gembar_sar_cosim: top module for ngspice's d_cosim (Icarus Verilog through ivlng).
//
// One input vector and one output vector. d_cosim maps the k-th node of its input list to
// bit (width - 1 - k) of the first input port, so the deck lists the nodes MSB first, in
// the order of the concatenations below:
//   din  = {cmp, code_in[4], code_in[3], code_in[2], code_in[1], code_in[0], load, trim_en,
//           rst_n, clk}                                            (din[9] .. din[0])
//   dout = {code[4], code[3], code[2], code[1], code[0], half_short, done, cmp_clk, cmp_en}
//                                                                  (dout[8] .. dout[0])
// ivlng sets every input to 0 at the start, so rst_n begins asserted.
// The time unit (1 ns) is the Icarus tick that d_cosim steps in.
`timescale 1ns / 1ps

module gembar_sar_cosim (
    input  wire [9:0] din,
    output wire [8:0] dout
);

  wire [4:0] code;
  wire       half_short, done, cmp_clk, cmp_en;

  gembar_sar u_sar (
      .clk       (din[0]),
      .rst_n     (din[1]),
      .trim_en   (din[2]),
      .load      (din[3]),
      .code_in   (din[8:4]),
      .cmp       (din[9]),
      .cmp_en    (cmp_en),
      .cmp_clk   (cmp_clk),
      .done      (done),
      .half_short(half_short),
      .code      (code)
  );

  assign dout = {code, half_short, done, cmp_clk, cmp_en};

endmodule
