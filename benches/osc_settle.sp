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
* 50..400 mV narrow a factor of 8 to 8^(1/32) = 1.067 (the amplitude
* limiter sawxo_alim sets 100-250 mV at this load code, 128; at ff_hot the
* low load codes settle below 100 mV). The bracket must
* have seen both a growing and a decaying run (bracket_found = 1), else the
* settled amplitude lies outside it and the row fails.
* Each run's operating point is checked: |XIN - XOUT| at t = 0 (the RFB
* holds them within mV); op_offset_max_mv is the worst over the six runs.
* Final run: 120 cycles from sqrt(lo hi); scripts/osc_post.py reads
* osc_wave.txt: idd_ua and the envelope over the last 20 cycles.
* Trapezoidal integration (no numerical damping of the envelope), fixed
* maximum step T/100 in the trials (their growth is an envelope ratio,
* which the step's phase error does not touch) and in the final run, whose
* figures (supply current, amplitude, DC balance, CLK_OUT duty) are means
* and amplitudes, not a frequency (the step's phase error shows only in the
* printed f_tran_ppm, which no row reads; the osc bench keeps T/200 for its
* clock rows). Cost: 5 x 60 x 100 + 120 x 100 = 42,000 steps (with the
* final run at T/200, 54,000 steps took 17 minutes a run in CI).
.include xtal.inc
.include top_env.inc
.include ../circuits/sawxo_top.sp
* Operating points: no kick or retry (design review L1), reached by
* continuation in the supply; op_offset_max_mv shows a false convergence.
.param a_set = 0.2
.param c_node = 17.9p
.param i_start = {a_set*2*3.14159265*32768*c_node}
XM XIN XOUT xtal_motional ppm=0 i0={i_start}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* operating point by continuation in the supply: a DC sweep of VDD from
* 0.3 V (each step starts from the last solution), its end point written
* by wrnodev and sourced back as .nodeset lines (benches/seed_op.sh)
let vend = @vvdd[dc]
dc vvdd 0.3 $&vend 0.01
wrnodev dcsol.txt
shell sh $ROOT/benches/seed_op.sh run.sp dcsol.txt seeded.sp
source seeded.sp
destroy all
let lo = 0.05
let hi = 0.4
let ngrow = 0
let ndecay = 0
let offmax = 0
let k = 0
while k < 5
  let a = sqrt(lo*hi)
  alterparam a_set = $&a
  reset
  save @l.xm.lm[i] xin xout
  tran 0.3u 1.83105m 0 0.3u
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
tran 0.3u 3.66211m 0 0.3u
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
