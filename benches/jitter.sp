jitter: period jitter estimated from .noise (stretch row; an estimate)
* ngspice has no periodic noise analysis and its devices are silent in a
* transient, so the period jitter is an estimate from the small-signal noise
* at the operating point (design review L6), load code 128, with the
* crystal's motional arm present:
*   sigma_T = sqrt(2) sqrt(vn_tank^2 + vn_sq^2) / (2 pi f A)
* vn_tank: the tank-filtered noise at XIN, integrated over 32768 +- 200 Hz
*   (0.1 Hz steps). The linear circuit at the operating point holds the
*   small-signal gm, so the tank's net resistance is Rm - |Rneg| (about
*   -0.3 MOhm: a peak ~5 Hz wide); the integral of a peak does not depend on
*   the sign of its damping, so this reads the tank as if damped by that
*   net resistance. In the settled oscillation the net is near zero and the
*   noise near the carrier becomes phase noise (wander), which this does not
*   hold: the figure is an estimate of the cycle-to-cycle part.
* vn_sq: the noise at the squarer's decision node (OUT1, the first
*   inverter's output, from which the second inverter decides the edge)
*   over the squarer's own band, 3.3 kHz (f/10: slower noise moves both
*   crossings of a period alike) to 1 MHz, at 20 points a decade (too coarse
*   to hold the tank's 5 Hz peak, which vn_tank carries), referred to the
*   inverter's input G by its gain OUT1/G at 32.768 kHz, then to XIN by the
*   coupling cap's share of the swing, 0.85 (the squarer's header: Cc
*   against G's own capacitance, with the duty servo's corner far below
*   32.768 kHz). The small-signal gain OUT1/G at the idle operating point
*   is the first inverter's with its bounded load at the trip (~10-14);
*   while oscillating the inverter switches, so this refers the noise
*   through a lower gain than the edge sees and reads high. It holds the
*   squarer's own noise and the broadband noise of the sustaining circuit
*   at XIN.
* A = 0.158 V, the settled amplitude at XIN at tt (oscsettle bench, 158 mV),
*   so 2 pi f A is the slope at the crossing; two crossings bound one
*   period: sqrt(2).
.include xtal.inc
.include top_env.inc
.include ../circuits/sawxo_top.sp
XM XIN XOUT xtal_motional ppm=0 i0=0
IAC XOUT XIN dc 0 ac 1
.control
set num_threads=1
* operating point by continuation in the supply (benches/seed_op.sh)
let vend = @vvdd[dc]
dc vvdd 0.3 $&vend 0.01
wrnodev dcsol.txt
shell sh $ROOT/benches/seed_op.sh run.sp dcsol.txt seeded.sp
source seeded.sp
destroy all
* the first inverter's gain OUT1/G at 32.768 kHz
ac lin 1 32768 32768
let a_sq = mag(v(xdut.xsq.out1)/v(xdut.xsq.g))
set asq = $&a_sq
destroy all
* tank-filtered noise at XIN, 32568 to 32968 Hz
noise v(xin) IAC lin 4001 32568 32968
* ngspice's own integral (onoise_total) reads nan over this linear sweep;
* the band is integrated here: mean spectral power times the 400 Hz band
setplot noise1
let vn_tank = sqrt(mean(onoise_spectrum^2)*400)
set vnt = $&vn_tank
destroy all
* decision-node noise over the squarer's band, referred to XIN
noise v(xdut.xsq.out1) IAC dec 20 3.3k 1meg
setplot noise2
let vn_out1 = onoise_total
let vn_sq = vn_out1/$asq/0.85
let vn_tank = $vnt
let vn = sqrt(vn_tank^2 + vn_sq^2)
let inv_gain_db = 20*log10($asq)
let sig_t = sqrt(2)*vn/(2*3.14159265*32768*0.158)
let vn_tank_uv = vn_tank*1e6
let vn_sq_uv = vn_sq*1e6
let jit_ps = sig_t*1e12
echo "inv_gain_db = $&inv_gain_db"
echo "vn_tank_uv = $&vn_tank_uv"
echo "vn_sq_uv = $&vn_sq_uv"
echo "period_jitter_ps = $&jit_ps"
.endc
.end
