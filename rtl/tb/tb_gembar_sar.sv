`timescale 1ns / 1ps

module tb_gembar_sar;

  localparam real TCLK       = 1000.0;  // 1 MHz
  localparam real COMP_DELAY = 900.0;   // decision shown 0.9 clock after the cmp_clk rise
  localparam int  POWER_CYC  = 32;
  localparam int  SETTLE_CYC = 16;

  // comparator offsets: none, and 1.38 mV either way (3 times the 0.46 mV sigma that
  // cmp_offset read on VREFT ramps; 3.2 times the 0.44 mV of its 8-bit search)
  real OFFSETS[3] = '{0.0, 1.38e-3, -1.38e-3};

  // threshold positions in codes with HALF shorted (7.25 is a quarter of a step above
  // code 7): below the range, code 0, between codes, code 31 and above the range
  real BETWEEN[17] = '{-3.0, -0.25, 0.5, 1.25, 2.75, 7.25, 7.75, 15.25, 15.75, 16.25, 16.75,
                       23.25, 24.75, 30.25, 30.75, 31.5, 35.0};

  // thresholds exactly on a step, where the comparator's tie rule decides
  int ON_STEP[9] = '{0, 1, 7, 8, 15, 16, 17, 24, 31};

  logic       clk = 1'b0;
  logic       rst_n;  // X until the bench asserts reset: its falling edge resets the flops
  logic       trim_en = 1'b0;
  logic [4:0] code_in = 5'b00000;
  logic       load = 1'b0;
  logic       cmp = 1'bx;
  wire        cmp_en, cmp_clk, done, half_short;
  wire  [4:0] code;

  real        temp_c = 27.0;
  real        vdd = 3.3;
  real        vout;
  real        vreft = 1.2;
  real        offset = 0.0;

  logic [4:0] probe_code = 5'bxxxxx;
  logic       probe_half = 1'bx;
  real        probe_vout;
  real        vout_short[32];  // HALF shorted
  real        vout_in[32];     // HALF in

  int failures = 0;
  int checks = 0;

  gembar_sar dut (
      .clk(clk), .rst_n(rst_n), .trim_en(trim_en), .code_in(code_in), .load(load), .cmp(cmp),
      .cmp_en(cmp_en), .cmp_clk(cmp_clk), .done(done), .half_short(half_short), .code(code)
  );

  gembar_model vout_model (
      .temp_c(temp_c), .vdd(vdd), .ripple_v(0.0), .ripple_hz(1.0e3), .code(code),
      .half_in(!half_short), .vout(vout), .vout_ripple()
  );

  // a second model gives the expected answers, so that the one on the logic's outputs
  // only ever sees the codes that the logic sets
  gembar_model probe (
      .temp_c(temp_c), .vdd(vdd), .ripple_v(0.0), .ripple_hz(1.0e3), .code(probe_code),
      .half_in(probe_half), .vout(probe_vout), .vout_ripple()
  );

  always #(TCLK / 2) clk = ~clk;

  // comparator: Q = 1 only where VOUT plus the offset is above VREFT, so a tie reads 0
  always @(posedge cmp_clk) begin : comparator
    logic decision;
    decision = (cmp_en === 1'b1) ? (vout + offset > vreft) : 1'bx;
    #(COMP_DELAY) cmp = decision;
  end

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
    end
  endtask

  task automatic read_model();
    for (int c = 0; c < 32; c++) begin
      probe_code = 5'(c);
      probe_half = 1'b0;
      #1 vout_short[c] = probe_vout;
      probe_half = 1'b1;
      #1 vout_in[c] = probe_vout;
    end
  endtask

  // the code the search must find: the largest whose VOUT with HALF shorted, plus the
  // offset, is not above VREFT (0 where none is)
  function automatic int best_code();
    int best;
    best = 0;
    for (int c = 0; c < 32; c++) if (vout_short[c] + offset <= vreft) best = c;
    return best;
  endfunction

  // VREFT for a threshold at a code position; the end steps carry on beyond the range
  function automatic real vreft_at(input real position);
    int c;
    c = int'($floor(position));
    if (c < 0) c = 0;
    if (c > 30) c = 30;
    return vout_short[c] + (position - c) * (vout_short[c+1] - vout_short[c]) + offset;
  endfunction

  function automatic real vreft_on_step(input int c);
    return vout_short[c] + offset;
  endfunction

  // final VOUT, HALF in, within half a step plus the model's curvature of VREFT - offset;
  // the 1 pV covers the rounding of a threshold exactly on a step
  task automatic check_final_vout(input int c, input string name);
    real target, half_step, curvature, error;
    if (c == 31 || vout_short[c] + offset > vreft) return;
    target = vreft - offset;
    half_step = 0.5 * (vout_short[c+1] - vout_short[c]);
    curvature = vout_in[c] - 0.5 * (vout_short[c] + vout_short[c+1]);
    if (curvature < 0.0) curvature = -curvature;
    error = vout - target;
    if (error < 0.0) error = -error;
    check(error <= half_step + curvature + 1.0e-12,
          $sformatf("%s: final VOUT %0.6f V is %0.4f mV from VREFT - offset = %0.6f V (half a step %0.4f mV, curvature %0.2e V)",
                    name, vout, 1.0e3 * error, target, 1.0e3 * half_step, curvature));
  endtask

  // search timing monitor: code stable and comparator on long enough before each decision
  realtime t_code_change = 0, t_en_rise = 0, t_fire = 0;
  int pulses = 0;
  always @(code) t_code_change = $realtime;
  always @(posedge cmp_en) t_en_rise = $realtime;
  always @(posedge cmp_clk) begin
    pulses++;
    t_fire = $realtime;
    check(cmp_en === 1'b1 && half_short === 1'b1 && done === 1'b0,
          "cmp_en = 1, half_short = 1, done = 0 at each decision");
    check($realtime - t_code_change >= SETTLE_CYC * TCLK - 1.0,
          $sformatf("code settled %0.0f ns before the decision (>= %0d clocks)",
                    $realtime - t_code_change, SETTLE_CYC));
    check($realtime - t_en_rise >= (POWER_CYC + SETTLE_CYC) * TCLK - 1.0,
          "comparator on >= 48 clocks before a decision");
  end
  always @(negedge cmp_clk) if (pulses > 0) begin
    check($realtime - t_fire > 0.999 * TCLK && $realtime - t_fire < 1.001 * TCLK,
          $sformatf("cmp_clk high one clock period (%0.0f ns)", $realtime - t_fire));
  end

  task automatic clocks(input int n);
    repeat (n) @(posedge clk);
    #1;
  endtask

  task automatic check_reset_values(input string when);
    check(code === 5'b10000 && cmp_en === 1'b0 && cmp_clk === 1'b0 && done === 1'b0 &&
          half_short === 1'b0, {"reset values ", when});
  endtask

  // wait for done to rise, bounded by count
  task automatic wait_done(output bit seen);
    seen = 0;
    for (int k = 0; k < 200 && !seen; k++) begin
      @(posedge clk);
      #1;
      if (done === 1'b1) seen = 1;
    end
  endtask

  // one search from trim_en rising; a load edge at load_edge_at clocks when >= 0
  task automatic search(input real vreft_new, input string name, input int load_edge_at = -1);
    bit seen;
    logic [4:0] want;
    vreft = vreft_new;
    want = 5'(best_code());
    pulses = 0;
    trim_en = 1'b0;
    clocks(4);
    trim_en = 1'b1;
    clocks(4);
    check(cmp_en === 1'b1 && half_short === 1'b1 && done === 1'b0 && code === 5'b10000,
          {name, ": search starts at 10000 with cmp_en = 1, half_short = 1, done = 0"});
    if (load_edge_at >= 0) begin
      clocks(load_edge_at);
      code_in = 5'b11111 ^ want;
      load = 1'b0;
      clocks(2);
      load = 1'b1;
      clocks(3);
      load = 1'b0;
    end
    wait_done(seen);
    check(seen, {name, ": done rises"});
    check(pulses == 5, $sformatf("%s: five decisions (%0d)", name, pulses));
    check(cmp_en === 1'b0 && half_short === 1'b0,
          {name, ": comparator off and HALF segment in after the search"});
    check(code === want, $sformatf("%s: code %b, model's best %b (VREFT %0.6f V, offset %0.2f mV)",
                                   name, code, want, vreft, 1.0e3 * offset));
    check_final_vout(want, name);
    clocks(10);
    check(code === want && done === 1'b1, {name, ": code and done hold after the search"});
  endtask

  initial begin
    string params;
    bit rising;
    if (!$value$plusargs("params=%s", params))
      $fatal(1, "tb_gembar_sar: no +params=FILE with the model's parameters");

    // model at every code
    #1 read_model();
    rising = 1;
    for (int c = 1; c < 32; c++) if (!(vout_short[c] > vout_short[c-1])) rising = 0;
    check(rising, $sformatf("the model's VOUT rises with the code (%s)", params));

    // reset values
    rst_n = 1'b0;
    #1;
    check_reset_values("while reset is held");
    check(vout == vout_in[16], "the model on the logic's outputs reads code 10000, HALF in");
    clocks(3);
    rst_n = 1'b1;
    clocks(5);
    check_reset_values("after reset with trim_en = 0");

    // threshold over the range, at each offset
    foreach (OFFSETS[i]) begin
      offset = OFFSETS[i];
      foreach (BETWEEN[j])
        search(vreft_at(BETWEEN[j]),
               $sformatf("offset %0.2f mV, threshold at code %0.2f", 1.0e3 * offset, BETWEEN[j]));
      foreach (ON_STEP[j])
        search(vreft_on_step(ON_STEP[j]),
               $sformatf("offset %0.2f mV, threshold on code %0d", 1.0e3 * offset, ON_STEP[j]));
    end
    offset = 0.0;

    // load edge
    code_in = 5'b01010;
    load = 1'b1;
    clocks(4);
    check(code === 5'b01010, "load edge applies code_in");
    code_in = 5'b00111;
    clocks(10);
    check(code === 5'b01010, "load held at 1: a new code_in is not taken");
    load = 1'b0;
    clocks(4);
    check(code === 5'b01010, "load falling: code holds");
    load = 1'b1;
    clocks(4);
    check(code === 5'b00111, "second load edge applies code_in");
    load = 1'b0;
    clocks(4);

    // load edge during a search is ignored
    search(vreft_at(9.3), "load edge at power-up", 5);
    search(vreft_at(20.6), "load edge while settling", 60);

    // load tied to 1 with blank fuses through a search
    code_in = 5'b00000;
    load = 1'b1;
    clocks(4);
    check(code === 5'b00000, "blank fuses loaded");
    search(vreft_at(12.4), "load tied to 1");
    clocks(50);
    check(code === 5'(best_code()), "load tied to 1: the found code stays");

    // asynchronous reset during a search
    load = 1'b0;
    trim_en = 1'b0;
    clocks(4);
    trim_en = 1'b1;
    clocks(70);
    #300 rst_n = 1'b0;
    #1;
    check_reset_values("at once on an asynchronous reset during a search");
    trim_en = 1'b0;
    clocks(3);
    rst_n = 1'b1;
    clocks(5);
    check_reset_values("after a reset that ended a search");

    // trim_en held at 1 through reset starts a search
    begin
      bit seen;
      vreft = vreft_at(26.7);
      rst_n = 1'b0;
      trim_en = 1'b1;
      clocks(3);
      rst_n = 1'b1;
      wait_done(seen);
      check(seen && code === 5'(best_code()), "trim_en held at 1 through reset: search runs");
    end

    // a second search without reset
    search(vreft_at(4.2), "second search without reset");

    // load held at 1 through reset: the fuses apply at power-up
    rst_n = 1'b0;
    trim_en = 1'b0;
    code_in = 5'b01101;
    load = 1'b1;
    clocks(3);
    check_reset_values("with load held at 1");
    rst_n = 1'b1;
    clocks(5);
    check(code === 5'b01101 && done === 1'b0 && cmp_en === 1'b0,
          "load held at 1 through reset: code_in applies once reset ends");

    // load and trim_en both held at 1 through reset: the search wins
    begin
      bit seen;
      vreft = vreft_at(2.2);
      code_in = 5'b00000;
      rst_n = 1'b0;
      trim_en = 1'b1;
      clocks(3);
      rst_n = 1'b1;
      wait_done(seen);
      clocks(20);
      check(seen && code === 5'(best_code()),
            "load and trim_en held at 1 through reset: the found code stays");
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
