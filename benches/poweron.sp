poweron: every node of the whole circuit reaches its operating point from supply-on
* Own row poweron (design review L1): both supplies, IREF and the code lines
* ramp from 0 V (0 A) in 10 us (top_env.inc with pon = 0); no initial
* conditions or nodesets in the transient (uic: every node starts at 0 V);
* no motional arm, so the circuit settles to its DC state. The deck's own
* operating point (reached afterwards, by continuation in the supply, and
* written by wrnodev) is the target; scripts/settle_post.py prints, for each
* probed node, the last time at which it
* is more than 10 mV from it (t_<node>_ms; 0 if never), and t_settle_ms,
* the latest of them. A node still off target at the end of the 60 ms run
* reads 60 ms. Probes: XIN, XOUT, IBIAS (the OTA's bias net), the RFB's gate
* nodes G1/G2 and series node MID, and the off plates and inner stack nodes
* of bit 0 and the on plate of bit 7 (load code 128) in both banks.
* Integration: the sign-off's gear, maximum step 20 us.
.include xtal.inc
.include top_env.inc
.include ../circuits/sawxo_top.sp
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* power-on from zero, on the deck's own netlist (no nodesets): uic starts
* every node at 0 V, and the sources ramp (pon = 0)
alterparam pon = 0
reset
save xin xout xdut.ibias xdut.xrfb.g1 xdut.xrfb.g2 xdut.xrfb.mid xdut.xbank1.b0 xdut.xbank1.b0_1 xdut.xbank1.b7 xdut.xbank2.b0 xdut.xbank2.b0_2 xdut.xbank2.b7
tran 1u 60m 0 20u uic
wrdata poweron_wave.txt xin xout xdut.ibias xdut.xrfb.g1 xdut.xrfb.g2 xdut.xrfb.mid xdut.xbank1.b0 xdut.xbank1.b0_1 xdut.xbank1.b7 xdut.xbank2.b0 xdut.xbank2.b0_2 xdut.xbank2.b7
destroy all
* target: the operating point, by continuation in the supply
alterparam pon = 1
reset
let vend = @vvdd[dc]
dc vvdd 0.3 $&vend 0.01
wrnodev dcsol.txt
shell sh $ROOT/benches/seed_op.sh run.sp dcsol.txt seeded.sp
source seeded.sp
op
wrnodev poweron_op.txt
.endc
.end
