osc: the whole circuit oscillating, 200 crystal cycles, bias code 8, load code 128
* Rows startup (envelope_ratio), function_tt and function (clk_ratio), idd
* (idd_ua); scripts/osc_post.py reads osc_wave.txt and prints them with the
* VDD and VDDH currents apart, the XIN amplitude and the XOUT DC shift.
* Start (design review R5): the motional current starts at 0.6 of the
* amplitude estimate, so that a working oscillator must grow to its settled
* amplitude. Estimate: XIN at a_est = 100 mV peak: XOUT, whose swing about
* equals XIN's at code 128 (equal banks), clips when its PMOS source leaves
* saturation about 0.1 V above its DC level (OTA header); the node of
* c_node = 17.9 pF at code 128 (9.8 pF fixed + 128 x 49 fF + 1.8 pF pin and
* wire) carries it: Im = a_est w c_node.
* Trapezoidal integration with a fixed maximum step (T/200): no numerical
* damping of the envelope. Its phase error lowers the transient's frequency
* by (w h)^2/12 = 82 ppm: f_tran_ppm is not a trim figure (the frequency rows
* come from the impedance sweeps).
.include xtal.inc
.include top_env.inc
.include ../circuits/sawxo_top.sp
* False operating points (design notes): ngspice at times stops at a false
* convergence of the whole circuit (XIN near 0 V, XOUT at VDD, nA of
* unbalanced current at XIN). KLU makes it rarer; a 0.3 us run checks the
* transient's operating point, and where |XIN - XOUT| > 50 mV it is redone
* with IKICK at +1, -1, +2, -2 fA before the real run (op_retries).
.options klu
.param a_est = 0.1
.param c_node = 17.9p
.param i_start = {0.6*a_est*2*3.14159265*32768*c_node}
XM XIN XOUT xtal_motional ppm=0 i0={i_start}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let kk = 0
let kick = 0
save @l.xm.lm[i] xin xout clk_out vddh vvdd#branch vvddh#branch
tran 0.15u 0.3u 0 0.15u
while abs(v(xin)[0] - v(xout)[0]) gt 0.05 & kk lt 4
  let kk = kk + 1
  let kick = (2*(kk - 2*floor(kk/2)) - 1)*floor((kk + 1)/2)*1e-15
  alter ikick dc = kick
  destroy all
  tran 0.15u 0.3u 0 0.15u
end
echo "op_retries = $&kk"
destroy all
tran 0.15u 6.1035m 0 0.15u
let ix = @l.xm.lm[i]
let clk = v(clk_out)
let ivdd = -i(vvdd)
let ivddh = -i(vvddh)
wrdata osc_wave.txt ix xin xout clk vddh ivdd ivddh
.endc
.end
