// trim_tb: self-checking bench of the load-code search (rtl/sawxo_trim.sv)
// around the oscillator's real-number model (module sawxo_xo).
//
// Simulator: Verilator 5 (--binary --timing). One search is 6.1 s of
// simulated time at the product's defaults, 61 M clk_ref cycles; Icarus is
// too slow for that. One crystal a run (the model reads +xtal_ppm):
// scripts/logic_run.py runs the crystals and adds up the checks.
//
// A run: reset, start, wait for done (time-out T_DONE_S fails), then
//   - sweep a second model instance (u_probe, same plusargs) over the 256
//     codes: its frequency at the critical Gm (the model's settled state);
//   - crystal within +/-20 ppm: the code's error against freq_crit_hz
//     within 3 ppm, and the code the best one or next to it;
//   - crystal beyond +/-20 ppm: the bank cannot reach it (else the case
//     tests nothing and fails), and the code is the end of the range
//     (0: too slow at every code, 255: too fast);
//   - +dead: xo_clk held low at the logic's input: done with code 128;
//   - the code is held while done stays high (50 ms after done), and a new
//     start clears done and sets code 128.
// Output: one line "TRIM xtal_ppm=... kind=... code=... best=...
// error_ppm=... done_s=... failures=N", after a "FAIL: ..." line for each
// failed check.
//
// plusargs: +xtal_ppm=REAL (the model reads it too), +dead, +start_level
// (start held high instead of a one-cycle pulse); +params, +gm and the
// model's own are read by the model.
`timescale 1ns/1ps
module trim_tb;
  localparam real F0           = 32768.0;
  localparam real LIMIT_PPM    = 3.0;     // specification: error after the search
  localparam real IN_RANGE_PPM = 20.0;    // specification: crystals within +/-20 ppm
  localparam real T_DONE_S     = 12.0;    // search 6.1 s, settle time-out 6.0 s
  localparam real T_HOLD_NS    = 50e6;    // done and code held this long
  localparam real T_PROBE_NS   = 100e3;   // a probe code: > 3 crystal periods

  logic       clk_ref = 1'b0;
  logic       rst_n   = 1'b0;
  logic       start   = 1'b0;
  logic [7:0] load_code;
  logic       done;
  logic       xo_clk, xo_in, probe_clk;
  logic [7:0] probe_code = 8'd0;
  logic       dead = 1'b0;

  // 10 MHz tester reference
  always #50 clk_ref = ~clk_ref;

  sawxo_xo   u_xo    (.load_code(load_code),  .xo_clk(xo_clk));
  sawxo_xo   u_probe (.load_code(probe_code), .xo_clk(probe_clk));
  assign xo_in = dead ? 1'b0 : xo_clk;
  sawxo_trim u_dut   (.clk_ref(clk_ref), .rst_n(rst_n), .start(start),
                      .xo_clk(xo_in), .load_code(load_code), .done(done));

  real    xtal_ppm = 0.0;
  int     failures = 0;
  string  kind;
  real    fc [0:255];
  real    t_start, t_done, err_ppm, f_dut;
  int     code, best, expect_code;

  task automatic fail(input string what);
    failures++;
    $display("FAIL: xtal_ppm=%0.2f %s", xtal_ppm, what);
  endtask

  task automatic report;
    $display("TRIM xtal_ppm=%0.3f kind=%s code=%0d best=%0d error_ppm=%0.4f done_s=%0.4f failures=%0d",
             xtal_ppm, kind, code, best, err_ppm, (t_done - t_start) * 1e-9, failures);
  endtask

  // Time-out: done never came
  initial begin
    #(T_DONE_S * 1e9);
    fail($sformatf("no done within %0.1f s", T_DONE_S));
    code = int'(load_code); best = -1; err_ppm = 0.0; t_done = $realtime;
    report();
    $finish;
  end

  initial begin
    void'($value$plusargs("xtal_ppm=%f", xtal_ppm));
    dead = $test$plusargs("dead");
    kind = dead ? "dead" : ((xtal_ppm >= -IN_RANGE_PPM && xtal_ppm <= IN_RANGE_PPM) ? "in" : "out");
    best = -1; err_ppm = 0.0;

    // Reset
    #1000;
    if (load_code !== 8'd128 || done !== 1'b0)
      fail($sformatf("in reset: load_code=%b done=%b, not 128 and 0", load_code, done));
    @(negedge clk_ref) rst_n = 1'b1;
    repeat (10) @(negedge clk_ref);

    // Start
    start = 1'b1;
    t_start = $realtime;
    if ($test$plusargs("start_level") == 0) @(negedge clk_ref) start = 1'b0;

    wait (done === 1'b1);
    t_done = $realtime;
    code = int'(load_code);

    // Code and done held
    fork
      begin : hold
        @(load_code or done);
        fail($sformatf("load_code or done moved after done: %0d %b", load_code, done));
      end
      #(T_HOLD_NS);
    join_any
    disable fork;

    // The model's frequency at the critical Gm at every code
    for (int c = 0; c < 256; c++) begin
      probe_code = 8'(c);
      #(T_PROBE_NS);
      fc[c] = u_probe.freq_crit_hz;
    end
    if (!(fc[0] > fc[255]) && !(fc[0] < fc[255]))
      fail("the probe model reads the same frequency at codes 0 and 255");
    best = 0;
    for (int c = 1; c < 256; c++)
      if ((fc[c] - F0) ** 2 < (fc[best] - F0) ** 2) best = c;
    f_dut = u_xo.freq_crit_hz;
    if (f_dut != fc[code])
      fail($sformatf("the logic's model reads %0.6f Hz at code %0d, the probe %0.6f Hz",
                     f_dut, code, fc[code]));
    err_ppm = (fc[code] / F0 - 1.0) * 1e6;

    if (kind == "dead") begin
      if (code != 128) fail($sformatf("dead xo_clk: code %0d, not 128", code));
    end else if (kind == "out") begin
      if (fc[0] < F0 && fc[255] < F0)      expect_code = 0;
      else if (fc[0] > F0 && fc[255] > F0) expect_code = 255;
      else begin
        expect_code = -1;
        fail("crystal beyond +/-20 ppm is within the bank's reach: no end-of-range test");
      end
      if (expect_code >= 0 && code != expect_code)
        fail($sformatf("out of range: code %0d, not %0d", code, expect_code));
    end else begin
      if (err_ppm > LIMIT_PPM || err_ppm < -LIMIT_PPM)
        fail($sformatf("error %0.3f ppm at code %0d, over %0.1f ppm", err_ppm, code, LIMIT_PPM));
      if (code > best + 1 || code < best - 1)
        fail($sformatf("code %0d, best %0d (%0.3f ppm)", code, best, (fc[best] / F0 - 1.0) * 1e6));
    end

    // A new start clears done and begins again at 128
    if (start === 1'b1) begin
      @(negedge clk_ref) start = 1'b0;
      repeat (2) @(negedge clk_ref);
    end
    @(negedge clk_ref) start = 1'b1;
    @(negedge clk_ref) start = 1'b0;
    repeat (4) @(negedge clk_ref);
    if (done !== 1'b0 || load_code !== 8'd128)
      fail($sformatf("after a new start: done=%b load_code=%0d, not 0 and 128", done, load_code));

    report();
    $finish;
  end
endmodule
