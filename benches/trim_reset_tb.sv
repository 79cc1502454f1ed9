// trim_reset_tb: reset test of the load-code search (rtl/sawxo_trim.sv) in
// Icarus (iverilog -g2012). Every output bit (load_code[7:0], done) must be
// known (no X or Z):
//   1. inputs unknown, rst_n low, no clock edge yet (the reset is
//      asynchronous);
//   2. clk_ref running and xo_clk toggling with rst_n still low;
//   3. after rst_n rises, start low, for 200 clk_ref cycles.
// Prints "reset_unknown = N": the output bits seen unknown at any of these
// samples (0 to 9).
`timescale 1ns/1ps
module trim_reset_tb;
  logic       clk_ref = 1'b0;
  logic       rst_n   = 1'bx;
  logic       start   = 1'bx;
  logic       xo_clk  = 1'bx;
  logic [7:0] load_code;
  logic       done;
  logic [8:0] unknown = '0;   // each output bit, once seen unknown
  int         samples = 0;

  sawxo_trim u_dut (.clk_ref(clk_ref), .rst_n(rst_n), .start(start),
                    .xo_clk(xo_clk), .load_code(load_code), .done(done));

  task automatic sample;
    logic [8:0] v;
    v = {done, load_code};
    samples++;
    for (int i = 0; i < 9; i++)
      if (v[i] === 1'bx || v[i] === 1'bz) unknown[i] = 1'b1;
  endtask

  int n;
  initial begin
    // 1. asynchronous reset, no clock edge, other inputs unknown
    #20 rst_n = 1'b0;
    #20 sample();
    // 2. clocks running in reset
    fork
      forever #50 clk_ref = ~clk_ref;
      begin
        #10 xo_clk = 1'b0;
        forever #15259 xo_clk = ~xo_clk;
      end
      begin
        repeat (20) @(negedge clk_ref) sample();
        start = 1'b0;
        repeat (5) @(negedge clk_ref) sample();
        // 3. out of reset, idle
        rst_n = 1'b1;
        repeat (200) @(negedge clk_ref) sample();
        n = 0;
        for (int i = 0; i < 9; i++) n += unknown[i];
        if (n != 0) $display("unknown after reset: done,load_code = %b", unknown);
        $display("reset_samples = %0d", samples);
        $display("reset_unknown = %0d", n);
        $finish;
      end
    join
  end
endmodule
