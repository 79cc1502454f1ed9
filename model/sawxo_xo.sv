// sawxo_xo: real-number model of SAWXO with its crystal (32.768 kHz Pierce
// oscillator, IHP SG13G2), for the load-code search bench.
//
// Timescale 1ps/1fs: edge times are kept in seconds as reals and placed to
// 1 fs.
//
// Plusargs:
//   +params=FILE    parameter file written by the model bench (required)
//   +xtal_ppm=REAL  crystal offset from nominal in ppm (default 0)
//   +gm=ss|crit|env frequency at the small-signal gm, at the critical Gm,
//                   or following the amplitude envelope from start-up
//                   (default env)
// Public: real freq_hz (present frequency), real freq_crit_hz (frequency at
// the present code at the critical Gm), real amp_v (envelope, XIN peak),
// real gm_crit_ratio (critical Gm over small-signal gm at the present code),
// real rneg_ohm (negative resistance at the present frequency and Gm).
//
// Parameter file: one "key = value" a line, SI units (H, F, ohm, S, V, Hz);
// blank lines and lines starting with # are skipped. Every key below must be
// there once, with a plain decimal number; a missing file or key, an
// unknown or repeated key, or a value that is not a number stops the
// simulation ($fatal). The model bench (scripts/model_bench.py) writes it
// at each corner from that run's block simulations:
//   f_meas_hz                     frequency of the AC measurements
//   xtal_lm xtal_cm xtal_rm xtal_c0   crystal (bench model, benches/xtal.inc)
//   c_pp c_pin_xin c_pin_xout     board: pin to pin, pin to ground
//   c_wire_xin c_wire_xout        the top's wire estimates CWXIN, CWXOUT
//   y11_g y11_c y12_g y12_c y21_g y21_c y22_g y22_c
//                                 sustaining two-port (port 1 XIN, port 2
//                                 XOUT, both to ground) of the top without
//                                 its load banks: OTA, RFB, limiter, squarer
//                                 input, with the level shifter and bias DAC
//                                 that bias them; each y = G + jwC
//   bank_xin_g0 bank_xin_c0 bank_xout_g0 bank_xout_c0
//                                 each pin's load bank at code 0, G + jwC
//   bank_PIN_bitK_on_g, _on_c, _off_g, _off_c (PIN xin or xout, K 0..7)
//                                 bit K's own admittance when on and when
//                                 off (its capacitor's branch); the model
//                                 uses on minus off, added to code 0
//   amp_settled_v                 settled XIN amplitude, for the envelope
//
// Equations (w = 2 pi f):
//   Crystal: Z_m = Rm + j (w Lm - 1/(w Cm)), Lm = xtal_lm / (1 + k 1e-6)^2
//     for a crystal k ppm off nominal (fs scales by 1 + k 1e-6).
//   Sustaining two-port with its transconductance scaled by s (s = 1: the
//     small-signal gm as measured):
//       y21(s) = y12 + s (y21 - y12)
//     (the transconductance is the non-reciprocal part of the Y matrix).
//   Node admittances at load code c:
//       Y11 = y11 + Ybank_xin(c) + jw (c_pin_xin + c_wire_xin) + jw Cx
//       Y22 = y22 + Ybank_xout(c) + jw (c_pin_xout + c_wire_xout) + jw Cx
//       Y12 = y12 - jw Cx,  Y21 = y21(s) - jw Cx,  Cx = xtal_c0 + c_pp
//       Ybank(c) = Ybank(0) + sum over the bits set in c of (Y_on - Y_off)
//   Circuit impedance between the pins (current into XIN, out of XOUT):
//       Z = (Y11 + Y22 + Y12 + Y21) / (Y11 Y22 - Y12 Y21)
//   Frequency: the zero of X(f) = w Lm - 1/(w Cm) + Im Z(f), between fs and
//     1.01 fs (fs = 1/(2 pi sqrt(Lm Cm))), by Newton steps on the motional
//     arm's slope 2 pi (Lm + 1/(w^2 Cm)) kept inside a bisection bracket.
//     Rneg = -Re Z there.
//   Critical Gm: s_c, found by regula falsi (Illinois) on Rneg(s) = Rm in
//     (0, 1): the model's settled state; freq_crit_hz is the zero at s_c.
//   Envelope (+gm=env), a model assumption: the XIN amplitude A follows
//       dA/dt = A (Rneg(s(A)) - Rm) / (2 Lm)
//     with the large-signal transconductance Gm(A) = s(A) gm,
//       s(A) = 1 / (1 + (1/s_c - 1) (A / A_set)^2),
//     which is 1 at small amplitude and falls to s_c at A_set =
//     amp_settled_v: the shape (excess gm falling as 1/A^2) is assumed;
//     A_set is the model bench's estimate from the limiter sawxo_alim (its
//     DC current-voltage curve, simulated at the corner, as a describing-
//     function conductance across the pins that brings Rneg down to Rm at
//     code 128). That estimate leaves out the OTA's own compression; it
//     reads 132 / 168 / 99 mV at tt / ss_cold / ff_hot, where the oscsettle
//     bench's transients settle at 158 / 201 / 100 mV. Start: A = 20 uV
//     (about sqrt(kT/C) of a 10 pF node at 27 C). A is stepped every 16
//     crystal cycles, exactly for a constant rate over the step:
//     A <- A exp(rate dt). The frequency follows s(A). In the other modes
//     amp_v stays at A_set.
//   xo_clk: starts low and toggles at the present frequency from the start,
//     at any amplitude (the squarer's start threshold is not modelled). Edges are
//     placed from an accumulated phase: the n-th half period after the last
//     change of frequency falls at t_ref + n / (2 f), so rounding to the
//     time step (1 fs) does not accumulate. A new load code or envelope
//     step changes freq_hz at once; the edges take it from the next edge.
`timescale 1ps/1fs
module sawxo_xo (input logic [7:0] load_code, output logic xo_clk);

  // ---- parameter file ----
  localparam int K_FMEAS = 0, K_LM = 1, K_CM = 2, K_RM = 3, K_C0 = 4,
                 K_CPP = 5, K_CPIN1 = 6, K_CPIN2 = 7, K_CW1 = 8, K_CW2 = 9,
                 K_Y11G = 10, K_Y11C = 11, K_Y12G = 12, K_Y12C = 13,
                 K_Y21G = 14, K_Y21C = 15, K_Y22G = 16, K_Y22C = 17,
                 K_B1G0 = 18, K_B1C0 = 19, K_B2G0 = 20, K_B2C0 = 21,
                 K_BITS = 22,             // 2 pins x 8 bits x (on g, on c, off g, off c)
                 K_ASET = 86,
                 NKEY = 87;
  localparam real PI = 3.14159265358979323846;
  localparam real A_START = 20e-6;        // V, start of the envelope
  localparam int  ENV_CYCLES = 16;        // crystal cycles per envelope step
  localparam int  MODE_SS = 0, MODE_CRIT = 1, MODE_ENV = 2;

  real p [NKEY];

  // public figures (read by benches through the hierarchy)
  /* verilator lint_off UNUSEDSIGNAL */

  real freq_hz = 0.0;
  real freq_crit_hz = 0.0;
  real amp_v = 0.0;
  real gm_crit_ratio = 0.0;
  real rneg_ohm = 0.0;
  /* verilator lint_on UNUSEDSIGNAL */

  int  mode = MODE_ENV;
  bit  ready = 1'b0;                      // parameters read, first code solved
  real lm, cm, rm;                        // motional arm of this crystal
  real s_now = 1.0;                       // Gm / gm in force
  real f_ss_c [256];
  real f_cr_c [256];
  real s_cr_c [256];
  bit  ok_ss [256];
  bit  ok_cr [256];

  // Index of a bank bit's key: pin 0 XIN, 1 XOUT; part 0 on_g, 1 on_c,
  // 2 off_g, 3 off_c
  function automatic int bit_key(input int pin, input int k, input int part);
    return K_BITS + 32 * pin + 4 * k + part;
  endfunction

  function automatic string key_name(input int i);
    string pins [2];
    string parts [4];
    pins[0] = "xin";  pins[1] = "xout";
    parts[0] = "on_g"; parts[1] = "on_c"; parts[2] = "off_g"; parts[3] = "off_c";
    case (i)
      K_FMEAS: return "f_meas_hz";
      K_LM:    return "xtal_lm";
      K_CM:    return "xtal_cm";
      K_RM:    return "xtal_rm";
      K_C0:    return "xtal_c0";
      K_CPP:   return "c_pp";
      K_CPIN1: return "c_pin_xin";
      K_CPIN2: return "c_pin_xout";
      K_CW1:   return "c_wire_xin";
      K_CW2:   return "c_wire_xout";
      K_Y11G:  return "y11_g";
      K_Y11C:  return "y11_c";
      K_Y12G:  return "y12_g";
      K_Y12C:  return "y12_c";
      K_Y21G:  return "y21_g";
      K_Y21C:  return "y21_c";
      K_Y22G:  return "y22_g";
      K_Y22C:  return "y22_c";
      K_B1G0:  return "bank_xin_g0";
      K_B1C0:  return "bank_xin_c0";
      K_B2G0:  return "bank_xout_g0";
      K_B2C0:  return "bank_xout_c0";
      K_ASET:  return "amp_settled_v";
      default: begin
        int j;
        j = i - K_BITS;
        return $sformatf("bank_%s_bit%0d_%s", pins[j / 32], (j % 32) / 4, parts[j % 4]);
      end
    endcase
  endfunction

  // A plain decimal number: [+-]digits[.digits][(e|E)[+-]digits]
  function automatic bit is_number(input string s);
    int i, nd;
    i = 0;
    nd = 0;
    if (s.len() == 0) return 0;
    if (s[0] == "+" || s[0] == "-") i++;
    while (i < s.len() && s[i] >= "0" && s[i] <= "9") begin i++; nd++; end
    if (i < s.len() && s[i] == ".") begin
      i++;
      while (i < s.len() && s[i] >= "0" && s[i] <= "9") begin i++; nd++; end
    end
    if (nd == 0) return 0;
    if (i < s.len() && (s[i] == "e" || s[i] == "E")) begin
      i++;
      nd = 0;
      if (i < s.len() && (s[i] == "+" || s[i] == "-")) i++;
      while (i < s.len() && s[i] >= "0" && s[i] <= "9") begin i++; nd++; end
      if (nd == 0) return 0;
    end
    return i == s.len();
  endfunction

  function automatic bit is_space(input byte c);
    return c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13;  // space, tab, LF, CR
  endfunction

  task automatic read_params(input string path);
    int fd, n, lineno, i, k, ntok, start;
    string line, key, eq, val;
    bit seen [NKEY];
    for (k = 0; k < NKEY; k++) seen[k] = 0;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "sawxo_xo: cannot open the parameter file %s", path);
    lineno = 0;
    forever begin
      line = "";
      n = $fgets(line, fd);
      if (n == 0) break;
      lineno++;
      // split into whitespace-separated tokens
      ntok = 0;
      start = -1;
      for (i = 0; i <= line.len(); i++) begin
        if (i == line.len() || is_space(line[i])) begin
          if (start >= 0) begin
            case (ntok)
              0: key = line.substr(start, i - 1);
              1: eq = line.substr(start, i - 1);
              2: val = line.substr(start, i - 1);
              default: ;
            endcase
            ntok++;
            start = -1;
          end
        end else if (start < 0) begin
          start = i;
        end
      end
      if (ntok == 0) continue;
      if (key[0] == "#") continue;
      if (ntok != 3 || eq != "=")
        $fatal(1, "sawxo_xo: %s:%0d: not 'key = value': %s", path, lineno, line);
      if (!is_number(val))
        $fatal(1, "sawxo_xo: %s:%0d: %s is not a number: %s", path, lineno, key, val);
      k = 0;
      while (k < NKEY && key_name(k) != key) k++;
      if (k == NKEY)
        $fatal(1, "sawxo_xo: %s:%0d: unknown key %s", path, lineno, key);
      if (seen[k])
        $fatal(1, "sawxo_xo: %s:%0d: key %s given twice", path, lineno, key);
      p[k] = val.atoreal();
      seen[k] = 1;
    end
    $fclose(fd);
    for (k = 0; k < NKEY; k++)
      if (!seen[k]) $fatal(1, "sawxo_xo: %s: missing key %s", path, key_name(k));
    if (p[K_LM] <= 0.0 || p[K_CM] <= 0.0 || p[K_RM] <= 0.0 || p[K_FMEAS] <= 0.0 || p[K_ASET] <= 0.0)
      $fatal(1, "sawxo_xo: %s: xtal_lm, xtal_cm, xtal_rm, f_meas_hz and amp_settled_v must be positive", path);
  endtask

  // ---- circuit ----
  // Y matrix of the whole sustaining circuit with its pin capacitances and
  // the crystal's shunt part, at frequency f, load code c, Gm scale s.
  task automatic circuit_y(input real f, input int c, input real s,
                           output real y11r, output real y11i, output real y12r, output real y12i,
                           output real y21r, output real y21i, output real y22r, output real y22i);
    real w, cx, b1g, b1c, b2g, b2c;
    int k;
    w = 2.0 * PI * f;
    // the sustaining two-port, each G + jwC, its transconductance scaled by s
    y11r = p[K_Y11G];                  y11i = w * p[K_Y11C];
    y12r = p[K_Y12G];                  y12i = w * p[K_Y12C];
    y21r = y12r + s * (p[K_Y21G] - y12r);
    y21i = y12i + s * (w * p[K_Y21C] - y12i);
    y22r = p[K_Y22G];                  y22i = w * p[K_Y22C];
    // the load banks: code 0 plus on minus off of each bit set
    b1g = p[K_B1G0]; b1c = p[K_B1C0];
    b2g = p[K_B2G0]; b2c = p[K_B2C0];
    for (k = 0; k < 8; k++) begin
      if (c[k]) begin
        b1g += p[bit_key(0, k, 0)] - p[bit_key(0, k, 2)];
        b1c += p[bit_key(0, k, 1)] - p[bit_key(0, k, 3)];
        b2g += p[bit_key(1, k, 0)] - p[bit_key(1, k, 2)];
        b2c += p[bit_key(1, k, 1)] - p[bit_key(1, k, 3)];
      end
    end
    y11r += b1g;  y11i += w * (b1c + p[K_CPIN1] + p[K_CW1]);
    y22r += b2g;  y22i += w * (b2c + p[K_CPIN2] + p[K_CW2]);
    // C0 and the pin-to-pin capacitance across the pins
    cx = p[K_C0] + p[K_CPP];
    y11i += w * cx;  y22i += w * cx;
    y12i -= w * cx;  y21i -= w * cx;
  endtask

  // Z between the pins: (Y11 + Y22 + Y12 + Y21) / (Y11 Y22 - Y12 Y21)
  task automatic circuit_z(input real f, input int c, input real s,
                           output real zr, output real zi);
    real y11r, y11i, y12r, y12i, y21r, y21i, y22r, y22i;
    real nr, ni, dr, di, d2;
    circuit_y(f, c, s, y11r, y11i, y12r, y12i, y21r, y21i, y22r, y22i);
    nr = y11r + y22r + y12r + y21r;
    ni = y11i + y22i + y12i + y21i;
    dr = (y11r * y22r - y11i * y22i) - (y12r * y21r - y12i * y21i);
    di = (y11r * y22i + y11i * y22r) - (y12r * y21i + y12i * y21r);
    d2 = dr * dr + di * di;
    if (d2 == 0.0) $fatal(1, "sawxo_xo: singular circuit at %f Hz, code %0d", f, c);
    zr = (nr * dr + ni * di) / d2;
    zi = (ni * dr - nr * di) / d2;
  endtask

  // X(f) = w Lm - 1/(w Cm) + Im Z(f); and Re Z
  task automatic reactance(input real f, input int c, input real s,
                           output real x, output real zr);
    real w, zi;
    w = 2.0 * PI * f;
    circuit_z(f, c, s, zr, zi);
    x = w * lm - 1.0 / (w * cm) + zi;
  endtask

  // Zero of X between fs and 1.01 fs; Newton steps from f_start inside a
  // bisection bracket. Returns the frequency and Rneg = -Re Z there.
  task automatic solve_f(input int c, input real s, input real f_start,
                         output real f0, output real rneg);
    real fs, lo, hi, f, fn, x, zr, xlo, xhi, w, slope;
    int it;
    fs = 1.0 / (2.0 * PI * $sqrt(lm * cm));
    lo = fs;
    hi = 1.01 * fs;
    reactance(lo, c, s, xlo, zr);
    reactance(hi, c, s, xhi, zr);
    if (!(xlo < 0.0 && xhi > 0.0))
      $fatal(1, "sawxo_xo: no zero of reactance between %f and %f Hz at code %0d (X %g, %g ohm)",
             lo, hi, c, xlo, xhi);
    f = (f_start > lo && f_start < hi) ? f_start : fs * $sqrt(1.0 + cm / 10e-12);
    for (it = 0; it < 100; it++) begin
      reactance(f, c, s, x, zr);
      if (x < 0.0) lo = f; else hi = f;
      w = 2.0 * PI * f;
      slope = 2.0 * PI * (lm + 1.0 / (w * w * cm));
      fn = f - x / slope;
      if (fn <= lo || fn >= hi) fn = 0.5 * (lo + hi);
      if (fn - f < 1e-13 * f && f - fn < 1e-13 * f) begin
        f = fn;
        break;
      end
      f = fn;
    end
    if (it == 100) $fatal(1, "sawxo_xo: frequency not converged at code %0d", c);
    reactance(f, c, s, x, zr);
    f0 = f;
    rneg = -zr;
  endtask

  // Critical Gm: s in (0, 1) with Rneg(s) = Rm (regula falsi, Illinois).
  // With no oscillation at full gm (Rneg <= Rm) s is 1.
  task automatic solve_crit(input int c, output real f0, output real s);
    real slo, shi, hlo, hhi, sm, hm, f, r, fg;
    int it, side;
    solve_f(c, 1.0, 0.0, f, r);
    fg = f;
    if (r <= rm) begin
      f0 = f;
      s = 1.0;
      return;
    end
    slo = 0.0;
    solve_f(c, 0.0, fg, f, r);
    hlo = r - rm;
    shi = 1.0;
    solve_f(c, 1.0, fg, f, r);
    hhi = r - rm;
    side = 0;
    sm = 1.0;
    for (it = 0; it < 200; it++) begin
      sm = (slo * hhi - shi * hlo) / (hhi - hlo);
      solve_f(c, sm, fg, f, r);
      fg = f;
      hm = r - rm;
      if (hm == 0.0 || shi - slo < 1e-14 || (hm < 1e-9 * rm && hm > -1e-9 * rm)) break;
      if ((hm > 0.0) == (hhi > 0.0)) begin
        shi = sm; hhi = hm;
        if (side == 1) hlo = 0.5 * hlo;
        side = 1;
      end else begin
        slo = sm; hlo = hm;
        if (side == -1) hhi = 0.5 * hhi;
        side = -1;
      end
    end
    if (it == 200) $fatal(1, "sawxo_xo: critical Gm not converged at code %0d", c);
    f0 = f;
    s = sm;
  endtask

  function automatic real s_of_amp(input real a, input real s_c);
    real u;
    u = a / p[K_ASET];
    return 1.0 / (1.0 + (1.0 / s_c - 1.0) * u * u);
  endfunction

  // Present frequency and the public figures for the present code
  task automatic update_code();
    int c;
    real f, sc, zr;
    real r_unused, x_unused;   // outputs not needed here
    c = int'(load_code);
    if ($isunknown(load_code)) return;
    if (!ok_ss[c]) begin
      solve_f(c, 1.0, 0.0, f, r_unused);
      f_ss_c[c] = f;
      ok_ss[c] = 1;
    end
    if (!ok_cr[c]) begin
      solve_crit(c, f, sc);
      f_cr_c[c] = f;
      s_cr_c[c] = sc;
      ok_cr[c] = 1;
    end
    freq_crit_hz = f_cr_c[c];
    gm_crit_ratio = s_cr_c[c];
    case (mode)
      MODE_SS: begin
        s_now = 1.0;
        freq_hz = f_ss_c[c];
      end
      MODE_CRIT: begin
        s_now = gm_crit_ratio;
        freq_hz = f_cr_c[c];
      end
      default: begin
        s_now = s_of_amp(amp_v, gm_crit_ratio);
        solve_f(c, s_now, freq_hz, f, r_unused);
        freq_hz = f;
      end
    endcase
    reactance(freq_hz, c, s_now, x_unused, zr);
    rneg_ohm = -zr;
  endtask

  // Envelope step over dt seconds at the present code
  task automatic envelope_step(input real dt);
    real rate;
    rate = (rneg_ohm - rm) / (2.0 * lm);
    amp_v = amp_v * $exp(rate * dt);
    update_code();
  endtask

  initial begin : run
    string path, gm_arg, ppm_arg;
    real k_ppm, t_ref, f_run, t_edge, t_env;
    longint n_half;
    int ncyc;
    xo_clk = 1'b0;
    for (int c = 0; c < 256; c++) begin ok_ss[c] = 0; ok_cr[c] = 0; end
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "sawxo_xo: no +params=FILE");
    read_params(path);
    k_ppm = 0.0;
    if ($value$plusargs("xtal_ppm=%s", ppm_arg)) begin
      if (!is_number(ppm_arg)) $fatal(1, "sawxo_xo: +xtal_ppm=%s is not a number", ppm_arg);
      k_ppm = ppm_arg.atoreal();
    end
    mode = MODE_ENV;
    if ($value$plusargs("gm=%s", gm_arg)) begin
      if (gm_arg == "ss") mode = MODE_SS;
      else if (gm_arg == "crit") mode = MODE_CRIT;
      else if (gm_arg == "env") mode = MODE_ENV;
      else $fatal(1, "sawxo_xo: +gm=%s: ss, crit or env", gm_arg);
    end
    lm = p[K_LM] / ((1.0 + k_ppm * 1e-6) * (1.0 + k_ppm * 1e-6));
    cm = p[K_CM];
    rm = p[K_RM];
    amp_v = (mode == MODE_ENV) ? A_START : p[K_ASET];
    // a code driven from X at time 0 (4-state simulators)
    /* verilator lint_off WAITCONST */
    wait (!$isunknown(load_code));
    /* verilator lint_on WAITCONST */
    update_code();
    ready = 1'b1;
    // edges
    t_ref = 0.0;
    f_run = freq_hz;
    n_half = 0;
    t_env = 0.0;
    ncyc = 0;
    forever begin
      if (freq_hz != f_run) begin
        t_ref = t_ref + n_half * 0.5 / f_run;
        n_half = 0;
        f_run = freq_hz;
      end
      n_half++;
      t_edge = t_ref + n_half * 0.5 / f_run;
      /* verilator lint_off ZERODLY */
      #(t_edge * 1e12 - $realtime);
      /* verilator lint_on ZERODLY */
      xo_clk = ~xo_clk;
      if (xo_clk && mode == MODE_ENV) begin
        ncyc++;
        if (ncyc == ENV_CYCLES) begin
          envelope_step(t_edge - t_env);
          t_env = t_edge;
          ncyc = 0;
        end
      end
    end
  end

  // a new load code takes effect at once
  always @(load_code)
    if (ready) update_code();

endmodule
