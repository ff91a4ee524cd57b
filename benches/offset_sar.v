// The tester's search for the comparator's trip point in the offset benches: an 8-bit
// successive approximation of the VREFT code, one bit a sample edge. din = {q, sample};
// q = 1 (VOUT > VREFT) keeps the trial bit, which raises VREFT.
`timescale 1ns / 1ps

module offset_sar (
    input  wire [1:0] din,
    output reg  [7:0] dout
);

  integer bit_index = 7;

  initial dout = 8'b1000_0000;

  always @(posedge din[0]) begin
    if (bit_index >= 0) begin
      if (din[1] !== 1'b1) dout[bit_index] <= 1'b0;
      if (bit_index > 0) dout[bit_index - 1] <= 1'b1;
      bit_index <= bit_index - 1;
    end
  end

endmodule
