* sawxo_rfb: DC feedback pseudo-resistor between the crystal pins, its
* resistance set by a replica bias derived from the OTA's bias.
* Ports: XIN XOUT IBIAS (the OTA's bias pin: gate of its PMOS mirror, read
*        only) VDD VSS
* Budget: >= 1 GOhm small-signal and at 32.768 kHz across the oscillation
*   swing, at every corner; <= ~5 GOhm, so that the OTA's DC loop through it
*   (XIN -> OTA -> XOUT -> RFB -> XIN) has its unity gain at tens to hundreds
*   of Hz and follows the mean-current change of the oscillation at start;
*   sets XIN = XOUT at DC and carries the OTA input junction's pA with a few
*   mV of drop.
* Structure: MR1 (XIN side) and MR2 (XOUT side), two series PMOS in weak
*   inversion, body VDD. Each gate is AC-coupled to its own outer terminal
*   (CG1, CG2) and held at DC on VGR = V(XOUT) - VSG(MRR) through a
*   back-to-back off-PMOS pair (MG*). VSG of MR1/MR2 is thus the replica's
*   VSG, at the same VSB (source at the crystal DC level, body VDD): each
*   device carries at most I1 = IR x (W/L)MR/(W/L)MRR when its outer terminal
*   is the source, and conducts more when it is the drain, so the series pair
*   is bounded by I1 in either polarity: small-signal R = 2 UT/I1, and the
*   large-signal R grows with the swing instead of falling.
*   IR: MPR copies the OTA's bias (gate IBIAS, body VDD) into the NMOS mirror
*   MND/MNR, which sinks IR from VGR; IR flows out of XOUT, whose 10 MOhm
*   source absorbs it with an input offset of IR/gm (~30 uV).
* Figures: see the ota (rfb_rss_gohm, rfb_rls_min_gohm) and biasloop benches
*   in the datasheet tables.
.subckt sawxo_rfb XIN XOUT IBIAS VDD VSS
* MPR: 0.3u/16u, body VDD, gate on the OTA's 50 nA mirror (W/L 1) - ~0.2 nA;
*   L >= 2 um on a current-setting device
XMPR ND IBIAS VDD VDD sg13_lv_pmos w=0.3u l=16u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* MND/MNR: 0.3u/4u NMOS 1:1 mirror - sinks IR from VGR
XMND ND ND VSS VSS sg13_lv_nmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMNR VGR ND VSS VSS sg13_lv_nmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* MRR: replica diode, source on XOUT (the crystal DC level), body VDD as
*   MR1/MR2; 8 fingers of MR's 0.3u/4u - I1 = IR/8 (same finger: no width
*   effect between replica and copy)
XMRR VGR VGR XOUT VDD sg13_lv_pmos w=2.4u l=4u ng=8 ad=0.456p as=0.546p pd=5.44u ps=6.64u
* MR1/MR2: 0.3u/4u - one replica finger each: I1 = IR/8, R = 2 UT/I1
XMR1 MID G1 XIN VDD sg13_lv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMR2 MID G2 XOUT VDD sg13_lv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* CG1/CG2: 8.1u square cap_cmim (~100 fF) - 48 MOhm at 32.768 kHz, far below
*   the gate hold (>= 2.5 GOhm at ff_hot): each gate follows its terminal's
*   swing; bottom plate (MINUS) on the crystal node
XCG1 G1 XIN cap_cmim w=8.1u l=8.1u
XCG2 G2 XOUT cap_cmim w=8.1u l=8.1u
* MG1A/B, MG2A/B: 3u/4u back-to-back off PMOS (gate on own outer terminal) -
*   the gate hold, ~100 GOhm at tt and 2.5 GOhm at ff_hot; bounded by the
*   off current in either polarity, so the gate's swing does not rectify
XMG1A H1 G1 G1 VDD sg13_lv_pmos w=3u l=4u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMG1B H1 VGR VGR VDD sg13_lv_pmos w=3u l=4u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMG2A H2 G2 G2 VDD sg13_lv_pmos w=3u l=4u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMG2B H2 VGR VGR VDD sg13_lv_pmos w=3u l=4u ad=1.02p as=1.02p pd=6.68u ps=6.68u
.ends sawxo_rfb
