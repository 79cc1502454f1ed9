// model_codes: prints the real-number model's frequency at every load code.
// Run by the model bench (scripts/model_bench.py) with the model's plusargs
// (+params=FILE +gm=ss ...). One line a code:
//   MODEL code C f_hz F f_crit_hz FC gm_crit_ratio S rneg_ohm R
// (frequency at the model's +gm mode, at the critical Gm, the critical Gm
// over the small-signal gm, and Rneg at the first frequency).
`timescale 1ps/1fs
module model_codes;
  logic [7:0] code;
  /* verilator lint_off UNUSEDSIGNAL */
  logic clk;  // the clock is not used here
  /* verilator lint_on UNUSEDSIGNAL */

  sawxo_xo u_xo (.load_code(code), .xo_clk(clk));

  initial begin
    code = 8'd0;
    for (int c = 0; c < 256; c++) begin
      code = 8'(c);
      #1;  // the model takes a new code at once
      $display("MODEL code %0d f_hz %.9f f_crit_hz %.9f gm_crit_ratio %.9f rneg_ohm %.6f",
               c, u_xo.freq_hz, u_xo.freq_crit_hz, u_xo.gm_crit_ratio, u_xo.rneg_ohm);
    end
    $finish;
  end
endmodule
