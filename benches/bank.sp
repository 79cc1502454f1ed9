sawxo_load_bank block bench: C and G seen at PAD per bit, on and off, at 32.768 kHz
* One bank. PAD is biased at VDD - 0.25 V (the crystal node's DC level)
* through a 1 TOhm bench resistor; a 1 A AC current source into PAD gives the
* bank's admittance as Y = 1/v(PAD) - 1/RB. The code lines come from {vddh}
* sources through 1 kOhm (a core-rail CMOS driver).
* The on switch's series resistance: Ron = G_on/(wC_on)^2.
* Per bit K, with a = 1 - v(B_K)/v(PAD) the share of the PAD voltage across the
* bit's capacitors (B_K: the bit's switched node inside the bank),
* Y(code 2^K) - Y(code 0) = jwC_K (a_on - a_off), so jwC_K = dY/(a_on - a_off),
* and the bit's own admittance is jwC_K a_on when on, jwC_K a_off when off.
.include ../circuits/sawxo_top.sp
.param vpad = {vdd - 0.25}
VDD VDD 0 {vdd}
* code-line level, read by the control block
VVH VH 0 {vddh}
RVH VH 0 1Meg
VPB PB 0 {vpad}
RB PB PAD 1T
IAC 0 PAD DC 0 AC 1
* IBIAS: the OTA's bias net, fixture: a copy of the OTA's M0 diode (2 x 1u/2u)
* carrying the DAC's 50 nA (bench sink with 1 GOhm, as in the OTA bench), on
* its own supply so that the bank's leakage is read from VDD alone
VDDF VDDF 0 {vdd}
XMB0 IBIAS IBIAS VDDF VDDF sg13_lv_pmos w=2u l=2u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
IB IBIAS 0 50n
RIB IBIAS 0 1G
XBANK PAD L0 L1 L2 L3 L4 L5 L6 L7 IBIAS VDD 0 sawxo_load_bank
VL0 L0S 0 0
RL0 L0S L0 1k
VL1 L1S 0 0
RL1 L1S L1 1k
VL2 L2S 0 0
RL2 L2S L2 1k
VL3 L3S 0 0
RL3 L3S L3 1k
VL4 L4S 0 0
RL4 L4S L4 1k
VL5 L5S 0 0
RL5 L5S L5 1k
VL6 L6S 0 0
RL6 L6S L6 1k
VL7 L7S 0 0
RL7 L7S L7 1k
.control
set num_threads=1
* code 0: operating point (leakage, code level) and admittance (plot ac1)
op
let vhv = v(vh)
set vhs = "$&vhv"
let lk = abs(i(VDD))*1e9
set leak0 = "$&lk"
ac lin 1 32768 32768
* each bit alone on: plots ac2 .. ac9
foreach b 0 1 2 3 4 5 6 7
  alter VL$b dc = $vhs
  ac lin 1 32768 32768
  alter VL$b dc = 0
end
* code 255: operating point and admittance (plot ac10)
foreach b 0 1 2 3 4 5 6 7
  alter VL$b dc = $vhs
