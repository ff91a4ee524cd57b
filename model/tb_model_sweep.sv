`timescale 1ns / 1ps

module tb_model_sweep;

  real        temp_c = 27.0;
  real        vdd = 3.3;
  real        ripple_v = 0.0;
  real        ripple_hz = 1.0e3;
  logic [4:0] code = 5'b10000;
  logic       half_in = 1'b1;
  real        vout, vout_ripple;

  gembar_model dut (
      .temp_c(temp_c), .vdd(vdd), .ripple_v(ripple_v), .ripple_hz(ripple_hz),
      .code(code), .half_in(half_in), .vout(vout), .vout_ripple(vout_ripple)
  );

  initial begin
    int c, h, i;
    string s;
    if (!$value$plusargs("params=%s", s)) $fatal(1, "tb_model_sweep: no +params=FILE");
    if (!$value$plusargs("code=%d", c) || c < 0 || c > 31)
      $fatal(1, "tb_model_sweep: no +code=N (0..31)");
    if (!$value$plusargs("half=%d", h) || h < 0 || h > 1)
      $fatal(1, "tb_model_sweep: no +half=0|1");
    if (!$value$plusargs("vdd=%f", vdd) || vdd <= 0.0)
      $fatal(1, "tb_model_sweep: no +vdd=VOLTS");
    code = 5'(c);
    half_in = h[0];
    i = 0;
    for (int t = -40; t <= 125; t += 5) begin
      temp_c = real'(t);
      #1;
      $display("vm_%0d = %.9f", i, vout);
      i++;
    end
    $display("vm_count = %0d", i);
    if ($value$plusargs("ripple_hz=%f", ripple_hz)) begin
      ripple_v = 0.01;
      #1;
      $display("ripple_db = %.6f", -20.0 * $log10(vout_ripple / ripple_v));
    end
    $finish;
  end

endmodule
