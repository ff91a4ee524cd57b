`timescale 1ns / 1ps

module offset_sar #(
    parameter BITS = 8
) (
    input  wire [1:0]      din,  // {keep, sample}: keep = 1 keeps the trial bit
    output reg  [BITS-1:0] dout
);

  integer bit_index = BITS - 1;

  initial dout = {1'b1, {(BITS - 1){1'b0}}};

  always @(posedge din[0]) begin
    if (bit_index >= 0) begin
      if (din[1] !== 1'b1) dout[bit_index] <= 1'b0;
      if (bit_index > 0) dout[bit_index - 1] <= 1'b1;
      bit_index <= bit_index - 1;
    end
  end

endmodule
