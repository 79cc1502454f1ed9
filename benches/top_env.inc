* Bench surroundings of sawxo_top, shared by the whole-circuit benches.
* Ideal supplies (a 1 ohm source resistance made VDD a stiff node on which the
* trapezoidal transient and the operating point both failed at ss_cold, design
* notes); IREF sourced from the VDD source
* (so the supply current counts it) with 1 GOhm of source impedance; code
* lines at VDDH levels through 1 kOhm. bias_code and load_code set the pins.
.param bias_code = 8
* pon: 1 in every bench; the poweron bench sets 0, and then every source
* below ramps from 0 V (0 A) to its value in the first 10 us of a transient
* (the code lines are gate inputs and stay at their levels)
.param pon = 1
.param load_code = 128
VVDD VDD 0 dc {vdd} pwl(0 {pon*vdd} 10u {vdd})
VVDDH VDDH 0 dc {vddh} pwl(0 {pon*vddh} 10u {vddh})
IIREF VDD IREF dc 50n pwl(0 {pon*50n} 10u 50n)
RIREF VDD IREF 1G
* IREF pin: pad and wire to the reference source (stated estimate); without it
* the trapezoidal transient stalled on the DAC's diode node at ff_hot
CIREF IREF 0 1p
VB0 B0S 0 {vddh*(floor(bias_code/1)-2*floor(bias_code/2))}
VB1 B1S 0 {vddh*(floor(bias_code/2)-2*floor(bias_code/4))}
VB2 B2S 0 {vddh*(floor(bias_code/4)-2*floor(bias_code/8))}
VB3 B3S 0 {vddh*(floor(bias_code/8)-2*floor(bias_code/16))}
RB0 B0S BIAS0 1k
RB1 B1S BIAS1 1k
RB2 B2S BIAS2 1k
RB3 B3S BIAS3 1k
VL0 L0S 0 {vddh*(floor(load_code/1)-2*floor(load_code/2))}
VL1 L1S 0 {vddh*(floor(load_code/2)-2*floor(load_code/4))}
VL2 L2S 0 {vddh*(floor(load_code/4)-2*floor(load_code/8))}
VL3 L3S 0 {vddh*(floor(load_code/8)-2*floor(load_code/16))}
VL4 L4S 0 {vddh*(floor(load_code/16)-2*floor(load_code/32))}
VL5 L5S 0 {vddh*(floor(load_code/32)-2*floor(load_code/64))}
VL6 L6S 0 {vddh*(floor(load_code/64)-2*floor(load_code/128))}
VL7 L7S 0 {vddh*(floor(load_code/128)-2*floor(load_code/256))}
RL0 L0S LOAD0 1k
RL1 L1S LOAD1 1k
RL2 L2S LOAD2 1k
RL3 L3S LOAD3 1k
RL4 L4S LOAD4 1k
RL5 L5S LOAD5 1k
RL6 L6S LOAD6 1k
RL7 L7S LOAD7 1k
XDUT XIN XOUT CLK_OUT IREF BIAS0 BIAS1 BIAS2 BIAS3 LOAD0 LOAD1 LOAD2 LOAD3
+ LOAD4 LOAD5 LOAD6 LOAD7 VDD VDDH 0 sawxo_top
* CLK_OUT: a digital input and its wire (stated estimate)
CCLK CLK_OUT 0 20f
* C0 and the pin parasitics of the crystal and board
XSH XIN XOUT xtal_shunt
