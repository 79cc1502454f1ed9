sqstart bench: squarer and level shifter from supply-on
* VDD and VDDH ramp from 0 to their corner values in 10 us (ideal rails: a
* regulator's output, its impedance negligible at these currents). The
* crystal node is the duty bench's (load code 0: cap_cmim 9.8 pF + 1.8 pF pin
* and wire, stated estimate) with the 50 mV sine current present from t = 0
* (ideal current source, infinite impedance). Its bias source ramps with VDD
* to VDD - 0.25 V behind RB = 1 GOhm (the feedback pseudo-resistor's
* stand-in), so the node's DC creeps up over ~12 ms as XIN does on the chip.
* CLK_OUT drives 20 fF (next stage and wire, stated estimate).
* Writes sqstart_clk.txt (time, CLK_OUT, VDDH) for scripts/sqstart_post.py,
* which prints settle_cycles. 130 crystal cycles: the limit (100) plus the
* 10 following cycles the post script needs, and margin.
.param fxo=32768 ain=50m cnode={9.8p+1.8p}
.param ipk={2*3.14159265*fxo*cnode*ain}
VDD VDD 0 PWL(0 0 10u {vdd})
VDDH VDDH 0 PWL(0 0 10u {vddh})
XCN XIN 0 cap_cmim w=80.75u l=80.75u
CPIN XIN 0 1.8p
VBIAS NB 0 PWL(0 0 10u {vdd-0.25})
RB NB XIN 1G
IXO 0 XIN SIN(0 {ipk} {fxo})
* IBIAS: the bias DAC's 50 nA (code 8, ideal sink, ramped with the rails)
* drawn through a PMOS diode sized as the OTA's M0 (2 x 1u/2u), its body
* 0.19 V below VDD as the OTA's VCM holds M0's (the OTA header's VSB,
* 0.18-0.20 V)
VVCM VCM VDD -0.19
XM0 IBIAS IBIAS VDD VCM sg13_lv_pmos w=2u l=2u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
IBS IBIAS 0 PWL(0 0 10u 50n)
XSQ XIN SQ IBIAS VDD 0 sawxo_squarer
* wire estimate: squarer to level shifter, as in the top level
CWSQ SQ 0 5f
XLS SQ CLK_OUT VDD VDDH 0 sawxo_lshift
CL CLK_OUT 0 20f
.control
set num_threads=1
save v(CLK_OUT) v(VDDH)
let tstop = 130/32768
tran 20n $&tstop 0 100n
set wr_singlescale
set wr_vecnames
wrdata sqstart_clk.txt v(clk_out) v(vddh)
let tend_cycles = tstop*32768
echo "sqstart_cycles_run = $&tend_cycles"
.endc
.end
