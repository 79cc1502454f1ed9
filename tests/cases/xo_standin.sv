// xo_standin: test-only stand-in for the oscillator's real-number model
// (model/sawxo_xo.sv), with the model's interface, used by the logic bench
// until the model exists. Not product IP and not a model of the circuit:
// its frequency law is a chosen polynomial near the bank's measured reach.
//
// Frequency at the critical Gm (the settled oscillation):
//   freq_crit_hz = F0 (1 + 1e-6 (xtal_ppm + a - b code + c code^2))
// defaults a = 40 ppm, b = 0.517 ppm, c = 0.000719 ppm: +40 ppm at code 0,
// -45 ppm at 255, steps 0.52 ppm at code 0 to 0.15 ppm at 255 (at the
// critical gm the loadcode bench reads code 0 at +25 to +50 ppm and code
// 255 at -36 to -52 ppm; its steps lie in 0.15-1.3 ppm).
// +gm=crit: the present frequency is freq_crit_hz.
// +gm=ss:   ss_ppm above it (the small-signal gm's pull).
// +gm=env:  ss_ppm above it at the first edge, decaying with env_ms (the
//           amplitude growing to its settled value).
// After a code change the frequency moves to the new code's with time
// constant step_ms (the bank's recovery). No edge for startup_ms after time
// 0 (the oscillation growing from noise).
// plusargs: +params=FILE (accepted, not read), +xtal_ppm, +gm, +a_ppm,
// +b_ppm, +c_ppm, +ss_ppm (default 3), +env_ms (default 300),
// +step_ms (default 20), +startup_ms (default 500).
`timescale 1ns/1ps
module sawxo_xo (
  input  logic [7:0] load_code,
  output logic       xo_clk
);
  localparam real F0 = 32768.0;

  real freq_hz;        // present frequency
  real freq_crit_hz;   // at the present code, critical Gm

  real xtal_ppm = 0.0;
  real a_ppm = 40.0, b_ppm = 0.517, c_ppm = 0.000719;
  real ss_ppm = 3.0, env_ms = 300.0, step_ms = 20.0, startup_ms = 500.0;
  string gm = "env";

  function automatic real f_crit(input logic [7:0] code);
    real k;
    k = real'(code);
    return F0 * (1.0 + 1e-6 * (xtal_ppm + a_ppm - b_ppm * k + c_ppm * k * k));
  endfunction

  // read before any process uses them
  initial begin
    void'($value$plusargs("xtal_ppm=%f", xtal_ppm));
    void'($value$plusargs("a_ppm=%f", a_ppm));
    void'($value$plusargs("b_ppm=%f", b_ppm));
    void'($value$plusargs("c_ppm=%f", c_ppm));
    void'($value$plusargs("ss_ppm=%f", ss_ppm));
    void'($value$plusargs("env_ms=%f", env_ms));
    void'($value$plusargs("step_ms=%f", step_ms));
    void'($value$plusargs("startup_ms=%f", startup_ms));
    void'($value$plusargs("gm=%s", gm));
    if (gm != "env" && gm != "ss" && gm != "crit")
      $fatal(1, "xo_standin: +gm=%s is none of ss, crit, env", gm);
  end

  always @(load_code) freq_crit_hz = f_crit(load_code);

  // Edge loop: the frequency is brought forward at every half period.
  initial begin : osc
    real t_ns, dt_s, f_code, pull_ppm;
    xo_clk = 1'b0;
    #1;                               // after the plusargs and the code
    f_code = f_crit(load_code);
    pull_ppm = (gm == "crit") ? 0.0 : ss_ppm;
    freq_hz = f_code * (1.0 + 1e-6 * pull_ppm);
    #(startup_ms * 1e6);
    t_ns = $realtime;
    forever begin
      t_ns = t_ns + 0.5e9 / freq_hz;
      #(t_ns - $realtime);
      xo_clk = ~xo_clk;
      dt_s = 0.5 / freq_hz;
      f_code = (step_ms > 0.0)
               ? f_crit(load_code) + (f_code - f_crit(load_code)) * $exp(-dt_s / (step_ms * 1e-3))
               : f_crit(load_code);
      if (gm == "env") pull_ppm = pull_ppm * $exp(-dt_s / (env_ms * 1e-3));
      freq_hz = f_code * (1.0 + 1e-6 * pull_ppm);
    end
  end
endmodule