end
op
let lk = abs(i(VDD))*1e9
set leak255 = "$&lk"
ac lin 1 32768 32768
setplot ac10
let w = 2*pi*32768
let y0 = 1/ac1.v(pad) - 1e-12
let y255 = 1/ac10.v(pad) - 1e-12
let c0pf = imag(y0)/w*1e12
let c255pf = imag(y255)/w*1e12
let g0 = real(y0)*1e9
let g255 = real(y255)*1e9
echo "c_code0_pf = $&c0pf"
echo "c_code255_pf = $&c255pf"
echo "g_code0_gns = $&g0"
echo "g_code255_gns = $&g255"
let lomax = 0
* bit 0
let yk = 1/ac2.v(pad) - 1e-12
let aon = 1 - ac2.v(xbank.b0)/ac2.v(pad)
let aoff = 1 - ac1.v(xbank.b0)/ac1.v(pad)
let jwc = (yk - y0)/(aon - aoff)
let con = imag(jwc*aon)/w*1e15
let cof = imag(jwc*aoff)/w*1e15
let gon = real(jwc*aon)*1e9
let gof = real(jwc*aoff)*1e9
echo "bit0_on_ff = $&con"
echo "bit0_off_ff = $&cof"
echo "bit0_on_gns = $&gon"
echo "bit0_off_gns = $&gof"
let ron = gon*1e-9/(imag(jwc*aon)^2)/1e3
echo "bit0_ron_kohm = $&ron"
let lomax = max(lomax, cof)
* bit 1
let yk = 1/ac3.v(pad) - 1e-12
let aon = 1 - ac3.v(xbank.b1)/ac3.v(pad)
let aoff = 1 - ac1.v(xbank.b1)/ac1.v(pad)
let jwc = (yk - y0)/(aon - aoff)
let con = imag(jwc*aon)/w*1e15
let cof = imag(jwc*aoff)/w*1e15
let gon = real(jwc*aon)*1e9
let gof = real(jwc*aoff)*1e9
echo "bit1_on_ff = $&con"
echo "bit1_off_ff = $&cof"
echo "bit1_on_gns = $&gon"
echo "bit1_off_gns = $&gof"
let ron = gon*1e-9/(imag(jwc*aon)^2)/1e3
echo "bit1_ron_kohm = $&ron"
let lomax = max(lomax, cof)
* bit 2
let yk = 1/ac4.v(pad) - 1e-12
let aon = 1 - ac4.v(xbank.b2)/ac4.v(pad)
let aoff = 1 - ac1.v(xbank.b2)/ac1.v(pad)
let jwc = (yk - y0)/(aon - aoff)
let con = imag(jwc*aon)/w*1e15
let cof = imag(jwc*aoff)/w*1e15
let gon = real(jwc*aon)*1e9
let gof = real(jwc*aoff)*1e9
echo "bit2_on_ff = $&con"
echo "bit2_off_ff = $&cof"
echo "bit2_on_gns = $&gon"
echo "bit2_off_gns = $&gof"
let ron = gon*1e-9/(imag(jwc*aon)^2)/1e3
echo "bit2_ron_kohm = $&ron"
let lomax = max(lomax, cof)
* bit 3
let yk = 1/ac5.v(pad) - 1e-12
let aon = 1 - ac5.v(xbank.b3)/ac5.v(pad)
let aoff = 1 - ac1.v(xbank.b3)/ac1.v(pad)
let jwc = (yk - y0)/(aon - aoff)
let con = imag(jwc*aon)/w*1e15
let cof = imag(jwc*aoff)/w*1e15
let gon = real(jwc*aon)*1e9
let gof = real(jwc*aoff)*1e9
echo "bit3_on_ff = $&con"
echo "bit3_off_ff = $&cof"
echo "bit3_on_gns = $&gon"
echo "bit3_off_gns = $&gof"
let ron = gon*1e-9/(imag(jwc*aon)^2)/1e3
echo "bit3_ron_kohm = $&ron"
let lomax = max(lomax, cof)
* bit 4
let yk = 1/ac6.v(pad) - 1e-12
let aon = 1 - ac6.v(xbank.b4)/ac6.v(pad)
let aoff = 1 - ac1.v(xbank.b4)/ac1.v(pad)
let jwc = (yk - y0)/(aon - aoff)
let con = imag(jwc*aon)/w*1e15
let cof = imag(jwc*aoff)/w*1e15
let gon = real(jwc*aon)*1e9
let gof = real(jwc*aoff)*1e9
echo "bit4_on_ff = $&con"
echo "bit4_off_ff = $&cof"
echo "bit4_on_gns = $&gon"
echo "bit4_off_gns = $&gof"
let ron = gon*1e-9/(imag(jwc*aon)^2)/1e3
echo "bit4_ron_kohm = $&ron"
let lomax = max(lomax, cof)
* bit 5
let yk = 1/ac7.v(pad) - 1e-12
let aon = 1 - ac7.v(xbank.b5)/ac7.v(pad)
let aoff = 1 - ac1.v(xbank.b5)/ac1.v(pad)
let jwc = (yk - y0)/(aon - aoff)
let con = imag(jwc*aon)/w*1e15
let cof = imag(jwc*aoff)/w*1e15
let gon = real(jwc*aon)*1e9
let gof = real(jwc*aoff)*1e9
echo "bit5_on_ff = $&con"
echo "bit5_off_ff = $&cof"
echo "bit5_on_gns = $&gon"
echo "bit5_off_gns = $&gof"
let ron = gon*1e-9/(imag(jwc*aon)^2)/1e3
echo "bit5_ron_kohm = $&ron"
let lomax = max(lomax, cof)
* bit 6
let yk = 1/ac8.v(pad) - 1e-12
let aon = 1 - ac8.v(xbank.b6)/ac8.v(pad)
let aoff = 1 - ac1.v(xbank.b6)/ac1.v(pad)
let jwc = (yk - y0)/(aon - aoff)
let con = imag(jwc*aon)/w*1e15
let cof = imag(jwc*aoff)/w*1e15
let gon = real(jwc*aon)*1e9
let gof = real(jwc*aoff)*1e9
echo "bit6_on_ff = $&con"
echo "bit6_off_ff = $&cof"
echo "bit6_on_gns = $&gon"
echo "bit6_off_gns = $&gof"
let ron = gon*1e-9/(imag(jwc*aon)^2)/1e3
echo "bit6_ron_kohm = $&ron"
let lomax = max(lomax, cof)
* bit 7
let yk = 1/ac9.v(pad) - 1e-12
let aon = 1 - ac9.v(xbank.b7)/ac9.v(pad)
let aoff = 1 - ac1.v(xbank.b7)/ac1.v(pad)
let jwc = (yk - y0)/(aon - aoff)
let con = imag(jwc*aon)/w*1e15
let cof = imag(jwc*aoff)/w*1e15
let gon = real(jwc*aon)*1e9
let gof = real(jwc*aoff)*1e9
echo "bit7_on_ff = $&con"
echo "bit7_off_ff = $&cof"
echo "bit7_on_gns = $&gon"
echo "bit7_off_gns = $&gof"
let ron = gon*1e-9/(imag(jwc*aon)^2)/1e3
echo "bit7_ron_kohm = $&ron"
let lomax = max(lomax, cof)
echo "leftover_max_ff = $&lomax"
let lk0 = $leak0
let lk255 = $leak255
let leak = max(lk0, lk255)
echo "leak_code0_na = $&lk0"
echo "leak_code255_na = $&lk255"
echo "leak_na = $&leak"
.endc
.end
