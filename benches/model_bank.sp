model_bank: both load banks of sawxo_top at the pins' DC level, code 0 and each bit alone
* Model bench (scripts/model_bench.py). bank_op.inc, written by the script
* from the sustain deck's operating point, gives v_xin, v_xout (each pin's
* DC level) and v_ibias (the OTA's bias net, which biases the banks' off-plate
* holders). Each bank's PAD is driven by its own source at its pin's level
* with 1 V AC: its admittance is the current into PAD, -i(VPn). The code
* lines come from {vddh} sources through 1 kOhm, as in benches/top_env.inc.
* Per code (0, 1, 2 ... 128) bank_cCODE.txt holds, around 32.768 kHz, each
* bank's admittance and, for every bit K, the voltage across its capacitor
* over the PAD voltage, a = 1 - v(B_K)/v(PAD) (B_K: the bit's switched
* node): a bit's own admittance is jwC_K a, so on and off separate as in the
* bank bench (jwC_K = (Y(2^K) - Y(0)) / (a_on - a_off)).
.include bank_op.inc
VDD VDD 0 {vdd}
* code-line level, read by the control block
VVH VH 0 {vddh}
VIB IBIAS 0 {v_ibias}
VP1 P1 0 dc {v_xin} ac 1
VP2 P2 0 dc {v_xout} ac 1
XBK1 P1 LOAD0 LOAD1 LOAD2 LOAD3 LOAD4 LOAD5 LOAD6 LOAD7 IBIAS VDD 0 sawxo_load_bank
XBK2 P2 LOAD0 LOAD1 LOAD2 LOAD3 LOAD4 LOAD5 LOAD6 LOAD7 IBIAS VDD 0 sawxo_load_bank
VL0 L0S 0 0
VL1 L1S 0 0
VL2 L2S 0 0
VL3 L3S 0 0
VL4 L4S 0 0
VL5 L5S 0 0
VL6 L6S 0 0
VL7 L7S 0 0
RL0 L0S LOAD0 1k
RL1 L1S LOAD1 1k
RL2 L2S LOAD2 1k
RL3 L3S LOAD3 1k
RL4 L4S LOAD4 1k
RL5 L5S LOAD5 1k
RL6 L6S LOAD6 1k
RL7 L7S LOAD7 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let vh = @vvh[dc]
compose clist values 0 1 2 4 8 16 32 64 128
let n = 0
while n < 9
  let code = clist[n]
  let k = 0
  while k < 8
    let bit = floor(code/2^k) - 2*floor(code/2^(k+1))
    let v = bit*vh
    set src = "vl{$&k}"
    alter $src dc = v
    let k = k + 1
  end
  ac lin 3 32767 32769
  let y1re = real(-i(vp1))
  let y1im = imag(-i(vp1))
  let y2re = real(-i(vp2))
  let y2im = imag(-i(vp2))
  let a10re = real(1 - v(xbk1.b0)/v(p1))
  let a10im = imag(1 - v(xbk1.b0)/v(p1))
  let a11re = real(1 - v(xbk1.b1)/v(p1))
  let a11im = imag(1 - v(xbk1.b1)/v(p1))
  let a12re = real(1 - v(xbk1.b2)/v(p1))
  let a12im = imag(1 - v(xbk1.b2)/v(p1))
  let a13re = real(1 - v(xbk1.b3)/v(p1))
  let a13im = imag(1 - v(xbk1.b3)/v(p1))
  let a14re = real(1 - v(xbk1.b4)/v(p1))
  let a14im = imag(1 - v(xbk1.b4)/v(p1))
  let a15re = real(1 - v(xbk1.b5)/v(p1))
  let a15im = imag(1 - v(xbk1.b5)/v(p1))
  let a16re = real(1 - v(xbk1.b6)/v(p1))
  let a16im = imag(1 - v(xbk1.b6)/v(p1))
  let a17re = real(1 - v(xbk1.b7)/v(p1))
  let a17im = imag(1 - v(xbk1.b7)/v(p1))
  let a20re = real(1 - v(xbk2.b0)/v(p2))
  let a20im = imag(1 - v(xbk2.b0)/v(p2))
  let a21re = real(1 - v(xbk2.b1)/v(p2))
  let a21im = imag(1 - v(xbk2.b1)/v(p2))
  let a22re = real(1 - v(xbk2.b2)/v(p2))
  let a22im = imag(1 - v(xbk2.b2)/v(p2))
  let a23re = real(1 - v(xbk2.b3)/v(p2))
  let a23im = imag(1 - v(xbk2.b3)/v(p2))
  let a24re = real(1 - v(xbk2.b4)/v(p2))
  let a24im = imag(1 - v(xbk2.b4)/v(p2))
  let a25re = real(1 - v(xbk2.b5)/v(p2))
  let a25im = imag(1 - v(xbk2.b5)/v(p2))
  let a26re = real(1 - v(xbk2.b6)/v(p2))
  let a26im = imag(1 - v(xbk2.b6)/v(p2))
  let a27re = real(1 - v(xbk2.b7)/v(p2))
  let a27im = imag(1 - v(xbk2.b7)/v(p2))
  set fname = "bank_c{$&code}.txt"
  wrdata $fname y1re y1im y2re y2im a10re a10im a11re a11im a12re a12im a13re a13im a14re a14im a15re a15im a16re a16im a17re a17im a20re a20im a21re a21im a22re a22im a23re a23im a24re a24im a25re a25im a26re a26im a27re a27im
  destroy all
  let n = n + 1
end
.endc
.end
