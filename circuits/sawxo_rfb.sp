* sawxo_rfb: DC feedback pseudo-resistor between the crystal pins, with
* bias-defined gate levels referenced to each pin's own DC level.
* Ports: XIN XOUT IBIAS (the OTA's bias net: gate of its PMOS mirror, read
*        only) VDD VSS
* Budget: >= 1 GOhm small-signal and at 32.768 kHz across the settled swing,
*   at every corner; sets XIN = XOUT at DC with no reference that swings
*   with XOUT (design review L2); carries the OTA input junction's pA (L4);
*   every node held by a bias-defined element (L1); >= 30 mV slack in every
*   stack at ss_cold (below); <= 5 nA.
* Structure: MR1 (XIN side) and MR2 (XOUT side), two series PMOS in weak
*   inversion, body VDD, joined at MID. Each gate sits a replica VSG under
*   its own pin: MD1 (MD2) is a PMOS diode from the pin to the gate node G1
*   (G2), carrying the bias-defined sink current I_d of the thick-oxide NMOS
*   MS1 (MS2). MR1 has MD1's VSG at twice its width, so it carries at most
*   I1 = 2 I_d when its pin is its source, and more when it is the drain:
*   the series pair is bounded by I1 in either polarity. Small-signal
*   R = 2 Ut/I1; the large-signal R grows with the swing.
*   At 32.768 kHz CG1 (CG2) makes the gate follow its pin, so MD1 and MR1
*   see no swing between pin and gate: no rectification, no peak detection.
*   The sinks are saturated, so the gates' swing does not change I_d.
*   I_d leaves XIN through MD1; MPRET returns a matched copy into XIN, so the
*   RFB carries only the difference (XOUT is driven by the OTA and needs
*   none).
* Why thick-oxide NMOS (sg13_hv_nmos) for the pA sinks: sg13_lv NMOS conduct
*   0.2-4 nA at VGS = 0 at ff 70 C (0.15u/0.13u to 1u/1u), so no lv sink or
*   mirror holds 10 pA there; the hv device conducts 0.6 pA at VGS = 0.
* Currents (MPR's copy of the 50 nA mirror: ~40 / 86 / 205 pA at ss_cold /
*   tt / ff_hot, OTA bench): I_d = I_ref/8 = 5 / 11 / 26 pA; I1 = 2 I_d =
*   10 / 22 / 51 pA, so R = 2 Ut/I1 ~ 4.7 / 2.4 / 1.15 GOhm, and I1 carries
*   the input junction's 16 pA at ff_hot. Total ~0.1-0.3 nA.
* Amplitude window: bounded for any swing that keeps MR1/MR2 in weak
*   inversion with their junctions reverse-biased: pins within VDD.
.subckt sawxo_rfb XIN XOUT IBIAS VDD VSS
* MPR: 0.15u/32u, gate on the OTA's 50 nA mirror (M0, W/L 1) - reference
*   I_ref ~0.13-0.38 nA into the hv NMOS diode; L >= 2 um
XMPR NR IBIAS VDD VDD sg13_lv_pmos w=0.15u l=32u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* MNR: 9 x 1u/1u sg13_hv_nmos diode - gate line NR of the pA sinks, VGS
*   ~0.35 V at ss_cold (MPR keeps VSD >= 0.2 V)
XMNR NR NR VSS VSS sg13_hv_nmos w=9u l=1u ng=9 ad=1.7p as=1.7p pd=13.4u ps=13.4u
* MS1/MS2: 1u/1u hv NMOS, one finger of MNR - sinks I_d = I_ref/9 from G1/G2
*   (VDS = gate level ~0.2 V: saturated)
XMS1 G1 NR VSS VSS sg13_hv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMS2 G2 NR VSS VSS sg13_hv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* MST: 1u/1u hv NMOS, a third copy - I_d for the return mirror MPT/MPRET
XMST NT NR VSS VSS sg13_hv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* MPT/MPRET: 0.3u/4u PMOS 1:1 mirror - returns I_d into XIN (VSD = VSB of the
*   OTA's input, ~0.19 V); long L for its matching at pA
XMPT NT NT VDD VDD sg13_lv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPRET XIN NT VDD VDD sg13_lv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* MD1/MD2: 0.3u/4u PMOS diodes, pin to gate node - set VSG(MR) at I_d;
*   long and narrow so that their VSG = 0 leakage (~1 pA at ff_hot) stays
*   well under I_d (a 0.6u/1u diode sat at 11 mV VSG at ff_hot, R 0.7 GOhm)
XMD1 G1 G1 XIN VDD sg13_lv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMD2 G2 G2 XOUT VDD sg13_lv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* MR1/MR2: 2 x 0.3u/4u - twice MD's width, same finger: I1 = 2 I_d
XMR1 MID G1 XIN VDD sg13_lv_pmos w=0.6u l=4u ng=2 ad=0.087p as=0.204p pd=0.88u ps=1.88u
XMR2 MID G2 XOUT VDD sg13_lv_pmos w=0.6u l=4u ng=2 ad=0.087p as=0.204p pd=0.88u ps=1.88u
* CG1/CG2: 18.2u square cap_cmim (0.5 pF) - 10 MOhm at 32.768 kHz, 20x the
*   gate node's own ~25 fF and far below the diode's 1/gm (>= 2 GOhm): the
*   gate follows its pin; bottom plate (MINUS) on the crystal node
XCG1 G1 XIN cap_cmim w=18.2u l=18.2u
XCG2 G2 XOUT cap_cmim w=18.2u l=18.2u
.ends sawxo_rfb
