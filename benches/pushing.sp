pushing: frequency across VDD 0.55 to 0.70 V at load codes 0, 128 and 255
* At the run's process and temperature, the bench sets VDD itself to 0.55,
* 0.60, 0.65 and 0.70 V; scripts/zx_post.py pushing prints the largest
* spread of the zero-reactance frequency at any of the three codes.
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
let nfalse = 0
let vh = @vvddh[dc]
foreach mv 550 600 650 700
  let vv = $mv/1000
  * operating point by continuation in the supply: a DC sweep of VDD from
  * 0.3 V (each step starts from the last solution), its end point written
  * by wrnodev and sourced back as .nodeset lines (benches/seed_op.sh)
  dc vvdd 0.3 $&vv 0.01
  wrnodev dcsol.txt
  shell sh $ROOT/benches/seed_op.sh run.sp dcsol.txt seeded.sp
  source seeded.sp
  destroy all
  alter vvdd dc = vv
  foreach code 0 128 255
    let c = $code
    let k = 0
    while k < 8
      let bit = floor(c/2^k) - 2*floor(c/2^(k+1))
      let v = bit*vh
      set src = "vl{$&k}"
      alter $src dc = v
      let k = k + 1
    end
    ac lin 9 32764 32776
    let nfalse = nfalse + (real(v(xin)[4] - v(xout)[4]) gt 0)
    let zre = real(v(xin)-v(xout))
    let zim = imag(v(xin)-v(xout))
    set fname = "z_c{$code}_v{$mv}.txt"
    wrdata $fname zre zim
    destroy all
  end
end
echo "op_false_sweeps = $&nfalse"
.endc
.end
