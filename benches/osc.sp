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
* damping of the envelope.
.include xtal.inc
.include top_env.inc
.include ../circuits/sawxo_top.sp
.param a_est = 0.1
.param c_node = 17.9p
.param i_start = {0.6*a_est*2*3.14159265*32768*c_node}
XM XIN XOUT xtal_motional ppm=0 i0={i_start}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save @l.xm.lm[i] xin xout clk_out vddh vvdd#branch vvddh#branch
tran 0.15u 6.1035m 0 0.15u
let ix = @l.xm.lm[i]
let clk = v(clk_out)
let ivdd = -i(vvdd)
let ivddh = -i(vvddh)
wrdata osc_wave.txt ix xin xout clk vddh ivdd ivddh
.endc
.end
