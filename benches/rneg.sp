rneg: negative resistance at the worst load code that trims a -20..+20 ppm crystal, bias code 8
* Rows rneg and rneg_mismatch (scripts/zx_post.py rneg). Rneg falls as the
* load grows, so the worst of the codes whose frequency with the nominal
* crystal lies in [-20, +20] ppm is the highest code at or above -20 ppm.
* Sweeps as benches/zsweep.sp (1 A AC between XOUT and XIN, 9 points from
* 32764 to 32776 Hz), at codes 0 and 255 and then a bisection for the last
* code at or above -20 ppm: 10 sweeps in place of 256. The deck steers the
* bisection by a linear zero of Im(Z_motional + Z) between sweep points with
* the bench crystal's Lm and Cm typed in (benches/xtal.inc); the post script
* finds every frequency again with the fitted zero and fails unless the
* sweeps hold a code at or above -20 ppm whose next code lies below it.
.include xtal.inc
.include top_env.inc
.include ../circuits/sawxo_top.sp
* Operating point: no kick or retry (design review L1: every node is held
* by a bias-defined element), reached by continuation in the supply (in the
* control block); op_false_sweeps counts the
* sweeps whose Re Z at mid-sweep reads as loss, the sign of a false
* convergence (XIN near 0 V, XOUT at a rail).
IAC XOUT XIN dc 0 ac 1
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
op
let oo = abs(v(xin) - v(xout))*1000
echo "op_offset_mv = $&oo"
destroy all
let nfalse = 0
let vh = @vvddh[dc]
let lm = 9438.89
let cm = 2.5e-15
let lo = 0
let hi = 255
let code = 0
let ppm = 0
let step = 0
* step 0: code 0; step 1: code 255; then bisection of [lo, hi]
while step < 11
  if step = 1
    let code = 255
  end
  if step > 1
    if hi - lo < 2
      break
    end
    let code = floor((lo + hi)/2)
  end
  let k = 0
  while k < 8
    let bit = floor(code/2^k) - 2*floor(code/2^(k+1))
    let v = bit*vh
    set src = "vl{$&k}"
    alter $src dc = v
    let k = k + 1
  end
  ac lin 9 32764 32776
  let nfalse = nfalse + (real(v(xin)[4] - v(xout)[4]) gt 0)
  let zre = real(v(xin)-v(xout))
  let zim = imag(v(xin)-v(xout))
  set fname = "z_c{$&code}.txt"
  wrdata $fname zre zim
  * steering only: the linear zero of the total reactance
  let fr = real(frequency)
  let w = 2*3.14159265358979*fr
  let gx = w*lm - 1/(w*cm) + zim
  let ppm = 1000
  if gx[0] gt 0
    let ppm = -1000
  end
  let i = 0
  while i < 8
    if gx[i] le 0 & gx[i+1] gt 0
      let f0 = fr[i] - gx[i]*(fr[i+1] - fr[i])/(gx[i+1] - gx[i])
      let ppm = (f0/32768 - 1)*1e6
    end
    let i = i + 1
  end
  echo "code $&code: about $&ppm ppm"
  if step > 1
    if ppm ge -20
      let lo = code
    else
      let hi = code
    end
  end
  if step = 1 & ppm ge -20
    let lo = 255
    let hi = 255
  end
  destroy all
  let step = step + 1
end
echo "op_false_sweeps = $&nfalse"
.endc
.end
