model_sustain: the sustaining two-port of sawxo_top without its load banks, bias code 8
* Model bench (scripts/model_bench.py), which writes the two files that
* this deck includes from the run's folder:
*   sustain_top.sp  circuits/sawxo_top.sp without its two load banks and
*                   without the pins' wire estimates CWXIN, CWXOUT (the
*                   model holds those apart): OTA, RFB, limiter, squarer
*                   input, with the bias DAC and level shifter that bias them
*   sustain_env.inc benches/top_env.inc without the crystal's shunt part
*                   XSH (C0, pin to pin and pin capacitances: also held
*                   apart in the model); the load-code lines load nothing
* Operating point by continuation in the supply (benches/seed_op.sh), as in
* the loadcode bench. Writes sustain_op.txt (v(XIN), v(XOUT) and the OTA's
* bias net at the operating point, read by the bank deck) and the two-port's
* Z matrix around 32.768 kHz: sustain_z1.txt (1 A into XIN),
* sustain_z2.txt (1 A into XOUT), both to ground.
.include sustain_env.inc
.include sustain_top.sp
IA1 0 XIN dc 0 ac 1
IA2 0 XOUT dc 0 ac 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let vend = @vvdd[dc]
dc vvdd 0.3 $&vend 0.01
wrnodev sustain_dcsol.txt
shell sh $ROOT/benches/seed_op.sh model_sustain.sp sustain_dcsol.txt sustain_seeded.sp
source sustain_seeded.sp
destroy all
op
let op_xin = v(xin)
let op_xout = v(xout)
let op_ibias = v(xdut.ibias)
echo "sustain_op $&op_xin $&op_xout $&op_ibias" > sustain_op.txt
destroy all
ac lin 3 32767 32769
let z11re = real(v(xin))
let z11im = imag(v(xin))
let z21re = real(v(xout))
let z21im = imag(v(xout))
wrdata sustain_z1.txt z11re z11im z21re z21im
destroy all
alter ia1 acmag = 0
alter ia2 acmag = 1
ac lin 3 32767 32769
let z12re = real(v(xin))
let z12im = imag(v(xin))
let z22re = real(v(xout))
let z22im = imag(v(xout))
wrdata sustain_z2.txt z12re z12im z22re z22im
.endc
.end
