// tb_gembar_sar: self-checking bench of gembar_sar around a behavioural model of the analog.
//
// VOUT(code) = V0 + LSB * (code + 0.5 * !half_short), LSB = 2.7 mV, VREFT = 1.2 V.
// The comparator decides on the rising edge of cmp_clk (Q = VOUT > VREFT) and shows its
// decision COMP_DELAY later; Q is X until its first decision and after any decision taken
// with cmp_en = 0, so a read taken too early or while the comparator is off shows up.
// Checks: the nearest-rounded code for a set of V0 (both ends of the range included), the
// timing of the search (power-up and settling before each decision, pulse width and count),
// the levels of cmp_en, half_short and done, the load edge, load tied to 1 through a search,
// a load edge during a search, a second search without reset, trim_en held through reset,
// load held through reset (with and without trim_en), and the reset values.
// Last line: "failures = N"; the bench exits 0 whatever N is.
`timescale 1ns / 1ps

module tb_gembar_sar;

  localparam real TCLK       = 1000.0;  // 1 MHz
  localparam real LSB        = 2.7e-3;
  localparam real VREFT      = 1.2;
  localparam real COMP_DELAY = 900.0;   // decision shown 0.9 clock after the cmp_clk rise
  localparam int  POWER_CYC  = 32;
  localparam int  SETTLE_CYC = 16;
  // trim cases, d = (VREFT - V0) / LSB: below, across and above the 5-bit range
  real DS[14] = '{-3.0, 0.3, 0.8, 1.45, 7.6, 15.2, 15.9, 16.1, 23.9, 30.4, 31.3, 31.8, 35.0, 60.0};

  logic       clk = 1'b0;
  logic       rst_n;  // X until the bench asserts reset: its falling edge resets the flops
  logic       trim_en = 1'b0;
  logic [4:0] code_in = 5'b00000;
  logic       load = 1'b0;
  logic       cmp = 1'bx;
  wire        cmp_en, cmp_clk, done, half_short;
  wire  [4:0] code;

  int failures = 0;
  int checks = 0;

  gembar_sar dut (
      .clk(clk), .rst_n(rst_n), .trim_en(trim_en), .code_in(code_in), .load(load), .cmp(cmp),
      .cmp_en(cmp_en), .cmp_clk(cmp_clk), .done(done), .half_short(half_short), .code(code)
  );

  always #(TCLK / 2) clk = ~clk;

  // ---- behavioural analog: VOUT and the clocked comparator --------------------------
  real v0 = 1.19;
  function automatic real vout_of(input logic [4:0] c, input logic hs);
    return v0 + LSB * (real'(c) + (hs ? 0.0 : 0.5));
  endfunction

  always @(posedge cmp_clk) begin : comparator
    logic decision;
    decision = (cmp_en === 1'b1) ? (vout_of(code, half_short) > VREFT) : 1'bx;
    #(COMP_DELAY) cmp = decision;
  end

  // ---- checks -----------------------------------------------------------------------
  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0t ns: %s", $time, what);
    end
  endtask

  // the code a trim should leave: the one whose final VOUT (HALF segment in) is nearest VREFT
  function automatic logic [4:0] nearest_code();
    real best;
    logic [4:0] c;
    best = 1.0e9;
    c = '0;
    for (int k = 0; k < 32; k++) begin
      real e;
      e = vout_of(5'(k), 1'b0) - VREFT;
      if (e < 0) e = -e;
      if (e < best) begin
        best = e;
        c = 5'(k);
      end
    end
    return c;
  endfunction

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
  task automatic search(input real v0_new, input string name, input int load_edge_at = -1);
    bit seen;
    logic [4:0] want;
    v0 = v0_new;
    want = nearest_code();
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
    check(code === want, $sformatf("%s: code %b, nearest %b (V0 = %0.4f V, VOUT = %0.4f V)",
                                   name, code, want, v0, vout_of(code, half_short)));
    clocks(10);
    check(code === want && done === 1'b1, {name, ": code and done hold after the search"});
  endtask

  initial begin
    // ---- reset values -----------------------------------------------------------------
    #1 rst_n = 1'b0;
    #1;
    check_reset_values("while reset is held");
    clocks(3);
    rst_n = 1'b1;
    clocks(5);
    check_reset_values("after reset with trim_en = 0");

    // ---- nearest-rounded code over the range: d = (VREFT - V0) / LSB ------------------
    foreach (DS[i]) search(VREFT - DS[i] * LSB, $sformatf("d = %0.2f LSB", DS[i]));

    // ---- load edge --------------------------------------------------------------------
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

    // ---- load edge during a search is ignored -----------------------------------------
    search(VREFT - 9.3 * LSB, "load edge at power-up", 5);
    search(VREFT - 20.6 * LSB, "load edge while settling", 60);

    // ---- load tied to 1 with blank fuses through a search -----------------------------
    code_in = 5'b00000;
    load = 1'b1;
    clocks(4);
    check(code === 5'b00000, "blank fuses loaded");
    search(VREFT - 12.4 * LSB, "load tied to 1");
    clocks(50);
    check(code === nearest_code(), "load tied to 1: the found code stays");

    // ---- asynchronous reset during a search -------------------------------------------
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

    // ---- trim_en held at 1 through reset starts a search ------------------------------
    begin
      bit seen;
      v0 = VREFT - 26.7 * LSB;
      rst_n = 1'b0;
      trim_en = 1'b1;
      clocks(3);
      rst_n = 1'b1;
      wait_done(seen);
      check(seen && code === nearest_code(), "trim_en held at 1 through reset: search runs");
    end

    // ---- a second search without reset after that ------------------------------------
    search(VREFT - 4.2 * LSB, "second search without reset");

    // ---- load held at 1 through reset: the fuses apply at power-up --------------------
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

    // ---- load and trim_en both held at 1 through reset: the search wins ---------------
    begin
      bit seen;
      v0 = VREFT - 2.2 * LSB;
      code_in = 5'b00000;
      rst_n = 1'b0;
      trim_en = 1'b1;
      clocks(3);
      rst_n = 1'b1;
      wait_done(seen);
      clocks(20);
      check(seen && code === nearest_code(), "load and trim_en held at 1 through reset: the found code stays");
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
