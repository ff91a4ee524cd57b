`timescale 1ns / 1ps  // d_cosim steps in ticks of this unit

module gembar_sar_cosim (
    // d_cosim maps node k of a list to bit (width - 1 - k), so decks list the nodes MSB
    // first, in the order of the concatenations below
    input  wire [9:0] din,   // {cmp, code_in, load, trim_en, rst_n, clk}
    output wire [8:0] dout   // {code, half_short, done, cmp_clk, cmp_en}
);

  wire [4:0] code;
  wire       half_short, done, cmp_clk, cmp_en;

  gembar_sar u_sar (
      .clk       (din[0]),
      .rst_n     (din[1]),  // ivlng starts every input at 0, so reset begins asserted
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
