jitter: period jitter estimated from .noise (stretch row; an estimate)
* ngspice has no periodic noise analysis and its devices are silent in a
* transient, so the period jitter is estimated from the small-signal noise at
* XIN (OTA, RFB, banks, squarer input; C0 and pin parasitics; no motional
* arm, whose resonance the linear analysis can't hold at negative damping):
*   sigma_T = sqrt(2) vn_rms / (2 pi f A)
* with vn_rms the noise at XIN from 3.3 kHz (f/10) to 1 MHz (slower noise moves
* both crossings of a period alike: wander, not period jitter), A = 200 mV the amplitude
* estimate at XIN (the osc bench prints the amplitude reached) and f = 32768 Hz.
* Two independent threshold crossings bound one period: sqrt(2).
.include xtal.inc
.include top_env.inc
.include ../circuits/sawxo_top.sp
IAC XOUT XIN dc 0 ac 1
.param a_est = 0.2
.control
set num_threads=1
noise v(xin) IAC dec 20 3.3k 1meg
setplot noise2
let vn = onoise_total
let sig_t = sqrt(2)*vn/(2*3.14159265*32768*0.2)
let vn_uv = vn*1e6
let jit_ps = sig_t*1e12
echo "vn_xin_uv = $&vn_uv"
echo "period_jitter_ps = $&jit_ps"
.endc
.end
