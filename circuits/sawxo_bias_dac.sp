* sawxo_bias_dac: binary current-mirror bias DAC for the OTA.
* Ports: IREF (50 nA reference sourced into the pin) BIAS0..BIAS3 (static code,
*        VDDH CMOS levels) IBIAS (output sink, fed by the OTA's PMOS diode)
*        VDD (unused inside: the DAC draws only IREF) VSS
* Budget: IBIAS = IREF (4 + code)/12: 50 nA at code 8, 16.7-79.2 nA, monotonic;
*   rhigh source degeneration <= 20 mV; L >= 2 um on the mirror; output stack
*   saturated with >= 30 mV slack at IBIAS = 0.15 V, ss_cold.
* Unit: one NMOS 0.15/20 um at IREF/12 = 4.17 nA, weak inversion. sg13_lv NMOS
*   has a low threshold (VGS at 4.17 nA: 0.27 V ss_cold, 0.19 V tt, 0.08 V
*   ff_hot for this unit); the narrow, long unit keeps VGS, and so the
*   reference diode's VDS, as high as L allows, and has the lowest DIBL of the
*   sizes tried (I(0.45 V)/I(0.30 V) = 1.019 at L 20 um, 1.067 at W 2 um).
* Groups: reference diode 12 units, always-on 4 units, bits 1, 2, 4, 8 units;
*   every unit an own instance (each its own mismatch draw), sources of a
*   group joined to one rhigh degeneration built from 360 kOhm unit resistors
*   (0.5 x 111 um) so that every group drops the same ~12 mV at tt:
*   reference 2/3 unit (3 parallel strings of 2), always-on 2, bit0 8, bit1 4,
*   bit2 2, bit3 1 (23 resistor units).
* Bit switches: two sg13_lv NMOS 0.15/0.13 in series between the group's
*   drains and IBIAS, gates on BIASk (VGS, VGD <= 1.32 V): on, < 1 mV drop;
*   off, the stack and the minimum L keep the leakage far below a unit.
* Stacks at ss, 0.55 V, 0 C (dac bench at ss_cold, code 8):
*   reference: IREF pin 0.291 V = VGS 0.275 + degeneration 0.016 V;
*   output at IBIAS = 0.15 V: switch 1 mV + mirror VDS 133 mV + degeneration
*   16 mV; saturation needs 4 Ut = 94 mV: 39 mV slack.
*   (ff_hot: IREF pin 0.098 V, the reference diode's VDS is only 3.3 Ut,
*   so IBIAS reads 9.8 % high at code 8 with the pin at 0.35 V.)
.subckt sawxo_bias_dac IREF BIAS0 BIAS1 BIAS2 BIAS3 IBIAS VDD VSS
* reference diode: 12 units, gate = drain = IREF
XMR1 IREF IREF SREF VSS sg13_lv_nmos w=0.15u l=20u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMR2 IREF IREF SREF VSS sg13_lv_nmos w=0.15u l=20u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMR3 IREF IREF SREF VSS sg13_lv_nmos w=0.15u l=20u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMR4 IREF IREF SREF VSS sg13_lv_nmos w=0.15u l=20u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMR5 IREF IREF SREF VSS sg13_lv_nmos w=0.15u l=20u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMR6 IREF IREF SREF VSS sg13_lv_nmos w=0.15u l=20u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMR7 IREF IREF SREF VSS sg13_lv_nmos w=0.15u l=20u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMR8 IREF IREF SREF VSS sg13_lv_nmos w=0.15u l=20u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMR9 IREF IREF SREF VSS sg13_lv_nmos w=0.15u l=20u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMR10 IREF IREF SREF VSS sg13_lv_nmos w=0.15u l=20u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMR11 IREF IREF SREF VSS sg13_lv_nmos w=0.15u l=20u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMR12 IREF IREF SREF VSS sg13_lv_nmos w=0.15u l=20u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* RREF: 2/3 of a unit resistor (3 strings of 2): 12 mV at 50 nA
XRR1A SREF SREF_1 VSS rhigh w=0.5u l=111u
XRR1B SREF_1 VSS VSS rhigh w=0.5u l=111u
XRR2A SREF SREF_2 VSS rhigh w=0.5u l=111u
XRR2B SREF_2 VSS VSS rhigh w=0.5u l=111u
XRR3A SREF SREF_3 VSS rhigh w=0.5u l=111u
XRR3B SREF_3 VSS VSS rhigh w=0.5u l=111u
* always-on group: 4 units, 4/12 of IREF
XMB1 IBIAS IREF SB VSS sg13_lv_nmos w=0.15u l=20u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMB2 IBIAS IREF SB VSS sg13_lv_nmos w=0.15u l=20u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMB3 IBIAS IREF SB VSS sg13_lv_nmos w=0.15u l=20u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMB4 IBIAS IREF SB VSS sg13_lv_nmos w=0.15u l=20u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* RB: 2 unit resistors: 12 mV at 16.7 nA
XRB1 SB SB_1 VSS rhigh w=0.5u l=111u
XRB2 SB_1 VSS VSS rhigh w=0.5u l=111u
* bit 0: 1 unit(s), 1/12 of IREF, switched at the drain
XM0_1 D0 IREF S0 VSS sg13_lv_nmos w=0.15u l=20u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* R0: 8 unit resistor(s) in series: 12 mV at 4.17 nA
XR0_1 S0 S0_1 VSS rhigh w=0.5u l=111u
XR0_2 S0_1 S0_2 VSS rhigh w=0.5u l=111u
XR0_3 S0_2 S0_3 VSS rhigh w=0.5u l=111u
XR0_4 S0_3 S0_4 VSS rhigh w=0.5u l=111u
XR0_5 S0_4 S0_5 VSS rhigh w=0.5u l=111u
XR0_6 S0_5 S0_6 VSS rhigh w=0.5u l=111u
XR0_7 S0_6 S0_7 VSS rhigh w=0.5u l=111u
XR0_8 S0_7 VSS VSS rhigh w=0.5u l=111u
* MSW0A/B: bit switch, 2 x 0.15/0.13 in series: off leakage of the stack << 4.17 nA
XMSW0A IBIAS BIAS0 W0 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMSW0B W0 BIAS0 D0 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* bit 1: 2 unit(s), 2/12 of IREF, switched at the drain
XM1_1 D1 IREF S1 VSS sg13_lv_nmos w=0.15u l=20u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM1_2 D1 IREF S1 VSS sg13_lv_nmos w=0.15u l=20u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* R1: 4 unit resistor(s) in series: 12 mV at 8.34 nA
XR1_1 S1 S1_1 VSS rhigh w=0.5u l=111u
XR1_2 S1_1 S1_2 VSS rhigh w=0.5u l=111u
XR1_3 S1_2 S1_3 VSS rhigh w=0.5u l=111u
XR1_4 S1_3 VSS VSS rhigh w=0.5u l=111u
* MSW1A/B: bit switch, 2 x 0.15/0.13 in series: off leakage of the stack << 4.17 nA
XMSW1A IBIAS BIAS1 W1 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMSW1B W1 BIAS1 D1 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* bit 2: 4 unit(s), 4/12 of IREF, switched at the drain
XM2_1 D2 IREF S2 VSS sg13_lv_nmos w=0.15u l=20u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM2_2 D2 IREF S2 VSS sg13_lv_nmos w=0.15u l=20u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM2_3 D2 IREF S2 VSS sg13_lv_nmos w=0.15u l=20u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM2_4 D2 IREF S2 VSS sg13_lv_nmos w=0.15u l=20u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* R2: 2 unit resistor(s) in series: 12 mV at 16.7 nA
XR2_1 S2 S2_1 VSS rhigh w=0.5u l=111u
XR2_2 S2_1 VSS VSS rhigh w=0.5u l=111u
* MSW2A/B: bit switch, 2 x 0.15/0.13 in series: off leakage of the stack << 4.17 nA
XMSW2A IBIAS BIAS2 W2 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMSW2B W2 BIAS2 D2 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* bit 3: 8 unit(s), 8/12 of IREF, switched at the drain
XM3_1 D3 IREF S3 VSS sg13_lv_nmos w=0.15u l=20u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM3_2 D3 IREF S3 VSS sg13_lv_nmos w=0.15u l=20u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM3_3 D3 IREF S3 VSS sg13_lv_nmos w=0.15u l=20u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM3_4 D3 IREF S3 VSS sg13_lv_nmos w=0.15u l=20u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM3_5 D3 IREF S3 VSS sg13_lv_nmos w=0.15u l=20u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM3_6 D3 IREF S3 VSS sg13_lv_nmos w=0.15u l=20u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM3_7 D3 IREF S3 VSS sg13_lv_nmos w=0.15u l=20u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM3_8 D3 IREF S3 VSS sg13_lv_nmos w=0.15u l=20u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* R3: 1 unit resistor(s) in series: 12 mV at 33.4 nA
XR3_1 S3 VSS VSS rhigh w=0.5u l=111u
* MSW3A/B: bit switch, 2 x 0.15/0.13 in series: off leakage of the stack << 4.17 nA
XMSW3A IBIAS BIAS3 W3 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMSW3B W3 BIAS3 D3 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* wire estimate: IREF gate line along the 27 mirror units
CWREF IREF VSS 10f
* wire estimate: IBIAS route to the OTA
CWOUT IBIAS VSS 10f
.ends sawxo_bias_dac
