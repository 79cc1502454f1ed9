pushing: frequency across VDD 0.55 to 0.70 V at load codes 0, 128 and 255
* At the run's process and temperature, the bench sets VDD itself to 0.55,
* 0.60, 0.65 and 0.70 V; scripts/zx_post.py pushing prints the largest
* spread of the zero-reactance frequency at any of the three codes.
.include xtal.inc
.include top_env.inc
.include ../circuits/sawxo_top.sp
* False operating points (design notes): ngspice at times stops at a false
* convergence of the whole circuit (XIN near 0 V, XOUT at VDD, nA of
* unbalanced current at XIN), which reads as loss. KLU makes it rarer; where
* Re Z at mid-sweep still reads as loss, the sweep is redone with IKICK at
* +1, -1, +2, -2 fA; op_retries counts the redone sweeps and op_false_sweeps
* those that still read as loss.
.options klu
IAC XOUT XIN dc 0 ac 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let nretry = 0
let nfalse = 0
let kk = 0
let kick = 0
let vh = @vvddh[dc]
foreach mv 550 600 650 700
  let vv = $mv/1000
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
    let kk = 0
    while real(v(xin)[4] - v(xout)[4]) gt 0 & kk lt 4
      let kk = kk + 1
      let kick = (2*(kk - 2*floor(kk/2)) - 1)*floor((kk + 1)/2)*1e-15
      alter ikick dc = kick
      destroy all
      ac lin 9 32764 32776
    end
    alter ikick dc = 0
    let nretry = nretry + kk
    let nfalse = nfalse + (real(v(xin)[4] - v(xout)[4]) gt 0)
    let zre = real(v(xin)-v(xout))
    let zim = imag(v(xin)-v(xout))
    set fname = "z_c{$code}_v{$mv}.txt"
    wrdata $fname zre zim
    destroy all
  end
end
echo "op_retries = $&nretry"
echo "op_false_sweeps = $&nfalse"
.endc
.end
