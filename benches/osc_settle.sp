oscsettle: supply current at the settled amplitude, bias code 8, load code 128
* Own rows idd_settled (idd_ua) and settle_bracket (bracket_found); second
* review of the plan, case S3. The osc bench starts the motional current
* below the settled amplitude (startup row) and runs 200 cycles, far shorter
* than the envelope's time constant (some 2,000 cycles at typical), so its
* idd is read at part of the settled amplitude, while the OTA's mean
* current rises with the swing at its body. Here the start is bracketed
* between a growing and a decaying envelope, and idd is read in a run
* started at the bracket's middle.
* Bracket: a_set is the XIN amplitude that the start current gives the node
* (i0 = a_set w c_node, as in benches/osc.sp). Each trial runs 60 cycles;
* the motional current's peak-to-peak over cycles 50-60 above that over
* cycles 20-30 (the first 20 let the nodes and the XOUT level settle) means
* the start lies below the settled amplitude. Five geometric bisections of
* 100..800 mV narrow a factor of 8 to 8^(1/32) = 1.067. (The amplitude is
* not regulated yet: XOUT clips at the rails and XIN settles near 0.4 V
* peak at tt.) The bracket must
* have seen both a growing and a decaying run (bracket_found = 1), else the
* settled amplitude lies outside it and the row fails.
* Each run's operating point is checked: |XIN - XOUT| at t = 0 (the RFB
* holds them within mV); op_offset_max_mv is the worst over the six runs.
* Final run: 120 cycles from sqrt(lo hi); scripts/osc_post.py reads
* osc_wave.txt: idd_ua and the envelope over the last 20 cycles.
* Trapezoidal integration, fixed maximum step T/200, as in benches/osc.sp.
* Cost: 5 x 60 + 120 = 420 crystal cycles, about twice the osc bench.
.include xtal.inc
.include top_env.inc
.include ../circuits/sawxo_top.sp
* False operating points (design notes): ngspice at times stops at a false
* convergence of the whole circuit (XIN near 0 V, XOUT at VDD, nA of
* unbalanced current at XIN). KLU makes it rarer; where a run's operating
* point has |XIN - XOUT| > 50 mV it is redone with IKICK at +1, -1, +2,
* -2 fA (a trial in full, the final run after a 0.3 us check); op_retries
* counts the redone runs.
.options klu
.param a_set = 0.1
.param c_node = 17.9p
.param i_start = {a_set*2*3.14159265*32768*c_node}
XM XIN XOUT xtal_motional ppm=0 i0={i_start}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let lo = 0.1
let hi = 0.8
let ngrow = 0
let ndecay = 0
let offmax = 0
let nretry = 0
let kk = 0
let kick = 0
let k = 0
while k < 5
  let a = sqrt(lo*hi)
  alterparam a_set = $&a
  reset
  save @l.xm.lm[i] xin xout
  let kk = 0
  tran 0.15u 1.83105m 0 0.15u
  while abs(v(xin)[0] - v(xout)[0]) gt 0.05 & kk lt 4
    let kk = kk + 1
    let kick = (2*(kk - 2*floor(kk/2)) - 1)*floor((kk + 1)/2)*1e-15
    alter ikick dc = kick
    destroy all
    tran 0.15u 1.83105m 0 0.15u
  end
  let nretry = nretry + kk
  let ix = @l.xm.lm[i]
  let off = abs(v(xin)[0] - v(xout)[0])*1000
  if off > offmax
    let offmax = off
  end
  meas tran pp1 pp ix from=0.61035m to=0.91553m
  meas tran pp2 pp ix from=1.52588m to=1.83105m
  let g = pp2/pp1
  echo "trial $&k: start $&a V at XIN, growth $&g over 30 cycles"
  if g > 1
    let lo = a
    let ngrow = ngrow + 1
  else
    let hi = a
    let ndecay = ndecay + 1
  end
  destroy all
  let k = k + 1
end
let a = sqrt(lo*hi)
let am = a*1000
let bracket = (ngrow gt 0) & (ndecay gt 0)
echo "a_settled_mv = $&am"
echo "bracket_found = $&bracket"
alterparam a_set = $&a
reset
save @l.xm.lm[i] xin xout clk_out vddh vvdd#branch vvddh#branch
let kk = 0
tran 0.15u 0.3u 0 0.15u
while abs(v(xin)[0] - v(xout)[0]) gt 0.05 & kk lt 4
  let kk = kk + 1
  let kick = (2*(kk - 2*floor(kk/2)) - 1)*floor((kk + 1)/2)*1e-15
  alter ikick dc = kick
  destroy all
  tran 0.15u 0.3u 0 0.15u
end
let nretry = nretry + kk
echo "op_retries = $&nretry"
destroy all
tran 0.15u 3.66211m 0 0.15u
let ix = @l.xm.lm[i]
let clk = v(clk_out)
let ivdd = -i(vvdd)
let ivddh = -i(vvddh)
let off = abs(v(xin)[0] - v(xout)[0])*1000
if off > offmax
  let offmax = off
end
echo "op_offset_max_mv = $&offmax"
wrdata osc_wave.txt ix xin xout clk vddh ivdd ivddh
.endc
.end
