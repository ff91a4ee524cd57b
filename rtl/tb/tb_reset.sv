`timescale 1ns / 1ps

module tb_reset;

  logic       clk;
  logic       rst_n;
  logic       trim_en;
  logic [4:0] code_in;
  logic       load;
  logic       cmp;
  wire        cmp_en, cmp_clk, done, half_short;
  wire  [4:0] code;

  logic [8:0] seen_unknown = '0;
  int         samples = 0;
  int         seed = 20240611;

  gembar_sar dut (
      .clk(clk), .rst_n(rst_n), .trim_en(trim_en), .code_in(code_in), .load(load), .cmp(cmp),
      .cmp_en(cmp_en), .cmp_clk(cmp_clk), .done(done), .half_short(half_short), .code(code)
  );

  task automatic sample();
    logic [8:0] outs;
    outs = {code, half_short, done, cmp_clk, cmp_en};
    for (int i = 0; i < 9; i++) if (outs[i] !== 1'b0 && outs[i] !== 1'b1) seen_unknown[i] = 1'b1;
    samples++;
  endtask

  initial begin
    // all inputs unknown
    {clk, rst_n, trim_en, code_in, load, cmp} = 'x;
    #10 rst_n = 1'b0;
    #10 sample();
    repeat (10) begin
      #500 clk = 1'b0;
      sample();
      #500 clk = 1'b1;
      sample();
    end
    clk = 1'bx;
    #500 sample();

    // random inputs, reset held then released
    clk = 1'b0;
    repeat (320) begin
      #500 clk = 1'b1;
      {trim_en, code_in, load, cmp} = $random(seed);
      if (samples > 60) rst_n = 1'b1;
      #1 sample();
      #499 clk = 1'b0;
    end

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", $countones(seen_unknown));
    $finish;
  end

endmodule
