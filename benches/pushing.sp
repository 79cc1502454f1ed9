pushing: frequency across VDD 0.55 to 0.70 V at load codes 0, 128 and 255
* At the run's process and temperature, the bench sets VDD itself to 0.55,
* 0.60, 0.65 and 0.70 V; scripts/zx_post.py pushing prints the largest
* spread of the zero-reactance frequency at any of the three codes.
.include xtal.inc
.include top_env.inc
.include ../circuits/sawxo_top.sp
IAC XOUT XIN dc 0 ac 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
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
    let zre = real(v(xin)-v(xout))
    let zim = imag(v(xin)-v(xout))
    set fname = "z_c{$code}_v{$mv}.txt"
    wrdata $fname zre zim
    destroy all
  end
end
.endc
.end
