// Test bench of model/sawxo_xo.sv (tests/test_model.py): runs the model at
// one load code for +t_stop=SECONDS and prints, every +t_print=SECONDS,
//   RUN t_s T amp_v A freq_hz F freq_crit_hz FC
// and at the end
//   EDGES n N t_first_s T1 t_last_s T2
// (rising edges of xo_clk: their count, the first and the last).
`timescale 1ps/1fs
module xo_run_tb;
  logic [7:0] code;
  logic clk;
  longint n_edges = 0;
  real t_first = 0.0, t_last = 0.0;

  sawxo_xo u_xo (.load_code(code), .xo_clk(clk));

  always @(posedge clk) begin
    if (n_edges == 0) t_first = $realtime;
    t_last = $realtime;
    n_edges++;
  end

  initial begin
    int c;
    real t_stop, t_print, t;
    if (!$value$plusargs("code=%d", c)) c = 0;
    if (!$value$plusargs("t_stop=%f", t_stop)) t_stop = 0.01;
    if (!$value$plusargs("t_print=%f", t_print)) t_print = t_stop;
    code = 8'(c);
    t = 0.0;
    while (t < t_stop * (1.0 - 1e-12)) begin
      #(t_print * 1e12);
      t = t + t_print;
      $display("RUN t_s %.9f amp_v %.9e freq_hz %.15e freq_crit_hz %.15e",
               $realtime * 1e-12, u_xo.amp_v, u_xo.freq_hz, u_xo.freq_crit_hz);
    end
    $display("EDGES n %0d t_first_s %.15e t_last_s %.15e", n_edges, t_first * 1e-12, t_last * 1e-12);
    $finish;
  end
endmodule
