* sawxo_top: 32.768 kHz Pierce crystal oscillator macro (SAWXO), IHP SG13G2.
* Ports: XIN XOUT (crystal) CLK_OUT (VDDH CMOS clock) IREF (50 nA sourced in)
*        BIAS0..3 (static bias code, VDDH levels) LOAD0..7 (load code, VDDH levels)
*        VDD (0.55-0.70 V oscillator rail) VDDH (1.08-1.32 V core rail) VSS
* Budget: total <= 1.19 uA at tt, 0.60 V, oscillating (1.5 uA limit, 21 % reserve).
* This level only connects the leaf blocks; benches .include it. The leaf blocks
* are the cells of signoff/sawxo.toml and are not included here.
.subckt sawxo_top XIN XOUT CLK_OUT IREF BIAS0 BIAS1 BIAS2 BIAS3
+ LOAD0 LOAD1 LOAD2 LOAD3 LOAD4 LOAD5 LOAD6 LOAD7 VDD VDDH VSS
* bias DAC: IBIAS = IREF (4+code)/12, sunk from the OTA's bias input
XDAC IREF BIAS0 BIAS1 BIAS2 BIAS3 IBIAS VDD VSS sawxo_bias_dac
* sustaining transconductor: XIN (PMOS bodies) -> XOUT
XOTA XIN XOUT IBIAS VDD VSS sawxo_ota
* DC feedback pseudo-resistor: sets XIN = XOUT at DC
XRFB XIN XOUT IBIAS VDD VSS sawxo_rfb
* amplitude limiter across the pins (antiparallel PMOS diodes)
XALIM XIN XOUT sawxo_alim
* load banks, one per crystal pin, same code
XBANK1 XIN LOAD0 LOAD1 LOAD2 LOAD3 LOAD4 LOAD5 LOAD6 LOAD7 IBIAS VDD VSS sawxo_load_bank
XBANK2 XOUT LOAD0 LOAD1 LOAD2 LOAD3 LOAD4 LOAD5 LOAD6 LOAD7 IBIAS VDD VSS sawxo_load_bank
* clock path: squarer (AC-coupled to XIN; its duty servo's current is a copy of
* IBIAS) -> level shifter to VDDH -> CLK_OUT
XSQ XIN SQ IBIAS VDD VSS sawxo_squarer
XLS SQ CLK_OUT VDD VDDH VSS sawxo_lshift
* wire estimate: routing from the OTA to the pads, per crystal node
CWXIN XIN VSS 0.1p
CWXOUT XOUT VSS 0.1p
CWSQ SQ VSS 5f
.ends sawxo_top
