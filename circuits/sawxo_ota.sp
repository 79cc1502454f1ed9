* sawxo_ota: bulk-driven PMOS transconductor with partial positive feedback,
* the sustaining amplifier of the Pierce oscillator.
* Ports: XIN (crystal input = body of M1) XOUT (output, inverting: a rise at
*        XIN draws current out of XOUT) IBIAS (bias current, 50 nA nominal,
*        17-79 nA over the bias code, flowing OUT of this pin into the DAC's
*        NMOS sink; pin at VDD - VSG(M0)) VDD VSS
* Budget: <= 850 nA at tt with the bias branch; gm ~7.0 / 6.4 / >= 5.0 uS
*        (ss_cold / tt / ff_hot); gm phase within 1 deg and go <= 0.3 uS at
*        32.768 kHz; gm(0.70 V)/gm(0.55 V) within +/-3 %; alpha 0.5-0.6.
* Schematic figures (benches/ota.sp, ppf.sp, biasloop.sp; "signoff sim
*   signoff/sawxo.toml ota ppf biasloop", ss_cold / tt / ff_hot):
*   gm 7.16 / 7.26 / 5.31 uS, phase -0.34 / -0.55 / -0.19 deg, go 0.10 uS,
*   693 nA at tt, alpha 0.59 / 0.59 / 0.48 (mismatch at tt 0.55-0.63),
*   bias-loop PM 91 deg, VSB 0.197 / 0.183 / 0.175 V.
*   NOT MET: gm_ratio 1.057 / 1.047 / 1.042 (budget +/-3 %): the NMOS output
*   mirrors MNB and MNA have their drains at VDD-tracking nodes (XOUT, PD) and
*   weak-inversion NMOS current rises ~3 % per 0.1 V of VDS (DIBL, not L
*   dependent here). A cascode on MNB cut it to ~1.02-1.03 at tt/ff_hot with an
*   ideal gate bias but left MNB at 60 mV VDS at ss_cold; not adopted.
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
*   ~16-21 uS per uA of output branch (0.34 uA + 0.09 uA in MNA/MPD at tt).
* VCM (bodies of M0 and M2; through the DC loop the level of XIN and XOUT)
*   comes from the input source node VDD: VSB = VSG(MA) - VSG(MB), the
*   difference of two PMOS VSGs at very different current densities, so it
*   does not depend on VDD and stays 0.175-0.20 V over corners.
*   It is ~0.19 V, not 0.25 V: the input's forward-biased source junction
*   injects current into XIN (16 pA at ff_hot at 0.21 V with a 4u M1) that the
*   >= 1 GOhm RFB must carry; at 0.23 V the XIN-XOUT drop reached 90-370 mV.
*   The price: XOUT sits ~0.2 V below VDD, so it swings up by ~0.1 V before
*   MPO leaves saturation (the planned clipping), i.e. ~100 mV amplitude.
* Lead capacitor CFF (XIN -> B): B lags by its own pole (gate of MNB); CFF
*   injects j*w*C into B, in phase with B's signal, and cancels the lag; both
*   scale with 1/g of the node, so the cancellation holds over corners.
* Convergence: XIN's DC is set by fA-pA through the TOhm RFB. Benches use
*   .option gmin=1e-15 itl1=2000 and nodesets (XIN, XOUT ~VDD-0.2, A and B
*   0.25, PD VDD-0.35); without them, or with several cap_cmim on XIN, ngspice
*   falls back to a transient op and lands on a wrong state at ss_cold.
*
* Stacks at ss, 0.55 V, 0 C (operating point of benches/ota.sp, corner
* ss_cold, run "signoff sim signoff/sawxo.toml ota --corner ss_cold"; the bench
* prints each margin = VDS - 100 mV, or 400 mV - VSG of a diode):
*   M0 diode -> IBIAS pin (DAC): VSG(M0) 0.349 ; pin 0.201 (DAC 0.15: 51 mV)
*   M1 -> M3 diode:     VSD(M1) 0.260 ; VGS(M3) 0.290
*   M2 -> M4 diode:     VSD(M2) 0.261 ; VGS(M4) 0.289
*   MPD diode -> MNA:   VSG(MPD) 0.369 ; VDS(MNA) 0.181
*   MPO -> XOUT -> MNB: VSD(MPO) 0.228 ; VDS(MNB) = XOUT 0.322
*   MQ -> MND diode:    VSD(MQ) 0.345 ; VGS(MND) 0.205
*   MA diode -> MNS:    VSG(MA) 0.364 ; VDS(MNS) 0.186
*   MC -> VCM -> MB:    VSD(MC) = VSB 0.198 ; VSD(MB) = VCM 0.353
*   least margin 31 mV (MPD diode); XIN 0.351, XOUT 0.322 (RFB drop 29 mV)
*
* Units: identical fingers in every mirror (PMOS 1u/2u for M0/M1/M2,
* 1.5u/2u for MPD/MPO; NMOS 0.15u/4u for M3-M6, MNA, MNB): unequal finger
* widths shifted Vth (narrow-width effect) and unbalanced the first cut by 2x.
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
* CFF: lead capacitor XIN -> B, 11u x 11u cap_cmim (~185 fF) - cancels the lag
*   of B's pole, including the drawn wiring's ~30-50 fF on A and B (extracted
*   gm phase -1.67 / -1.38 / -1.07 deg at tt / ss_cold / ff_hot with the
*   8.1u CFF of the schematic-only design, -0.51 / -0.14 / +0.20 with 11u)
XCFF XIN B cap_cmim w=11u l=11u
* MNB: 26 fingers = 5.2 x M4 - output sink (gain alpha side), ~0.32 uA at tt;
*   with MPO it sets gm = Iout (gmb/ID)(1+alpha)/(1-alpha)
XMNB XOUT B VSS VSS sg13_lv_nmos w=3.9u l=4u ng=26 ad=0.741p as=0.786p pd=13.78u ps=14.68u
* MNA: 7 fingers = 1.4 x M3 - driven-side copy into the PMOS mirror, ~87 nA
XMNA PD A VSS VSS sg13_lv_nmos w=1.05u l=4u ng=7 ad=0.222p as=0.222p pd=4.16u ps=4.16u
* MPD: 4 x 1.5u/2u diode, body VDD (a body at VCM let XOUT into VCM: -3 deg);
*   1.5u fingers keep VSG <= 0.37 V at ss_cold
XMPD PD PD VDD VDD sg13_lv_pmos w=6u l=2u ng=4 ad=1.14p as=1.59p pd=7.52u ps=11.12u
* MPO: 15 x 1.5u/2u = 3.75 x MPD - output source; 3.75 x 7 = 26.25 matches MNB
XMPO XOUT PD VDD VDD sg13_lv_pmos w=22.5u l=2u ng=15 ad=4.5p as=4.5p pd=30u ps=30u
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
