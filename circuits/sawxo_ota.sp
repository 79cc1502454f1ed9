* sawxo_ota: bulk-driven PMOS transconductor with partial positive feedback,
* the sustaining amplifier of the Pierce oscillator.
* Ports: XIN (crystal input = body of M1) XOUT (output, inverting: a rise at
*        XIN draws current out of XOUT) IBIAS (bias current, 50 nA nominal,
*        17-79 nA over the bias code, flowing OUT of this pin into the DAC's
*        NMOS sink; pin at VDD - VSG(M0)) VDD VSS
* Budget: <= 850 nA at tt with the bias branch; gm ~7.0 / 6.4 / >= 5.0 uS
*        (ss_cold / tt / ff_hot); gm phase within 1 deg and go <= 0.3 uS at
*        32.768 kHz; gm(0.70 V)/gm(0.55 V) within +/-3 %; alpha 0.5-0.6.
* Extracted figures (the drawn cell, benches/ota.sp and ppf.sp; "signoff sim
*   signoff/sawxo.toml ota ppf", ss_cold / tt / ff_hot):
*   gm 7.37 / 7.38 / 5.33 uS, phase -0.20 / -0.61 / +0.12 deg,
*   go 0.026 / 0.029 / 0.032 uS, 681 / 707 / 765 nA,
*   gm_ratio 1.022 / 1.015 / 1.013, alpha 0.588 / 0.587 / 0.482,
*   VSB 0.197 / 0.182 / 0.175 V.
* gm against VDD (design review R3): the NMOS output mirrors MNB and MNA had
*   their drains at nodes that follow VDD (XOUT, and PD = VDD - VSG(MPD)),
*   and weak-inversion NMOS current rises ~3-4 % per 0.15 V of VDS (DIBL;
*   0.15u/4u units: 3.1 %, 0.15u/16u: 1.9 %); gm_ratio was 1.056 / 1.046 /
*   1.040. With their drains held (ideal, by simulation at ss_cold) the ratio
*   falls by 2.0 % for MNB, 1.7 % more for MNA and 1.5 % more for M1/M2 (PMOS,
*   VSD = VDD - A). MNB and MNA now sit under cascodes MCB and MCA on one
*   ground-referenced bias VCB (NB, NA 0.14-0.21 V over corners, moving
*   4-11 mV over the pushing range); M1/M2's part stays (no room for a
*   cascode at VSD 0.26 V, ss_cold 0.55 V).
*
* Technique: the input pair M1/M2 is bulk driven (body = XIN / VCM, gates on
* the replica M0, sources at VDD, no tail) with forward body bias; the NMOS
* diode loads M3/M4 carry the cross-coupled pair M5/M6 in parallel, whose
* negative conductance divides the load conductance by (1 - alpha^2) (partial
* positive feedback). References: "Low Voltage and Low Power Bulk Driven
* O.T.A with Improved Transconductance" (Int. J. of Research in Information
* Technology, 2014), Table 1 (bulk-input pair, cross-coupled and diode loads,
* weak/moderate inversion) and eq. 3 (Gm_eff with the cross-coupled pair's gm
* subtracted in the denominator); "VLSI Based Design of Bulk Driven Operation
* Amplifier" (Jain, Ajnar, Sahu), eq. 4 (effective transconductance of a
* bulk-driven stage inside a positive feedback loop).
*
* Output stage, both sides of the PPF pair (departure from the plan, reason):
*   a sink mirrored from the driven side A alone is NON-inverting (a rise at
*   XIN lowers I(M1), so A falls and an NMOS sink from A draws less; checked in
*   simulation). The Pierce needs inversion, so XOUT is driven by MNB (gate B:
*   B rises with XIN, gain alpha) against MPO, a PMOS mirror of MNA (gate A,
*   the driven side, through MPD). Both halves of the output branch carry
*   signal:  gm = Iout (gmb/ID) (1 + alpha)/(1 - alpha)
*   ~16-21 uS per uA of output branch (0.35 uA + 0.09 uA in MNA/MPD at tt).
* VCM (bodies of M0 and M2; through the DC loop the level of XIN and XOUT)
*   comes from the input source node VDD: VSB = VSG(MA) - VSG(MB), the
*   difference of two PMOS VSGs at very different current densities, so it
*   does not depend on VDD and stays 0.175-0.20 V over corners.
*   It is ~0.19 V, not 0.25 V: the input's forward-biased source junction
*   injects current into XIN (16 pA at ff_hot at 0.21 V with a 4u M1) that the
*   >= 1 GOhm RFB must carry; at 0.23 V the XIN-XOUT drop reached 90-370 mV.
*   The price: XOUT sits ~0.2 V below VDD, so MPO leaves saturation on
*   XOUT's crests once they rise ~0.1 V above its DC level (they do at the
*   settled amplitude, where XOUT swings about twice XIN); the limiter
*   sawxo_alim, not this clipping, sets the amplitude.
* Amplitude window (design review L3): at XIN's troughs M1's source-body
*   junction is forward-biased by VSB + A; kept <= 0.45 V (R10), so with
*   VSB ~0.19-0.20 V the OTA was designed for A <= 0.25 V peak at XIN (the
*   limiter sawxo_alim keeps the settled amplitude at 100-250 mV at load
*   code 128; at ff_hot the low load codes settle below 100 mV).
* Lead capacitor CFF (XIN -> B): B lags by its own pole (gate of MNB); CFF
*   injects j*w*C into B, in phase with B's signal, and cancels the lag; both
*   scale with 1/g of the node, so the cancellation holds over corners.
* Convergence: XIN's DC is set by fA-pA through the TOhm RFB. A fresh op
*   (no continuation in the supply) at ss_cold depends on the order of the
*   netlist's elements: of 24 shuffled orders of the schematic OTA in the ota
*   bench, 8 reached the true point before the cascodes and 5 after; the
*   extracted cell, as drawn, reaches it at every corner. With a 10 GOhm
*   resistor in place of the RFB every order converges. Benches should reach
*   their operating point by continuation in the supply, as the whole-circuit
*   decks do.
*
* Stacks at ss, 0.55 V, 0 C (operating point of benches/ota.sp, corner
* ss_cold, run "signoff sim signoff/sawxo.toml ota --corner ss_cold",
* extracted; the bench prints each margin = VDS - 100 mV, or 400 mV - VSG of
* a diode; NB, NA, VCB by hand from the same run's deck):
*   M0 diode -> IBIAS pin (DAC): VSG(M0) 0.349 ; pin 0.202 (DAC 0.15: 52 mV)
*   M1 -> M3 diode:     VSD(M1) 0.260 ; VGS(M3) 0.290
*   M2 -> M4 diode:     VSD(M2) 0.261 ; VGS(M4) 0.289
*   MPD diode -> MCA -> MNA: VSG(MPD) 0.368 ; VDS(MCA) 0.034 (triode, the
*                       clamp) ; VDS(MNA) = NA 0.148 (48 mV)
*   MPO -> XOUT -> MCB -> MNB: VSD(MPO) 0.199 ; VDS(MCB) 0.208 ;
*                       VDS(MNB) = NB 0.143 (43 mV)
*   MPC -> VCB -> MCD -> MNR: VSD(MPC) 0.148 (48 mV) ; VCB 0.402 ; NR 0.166
*   MQ -> MND diode:    VSD(MQ) 0.345 ; VGS(MND) 0.205
*   MA diode -> MNS:    VSG(MA) 0.364 ; VDS(MNS) 0.186
*   MC -> VCM -> MB:    VSD(MC) = VSB 0.198 ; VSD(MB) = VCM 0.353
*   least margin 32 mV (MPD diode); XIN 0.352, XOUT 0.351 (RFB drop 1.4 mV).
*   The bench does not yet print NB, NA and VCB.
*
* Units: identical fingers in every mirror (PMOS 1u/2u for M0/M1/M2,
* 1.5u/2u for MPD/MPO; NMOS 0.15u/4u for M3-M6, MNA, MNB; 1u/1u for the
* cascodes MCB, MCA and their bias diode MCD): unequal finger widths shifted
* Vth (narrow-width effect) and unbalanced the first cut by 2x.
.subckt sawxo_ota XIN XOUT IBIAS VDD VSS
* M0: 2 x 1u/2u, body at VCM - replica of M1/M2 (same VSG, same VSB); carries
*   IBIAS; 25 nA per finger keeps VSG <= 0.36 V at ss_cold for the DAC's 0.15 V
XM0 IBIAS IBIAS VDD VCM sg13_lv_pmos w=2u l=2u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
* M1: 4 x 1u/2u, body = XIN - input; I = 2 x IBIAS = 100 nA, weak inversion
*   (gmb/ID ~5.6 uS/uA at tt); width kept small: its forward-biased source
*   junction (gate-edge part ~ W) leaks into XIN and must flow through the RFB
XM1 A IBIAS VDD XIN sg13_lv_pmos w=4u l=2u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u
* M2: as M1, body at VCM - reference side of the pair
XM2 B IBIAS VDD VCM sg13_lv_pmos w=4u l=2u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u
* M3/M4: 5 x 0.15u/4u NMOS diode loads, ~62 nA each; references of the output
*   mirrors. Narrow, long fingers run the NMOS at high density: their drain
*   sensitivity (DIBL) in weak inversion falls with density, and MNB/MNA copy it
XM3 A A VSS VSS sg13_lv_nmos w=0.75u l=4u ng=5 ad=0.165p as=0.165p pd=3.1u ps=3.1u
XM4 B B VSS VSS sg13_lv_nmos w=0.75u l=4u ng=5 ad=0.165p as=0.165p pd=3.1u ps=3.1u
* M5/M6: 3 x 0.15u/4u cross-coupled pair, 3/5 of the diodes by finger count:
*   alpha = 0.59 tt and ss_cold, 0.48 ff_hot (node gds grow when hot)
XM5 A B VSS VSS sg13_lv_nmos w=0.45u l=4u ng=3 ad=0.108p as=0.108p pd=2.04u ps=2.04u
XM6 B A VSS VSS sg13_lv_nmos w=0.45u l=4u ng=3 ad=0.108p as=0.108p pd=2.04u ps=2.04u
* CFF: lead capacitor XIN -> B, 11.5u x 11.5u cap_cmim (~200 fF) - cancels the
*   lag of B's pole, including the drawn wiring's ~30-50 fF on A and B
*   (extracted gm phase -1.67 / -1.38 / -1.07 deg at tt / ss_cold / ff_hot
*   with the 8.1u CFF of the schematic-only design, -0.51 / -0.14 / +0.20
*   with 11u; the cascodes' source nodes NA and NB then took ~0.3 deg at
*   tt, -0.85 deg, and 11.5u brings it back: -0.61 / -0.20 / +0.12)
XCFF XIN B cap_cmim w=11.5u l=11.5u
* MNB: 28 fingers = 5.6 x M4 - output sink (gain alpha side), ~0.35 uA at tt;
*   with MPO it sets gm = Iout (gmb/ID)(1+alpha)/(1-alpha). Drain at NB, held
*   at 0.14-0.19 V by the cascode MCB: 28, not 26, fingers because at that
*   VDS it lost the 4-6 % that DIBL added at a drain near VDD (ff_hot gm)
XMNB NB B VSS VSS sg13_lv_nmos w=4.2u l=4u ng=28 ad=0.798p as=0.843p pd=14.84u ps=15.74u
* MCB: 16 x 1u/1u cascode, gate VCB - holds MNB's drain at NB = VCB - VGS(MCB)
*   whatever VDD does (MNB's VDS followed XOUT, 0.35 -> 0.50 V over the
*   pushing range: +3-4 % of current by DIBL); low density (~22 nA/sq) keeps
*   VGS, and so VCB, low enough for MPC at ss_cold 0.55 V
*   (MCA's fingers sit either side of MCB's in the drawn row)
XMCB XOUT VCB NB VSS sg13_lv_nmos w=16u l=1u ng=16 ad=3.04p as=3.34p pd=22.08u ps=24.68u
* MNA: 7 fingers = 1.4 x M3 - driven-side copy into the PMOS mirror, ~87 nA
XMNA NA A VSS VSS sg13_lv_nmos w=1.05u l=4u ng=7 ad=0.222p as=0.222p pd=4.16u ps=4.16u
* MCA: 8 x 1u/1u, gate VCB - drain clamp for MNA (its drain PD also followed
*   VDD): PD = VDD - VSG(MPD) has no room for a saturated cascode at ss_cold
*   0.55 V (0.18 V), so MCA works in triode there (NA = PD - 34 mV) and as a
*   cascode from there up: NA 0.148 -> 0.159 V over 0.55 -> 0.70 V at
*   ss_cold, where PD moves 0.15 V; twice MCB's width per current, so that
*   its triode drop is small
XMCA PD VCB NA VSS sg13_lv_nmos w=8u l=1u ng=8 ad=1.52p as=1.82p pd=11.04u ps=13.64u
* MPD: 4 x 1.5u/2u diode, body VDD (a body at VCM let XOUT into VCM: -3 deg);
*   1.5u fingers keep VSG <= 0.37 V at ss_cold
XMPD PD PD VDD VDD sg13_lv_pmos w=6u l=2u ng=4 ad=1.14p as=1.59p pd=7.52u ps=11.12u
* MPO: 16 x 1.5u/2u = 4 x MPD - output source; 4 x 7 = 28 matches MNB
XMPO XOUT PD VDD VDD sg13_lv_pmos w=24u l=2u ng=16 ad=4.56p as=5.01p pd=30.08u ps=33.68u
* ---- Cascode bias VCB, shared by MCB and MCA ----
* VCB is the gate voltage of MNR, a long device (W/L 1/670 of MCD's) that
* carries MPC's ~10 nA at a current density ~300 x MCB's; so NB = VCB -
* VGS(MCB) ~ n Ut ln(300) less MCB's body effect: PTAT, 0.14 V at ss_cold,
* 0.17 V tt, 0.19 V ff_hot (MNB saturated, and XOUT - NB >= 0.17 V for MCB
* at 0.55 V). MCD, a diode of MCB's finger size stacked on MNR, lifts MNR's
* drain to NR = VCB - VGS(MCD) ~ NB + 20 mV (self-cascode: MNR saturated).
* MPC: 1.2u/2u, gate on M0, body VDD - ~10 nA into VCB; VSD = VDD - VCB
*   = 0.15 V at ss_cold 0.55 V
XMPC VCB IBIAS VDD VDD sg13_lv_pmos w=1.2u l=2u ad=0.408p as=0.408p pd=3.08u ps=3.08u
* MCD: 1u/1u diode, one finger of MCB
XMCD VCB VCB NR VSS sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* MNR: 0.15u/100u, gate VCB - sets VCB; 0.15u/50u gave NB only 0.10 V at
*   ss_cold, 0.15u/200u pushed VCB to 0.47 V (MPC out of saturation)
XMNR NR VCB VSS VSS sg13_lv_nmos w=0.15u l=100u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* ---- VCM generator: VSB = VSG(MA) - VSG(MB), ~0.5-2 nA per branch ----
* MQ: 0.3u/8u, gate on M0 - ~2 nA reference for the VCM branches (L >= 2 um)
XMQ ND IBIAS VDD VCM sg13_lv_pmos w=0.3u l=8u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* MND: 0.3u/4u NMOS diode; MNS: 0.3u/16u - sinks ~0.5 nA from MA
XMND ND ND VSS VSS sg13_lv_nmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMNS X ND VSS VSS sg13_lv_nmos w=0.3u l=16u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* MA: 0.15u/1u PMOS diode, body VDD - low-density side (W/L 0.15, ~0.5 nA);
*   sets a voltage, not a mirrored current; narrow so that its width effect
*   flattens VSB over corners (0.18-0.20 V), short to keep VSG <= 0.37 V cold
XMA X X VDD VDD sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* MC: 0.3u/32u, gate on M0 - ~0.5 nA into VCM for the follower MB
XMC VCM IBIAS VDD VDD sg13_lv_pmos w=0.3u l=32u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* MB: 6 x 2u/2u PMOS source follower, body = source - high-density side
*   (W/L 6): VCM = X + VSG(MB), so VSB = VSG(MA) - VSG(MB). VSB is steep on
*   MB's width: +40 mV of VSB raises the XIN junction current ~5x at ff_hot
*   and the RFB drop from 21 mV to > 100 mV
XMB VSS X VCM VCM sg13_lv_pmos w=12u l=2u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u
.ends sawxo_ota
