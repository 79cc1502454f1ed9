model_ref: the whole circuit's impedance at the crystal pins at codes 0, 255 and each bit alone
* Model bench (scripts/model_bench.py): the transistors' reference for the
* real-number model. As the loadcode bench (benches/zsweep.sp): the whole
* sustaining circuit (OTA, RFB, limiter, both banks, squarer input, C0, pin
* parasitics), the crystal's motional arm left out, operating point by
* continuation in the supply; per code a 9-point AC sweep from 32764 to
* 32776 Hz (-122 to +244 ppm) of the floating Z (1 A from XOUT into XIN),
* written to ref_cCODE.txt (columns frequency zre zim). The script finds
* each zero of Im(Z_motional + Z) (scripts/xomeas.py, zero_reactance). At
* codes 0 and 255 also the Z matrix (1 A into XIN, then into XOUT, both to
* ground: ref_zm1_cCODE.txt, ref_zm2_cCODE.txt), from which the script finds
* the frequency with the gm cut to its critical value
* (xomeas.zero_reactance_critical), held to the model's.
* op_false_sweeps counts the sweeps whose Re Z at mid-sweep reads as loss
* (a false operating point).
.include xtal.inc
.include top_env.inc
.include ../circuits/sawxo_top.sp
IAC XOUT XIN dc 0 ac 1
IA1 0 XIN dc 0 ac 0
IA2 0 XOUT dc 0 ac 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let vend = @vvdd[dc]
dc vvdd 0.3 $&vend 0.01
wrnodev ref_dcsol.txt
shell sh $ROOT/benches/seed_op.sh model_ref.sp ref_dcsol.txt ref_seeded.sp
source ref_seeded.sp
destroy all
let nfalse = 0
let vh = @vvddh[dc]
compose clist values 0 1 2 4 8 16 32 64 128 255
let n = 0
while n < 10
  let code = clist[n]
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
  set fname = "ref_c{$&code}.txt"
  wrdata $fname zre zim
  destroy all
  if (code = 0) | (code = 255)
    alter iac acmag = 0
    alter ia1 acmag = 1
    ac lin 9 32764 32776
    let z11re = real(v(xin))
    let z11im = imag(v(xin))
    let z21re = real(v(xout))
    let z21im = imag(v(xout))
    set fname = "ref_zm1_c{$&code}.txt"
    wrdata $fname z11re z11im z21re z21im
    destroy all
    alter ia1 acmag = 0
    alter ia2 acmag = 1
    ac lin 9 32764 32776
    let z12re = real(v(xin))
    let z12im = imag(v(xin))
    let z22re = real(v(xout))
    let z22im = imag(v(xout))
    set fname = "ref_zm2_c{$&code}.txt"
    wrdata $fname z12re z12im z22re z22im
    destroy all
    alter ia2 acmag = 0
    alter iac acmag = 1
  end
  let n = n + 1
end
echo "$&nfalse" > ref_false.txt
.endc
.end
