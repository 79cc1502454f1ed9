zsweep: impedance at the crystal pins for all 256 load codes, bias code 8
* Bench loadcode (scripts/zx_post.py loadcode); the rneg bench
* (benches/rneg.sp) sweeps the same way at the codes it needs. The
* crystal's motional arm is left out. Each sweep: 9 points from 32764 to
* 32776 Hz (-122 to +244 ppm) of the whole sustaining circuit (OTA, RFB,
* both banks, squarer input, C0, pin parasitics).
* Codes 0 and 1, 2, 4 ... 128 (each bit alone): the floating Z (1 A between
* XOUT and XIN) and the two-port's Z matrix (1 A into XIN, then into XOUT,
* both to ground). Each bit is a shunt branch at its pin whose operating
* point follows its own code line alone (the banks meet the rest through
* capacitors), so the Y matrix at any code is Y(0) plus the sum of
* Y(2^k) - Y(0) over its bits; scripts/zx_post.py builds the 256 codes so,
* finds each zero of Im(Z_motional + Z), and the frequency at codes 0, 128
* and 255 with the gm cut to its critical value. Codes 85, 127, 170 and 254
* and both codes of each carry into bits 5 to 7 (31/32, 63/64, 95/96,
* 127/128, 159/160, 191/192, 223/224): the floating Z alone, to which the
* built codes are held (compose_err_max_ppm); the carries' own steps, each
* code simulated whole at its own operating point, give carry_step_min_ppm
* (a carry swaps the off plates' holders of several bits for one bit's, so
* their conductance moves most there). 41 operating points in place of 256.
.include xtal.inc
.include top_env.inc
.include ../circuits/sawxo_top.sp
* Operating point: no kick or retry (design review L1: every node is held
* by a bias-defined element), reached by continuation in the supply (in the
* control block); op_false_sweeps counts the
* sweeps whose Re Z at mid-sweep reads as loss, the sign of a false
* convergence (XIN near 0 V, XOUT at a rail).
IAC XOUT XIN dc 0 ac 1
IA1 0 XIN dc 0 ac 0
IA2 0 XOUT dc 0 ac 0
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
let nfalse = 0
let vh = @vvddh[dc]
compose clist values 0 1 2 4 8 16 32 64 128 85 127 170 254 31 63 95 96 159 160 191 192 223 224
let n = 0
while n < 23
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
  set fname = "z_c{$&code}.txt"
  wrdata $fname zre zim
  destroy all
  if n < 9
    alter iac acmag = 0
    alter ia1 acmag = 1
    ac lin 9 32764 32776
    let z11re = real(v(xin))
    let z11im = imag(v(xin))
    let z21re = real(v(xout))
    let z21im = imag(v(xout))
    set fname = "zm1_c{$&code}.txt"
    wrdata $fname z11re z11im z21re z21im
    destroy all
    alter ia1 acmag = 0
    alter ia2 acmag = 1
    ac lin 9 32764 32776
    let z12re = real(v(xin))
    let z12im = imag(v(xin))
    let z22re = real(v(xout))
    let z22im = imag(v(xout))
    set fname = "zm2_c{$&code}.txt"
    wrdata $fname z12re z12im z22re z22im
    destroy all
    alter ia2 acmag = 0
    alter iac acmag = 1
  end
  let n = n + 1
end
echo "op_false_sweeps = $&nfalse"
.endc
.end
