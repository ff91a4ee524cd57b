`timescale 1ns / 1ps

module gembar_model (
    input  real        temp_c,       // junction temperature, C
    input  real        vdd,          // analog supply, V
    input  real        ripple_v,     // amplitude of a sine on VDD, V
    input  real        ripple_hz,    // its frequency, Hz
    input  logic [4:0] code,         // trim code (bit 1 puts a segment of R4 in)
    input  logic       half_in,      // 1: HALF segment in (after trim), 0: shorted (search)
    output real        vout,         // VOUT at DC, V
    output real        vout_ripple   // amplitude of the ripple at VOUT, V
);

  localparam real K_OVER_Q = 1.380649e-23 / 1.602176634e-19;  // V/K
  localparam real KELVIN   = 273.15;
  localparam real T0       = 300.15;                         // 27 C
  localparam real VDD0     = 3.3;
  localparam int  NPSRR    = 8;
  localparam int  NPARAMS  = 14 + NPSRR;

  // typical corner, as in model/params/tt.txt
  // V_BE of Q12 as the core biases it; R3's own temperature coefficient leaves the current
  // not quite PTAT, so VG0 is not the silicon band gap
  real vg0  = 9.801082015782e-01;   // V
  real vbe0 = 6.188097494189e-01;   // V, at T0
  real eta  = 4.238891462528e+00;

  // R4/R3 against the code at T0, holding also the excess of Delta V_BE over V_T ln 6
  real a0   = 4.111345421805e+00;
  real a1   = 2.549202363184e-02;   // per LSB
  real a2   = -9.275312360515e-07;  // per LSB^2

  // temperature factor of the ratio; LKG and TLK are the leakage that lifts it near 125 C
  real tcg  = 1.882597136003e-04;   // 1/K
  real lkg  = 5.213996932717e-06;
  real tlk  = 1.608104739530e+01;   // K

  // buffer gain and offset
  real k    = 1.153839721973e+00;
  real vos  = -3.210798305618e-06;  // V
  real tcos = -4.297304841633e-08;  // V/K

  // line regulation
  real lr   = 1.978023335653e-10;   // V/V
  real lr2  = 3.260739190664e-08;   // V/V^2

  // PSRR at the decades 10 Hz to 100 MHz, dB
  real psrr_db[NPSRR] = '{1.742529424733e+02, 1.565306102478e+02, 1.361381929089e+02,
                          1.059862734457e+02, 6.799003862387e+01, 6.702117432732e+01,
                          8.750652986919e+01, 7.909443253442e+01};
  real psrr_hz[NPSRR] = '{1.0e1, 1.0e2, 1.0e3, 1.0e4, 1.0e5, 1.0e6, 1.0e7, 1.0e8};

  string names[NPARAMS] = '{"vg0", "vbe0", "eta", "a0", "a1", "a2", "tcg", "lkg", "tlk", "k",
                            "vos", "tcos", "lr", "lr2", "psrr_10", "psrr_100", "psrr_1k",
                            "psrr_10k", "psrr_100k", "psrr_1m", "psrr_10m", "psrr_100m"};

  // V_T = k T / q
  function automatic real v_t(input real t_k);
    return K_OVER_Q * t_k;
  endfunction

  // V_BE = VG0 - (VG0 - VBE0) T/T0 - (ETA - 1) V_T ln(T/T0)
  function automatic real v_be(input real t_k);
    return vg0 - (vg0 - vbe0) * t_k / T0 - (eta - 1.0) * v_t(t_k) * $ln(t_k / T0);
  endfunction

  // R(n) = A0 + A1 n + A2 n^2, n = code + half_in / 2
  function automatic real ratio(input logic [4:0] c, input logic h);
    real n;
    n = real'(c) + (h ? 0.5 : 0.0);
    return a0 + a1 * n + a2 * n * n;
  endfunction

  // F(T) = 1 + TCG (T - T0) + LKG (exp((T - T0) / TLK) - 1)
  function automatic real factor(input real t_k);
    return 1.0 + tcg * (t_k - T0) + lkg * ($exp((t_k - T0) / tlk) - 1.0);
  endfunction

  // VBG = V_BE + 2 R(n) F(T) V_T ln 6, emitter ratio 6
  function automatic real v_bg(input real t_k, input logic [4:0] c, input logic h);
    return v_be(t_k) + 2.0 * ratio(c, h) * factor(t_k) * v_t(t_k) * $ln(6.0);
  endfunction

  // PSRR(f) in dB, linear in log10 f between the decades and flat outside them
  function automatic real psrr(input real f);
    real lf, x;
    if (f <= psrr_hz[0]) return psrr_db[0];
    if (f >= psrr_hz[NPSRR-1]) return psrr_db[NPSRR-1];
    lf = $log10(f);
    for (int i = 0; i < NPSRR - 1; i++) begin
      if (f <= psrr_hz[i+1]) begin
        x = (lf - $log10(psrr_hz[i])) / ($log10(psrr_hz[i+1]) - $log10(psrr_hz[i]));
        return psrr_db[i] + x * (psrr_db[i+1] - psrr_db[i]);
      end
    end
    return psrr_db[NPSRR-1];
  endfunction

  // VOUT = K VBG + VOS + TCOS (T - T0) + LR dV + LR2 dV^2, dV = VDD - 3.3 V
  // ripple at VOUT = ripple_v 10^(-PSRR(f) / 20)
  function automatic void update();
    real t_k, dv;
    t_k  = temp_c + KELVIN;
    dv   = vdd - VDD0;
    vout = k * v_bg(t_k, code, half_in) + vos + tcos * (t_k - T0) + lr * dv + lr2 * dv * dv;
    vout_ripple = ripple_v * 10.0 ** (-psrr(ripple_hz) / 20.0);
  endfunction

  always @(temp_c, vdd, code, half_in, ripple_v, ripple_hz) update();

  // parameter file
  // stop on a missing, repeated, unknown or unparsable parameter rather than keep a default
  function automatic int set_param(input string name, input real x);
    if (name == "vg0")  begin vg0  = x; return 0;  end
    if (name == "vbe0") begin vbe0 = x; return 1;  end
    if (name == "eta")  begin eta  = x; return 2;  end
    if (name == "a0")   begin a0   = x; return 3;  end
    if (name == "a1")   begin a1   = x; return 4;  end
    if (name == "a2")   begin a2   = x; return 5;  end
    if (name == "tcg")  begin tcg  = x; return 6;  end
    if (name == "lkg")  begin lkg  = x; return 7;  end
    if (name == "tlk")  begin tlk  = x; return 8;  end
    if (name == "k")    begin k    = x; return 9;  end
    if (name == "vos")  begin vos  = x; return 10; end
    if (name == "tcos") begin tcos = x; return 11; end
    if (name == "lr")   begin lr   = x; return 12; end
    if (name == "lr2")  begin lr2  = x; return 13; end
    if (name == "psrr_10")   begin psrr_db[0] = x; return 14; end
    if (name == "psrr_100")  begin psrr_db[1] = x; return 15; end
    if (name == "psrr_1k")   begin psrr_db[2] = x; return 16; end
    if (name == "psrr_10k")  begin psrr_db[3] = x; return 17; end
    if (name == "psrr_100k") begin psrr_db[4] = x; return 18; end
    if (name == "psrr_1m")   begin psrr_db[5] = x; return 19; end
    if (name == "psrr_10m")  begin psrr_db[6] = x; return 20; end
    if (name == "psrr_100m") begin psrr_db[7] = x; return 21; end
    return -1;
  endfunction

  task automatic load_params(input string file);
    int fd, n, idx, line_no;
    string line, name, value, rest;
    real x;
    bit seen[NPARAMS];
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "gembar_model: can't open parameter file %s", file);
    line_no = 0;
    while ($fgets(line, fd) > 0) begin
      line_no++;
      name = "";
      value = "";
      rest = "";
      n = $sscanf(line, "%s %s %s", name, value, rest);
      if (n <= 0 || name.substr(0, 0) == "#") continue;
      if (n != 2)
        $fatal(1, "gembar_model: %s line %0d: want 'name value'", file, line_no);
      rest = "";
      n = $sscanf(value, "%f%s", x, rest);
      if (n != 1 || x != x || x > 1.0e300 || x < -1.0e300)
        $fatal(1, "gembar_model: %s line %0d: %s is not a number: %s", file, line_no,
               name, value);
      idx = set_param(name, x);
      if (idx < 0)
        $fatal(1, "gembar_model: %s line %0d: unknown parameter %s", file, line_no, name);
      if (seen[idx])
        $fatal(1, "gembar_model: %s line %0d: %s given twice", file, line_no, name);
      seen[idx] = 1'b1;
    end
    $fclose(fd);
    for (int i = 0; i < NPARAMS; i++)
      if (!seen[i]) $fatal(1, "gembar_model: %s: parameter %s missing", file, names[i]);
    if (tlk <= 0.0) $fatal(1, "gembar_model: %s: tlk must be positive", file);
  endtask

  initial begin
    string file;
    // the outputs are computed here once the parameters are in, since the always block
    // may not yet wait on its inputs at time 0
    if ($value$plusargs("params=%s", file)) load_params(file);
    update();
  end

endmodule
