zsweep: impedance at the crystal pins for every load code, bias code 8
* Rows rneg (scripts/zx_post.py rneg) and loadcode (scripts/zx_post.py
* loadcode) read the same sweeps. The crystal's motional arm is left out; a
* 1 A AC current between XOUT and XIN gives Z = V(XIN) - V(XOUT) of the whole
* sustaining circuit (OTA, RFB, both banks, squarer input, C0, pin parasitics).
* Each code: 9 points from 32764 to 32776 Hz (-122 to +244 ppm); the post
* script fits Z and finds the zero of Im(Z_motional + Z).
.include xtal.inc
.include top_env.inc
.include ../circuits/sawxo_top.sp
IAC XOUT XIN dc 0 ac 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let vh = @vvddh[dc]
let code = 0
while code < 256
  let k = 0
  while k < 8
    let bit = floor(code/2^k) - 2*floor(code/2^(k+1))
    let v = bit*vh
    set src = "vl{$&k}"
    alter $src dc = v
    let k = k + 1
  end
  ac lin 9 32764 32776
  let zre = real(v(xin)-v(xout))
  let zim = imag(v(xin)-v(xout))
  set fname = "z_c{$&code}.txt"
  wrdata $fname zre zim
  destroy all
  let code = code + 1
end
.endc
.end
