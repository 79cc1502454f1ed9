duty bench: squarer and level shifter at the minimum crystal amplitude
* The squarer's input node stands for XIN at load code 0: the load bank's
* fixed cap_cmim (9.8 pF) plus 1.8 pF of pin and wire (stated estimate). A
* sine current into that capacitance gives 50 mV peak at the node:
* 2 pi 32768 Hz x 11.6 pF x 50 mV = 0.119 uA; the source is ideal (infinite
* impedance). RB (1 GOhm, the feedback pseudo-resistor's stand-in) holds the
* node at VDD - 0.25 V. CLK_OUT drives 20 fF (next stage and wire, stated
* estimate). Leaf cells come from the sign-off header.
* Figures: duty_pct (CLK_OUT high time over period at VDDH/2, 6 periods after
* 120 settling cycles: the squarer's duty servo, 0.25-0.45 nA from IBIAS,
* settles with a time constant of ~4-5 crystal cycles at every corner),
* ain_mv (node amplitude, half of peak to peak over the
* same window), isq_na (squarer, from VDD), ils_na (level shifter, from VDDH),
* ilsv_na (level shifter's input inverter, from VDD), all averaged over the
* same whole periods.
.param fxo=32768 ain=50m cnode={9.8p+1.8p}
.param ipk={2*3.14159265*fxo*cnode*ain}
VDD VDD 0 {vdd}
VDDS VDDS 0 {vdd}
VDDH VDDH 0 {vddh}
* crystal node at code 0
XCN XIN 0 cap_cmim w=80.75u l=80.75u
CPIN XIN 0 1.8p
VBIAS NB 0 {vdd-0.25}
RB NB XIN 1G
IXO 0 XIN SIN(0 {ipk} {fxo})
* IBIAS: the bias DAC's 50 nA (code 8, ideal sink) drawn through a PMOS
* diode sized as the OTA's M0 (2 x 1u/2u), its body 0.19 V below VDD as the
* OTA's VCM holds M0's (the OTA header's VSB, 0.18-0.20 V); its own supply
* VDDB, so that isq counts only the squarer
VDDB VDDB 0 {vdd}
VVCM VCM VDDB -0.19
XM0 IBIAS IBIAS VDDB VCM sg13_lv_pmos w=2u l=2u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
IBS IBIAS 0 50n
XSQ XIN SQ IBIAS VDDS 0 sawxo_squarer
* wire estimate: squarer to level shifter, as in the top level
CWSQ SQ 0 5f
XLS SQ CLK_OUT VDD VDDH 0 sawxo_lshift
CL CLK_OUT 0 20f
.control
set num_threads=1
save v(XIN) v(CLK_OUT) v(VDDH) i(VDD) i(VDDS) i(VDDH)
let per = 1/32768
let tstop = 127*per
tran 20n $&tstop 0 100n
let vh = v(vddh)[0]/2
let t0 = 120*per
meas tran tr1 WHEN v(clk_out)=$&vh RISE=1 FROM=$&t0
meas tran tr7 WHEN v(clk_out)=$&vh RISE=7 FROM=$&t0
meas tran tf1 WHEN v(clk_out)=$&vh FALL=1 FROM=$&tr1
meas tran tf2 WHEN v(clk_out)=$&vh FALL=2 FROM=$&tr1
meas tran tf3 WHEN v(clk_out)=$&vh FALL=3 FROM=$&tr1
meas tran tf4 WHEN v(clk_out)=$&vh FALL=4 FROM=$&tr1
meas tran tf5 WHEN v(clk_out)=$&vh FALL=5 FROM=$&tr1
meas tran tf6 WHEN v(clk_out)=$&vh FALL=6 FROM=$&tr1
meas tran tr2 WHEN v(clk_out)=$&vh RISE=2 FROM=$&t0
meas tran tr3 WHEN v(clk_out)=$&vh RISE=3 FROM=$&t0
meas tran tr4 WHEN v(clk_out)=$&vh RISE=4 FROM=$&t0
meas tran tr5 WHEN v(clk_out)=$&vh RISE=5 FROM=$&t0
meas tran tr6 WHEN v(clk_out)=$&vh RISE=6 FROM=$&t0
let thigh = (tf1-tr1)+(tf2-tr2)+(tf3-tr3)+(tf4-tr4)+(tf5-tr5)+(tf6-tr6)
let duty = 100*thigh/(tr7-tr1)
meas tran vmax MAX v(xin) FROM=$&tr1 TO=$&tr7
meas tran vmin MIN v(xin) FROM=$&tr1 TO=$&tr7
meas tran isq AVG i(vdds) FROM=$&tr1 TO=$&tr7
meas tran ils AVG i(vddh) FROM=$&tr1 TO=$&tr7
meas tran ilsv AVG i(vdd) FROM=$&tr1 TO=$&tr7
let ainmv = 1000*(vmax-vmin)/2
let isqna = -1e9*isq
let ilsna = -1e9*ils
let ilsvna = -1e9*ilsv
let perus = 1e6*(tr7-tr1)/6
echo "duty_pct = $&duty"
echo "ain_mv = $&ainmv"
echo "isq_na = $&isqna"
echo "ils_na = $&ilsna"
echo "ilsv_na = $&ilsvna"
echo "period_us = $&perus"
.endc
.end
