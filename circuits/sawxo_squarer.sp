* sawxo_squarer: self-biased inverter squarer, AC-coupled to XIN.
* Ports: IN (crystal node XIN) OUT (VDD-domain square) VDD VSS
* Budget: <= 150 nA at tt; works from 50 mV peak at IN; load on IN <= 0.3 pF;
*   bias settles in <= 20 crystal cycles from supply-on.
* How the bias is held: the gate node G sits where the output OUT is high
*   exactly half the time. The pseudo-resistor is a pair of pA current
*   sources steered by OUT/OUTB: MA (PMOS, from VDD) pushes G up while OUT is
*   low, MB (NMOS, to VSS) pulls G down while OUT is high. MB mirrors MA's
*   copy MAR, so the charge into G balances only at 50 % duty, whatever the
*   trip points and the amplitude. A plain resistor from OUT1 to G would
*   settle where the mean of OUT1 equals the trip voltage: duty =
*   Vtrip/VDD, 43-53 % over the corners before the level shifter's share.
*   The replica inverter gives VR (the trip voltage, a DC node) for the
*   source gates; MSN/MSP follow VR onto G with a dead zone of a few tens of
*   mV and pull a large start-up offset back within a few cycles.
*   Settling of the duty loop: ~5 cycles at tt, ~100 at ss_cold (10 pA).
* Stacks at ss, 0.55 V, 0 C (operating point of the cell alone, IN at
*   0.30 V, ngspice op; tt and ff_hot in brackets):
*   MP1/MN1, MP3/MN3 (class A at the trip): VR = 0.239 V [0.273, 0.367];
*     PMOS VSG 0.311 V, NMOS VGS 0.239 V, both VDS >= 0.24 V (> 4 UT)
*     saturated; 2.25 nA per inverter [31 nA, 177 nA]
*   MAR -> MND: VSD(MAR) 0.446 V, VBN = 0.104 V [0.109, 0.105]
*     (4.4 UT, MND saturated); 10.7 pA [194 pA, 1.26 nA]
*   MA, MB while steered to G (G ~ VR): VSD(MA) ~0.31 V, VDS(MB) ~0.24 V,
*     both saturated; switches drop < 1 mV at 10 pA
.subckt sawxo_squarer IN OUT VDD VSS
* Cc: 0.25 pF (12.85 um square) - 5x the gate node's own capacitance (about
*   50 fF), so G keeps ~83 % of the XIN swing; in series with it, under the
*   0.3 pF load budget. Bottom plate (MINUS) on the low-impedance crystal node.
XCC G IN cap_cmim w=12.85u l=12.85u
* first inverter, class A at its trip point (~0.27 V at tt)
* MN1: 0.15/10 - the current setter: ~25 nA at tt at the trip point
XMN1 OUT1 G VSS VSS sg13_lv_nmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* MP1: 2/4 - W/L 33x MN1's, the subthreshold strength ratio that puts the trip near VDD/2
XMP1 OUT1 G VDD VDD sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* replica inverter, input tied to output: VR = trip voltage of the first inverter
* MN3, MP3: same sizes as MN1, MP1 so that VR tracks the trip at every corner
XMN3 VR VR VSS VSS sg13_lv_nmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP3 VR VR VDD VDD sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* pseudo-resistor: switched current sources OUT1 -> G
* MAR: 0.3/120 - W/L 1/200 of MP3 at the same VSG: ~0.12 nA at tt; sets the
*   pseudo-resistor current (ff_hot ~1 nA keeps the triangle it adds on G
*   below the 50 mV sine's slope; ss_cold ~10 pA)
XMAR VBN VR VDD VDD sg13_lv_pmos w=0.3u l=120u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* MND: 0.15/120 - diode for MAR's current; narrow and long so that VBN
*   (~0.13 V at ss_cold) keeps MND saturated like MB (at 0.3/60 VBN was
*   76 mV, 3.2 UT at 0 C: MND 4 % short of MB); 18 um2 for ~1 mV sigma
XMND VBN VBN VSS VSS sg13_lv_nmos w=0.15u l=120u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* The two current sources are steered, not switched: in the other half
*   cycle each dumps its current into VR (the replica's low-impedance node,
*   within ~40 mV of G), so the off switch sits at VGS ~ -0.3 V and leaks
*   nothing into G (a drain switch left its source at the rail: VGS = 0, and
*   the NMOS switch leaked 30 pA into G at tt, 15 % of MB's current).
* MA: copy of MAR (source on VDD, same VSG): the pseudo-resistor's up current
XMA NA VR VDD VDD sg13_lv_pmos w=0.3u l=120u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* SWA, SWA2: 0.15/0.13 - steer MA's current to G while OUT is low (OUT1
*   high), to VR while OUT is high (OUTB low); nA capacity, >10x MA's current.
*   Minimum size: each fF on NA, NB or G moves a charge per edge comparable
*   with MA's 0.15 fC per half cycle at ss_cold (at 0.15/1 the switches' gate
*   capacitance held the duty at 46 %). All four switches see OUT or OUTB,
*   both fast edges (with OUT1, 8 us edges at ss_cold, on SWA2/SWB2 the
*   split during its edges left the duty at 54 %).
XSWA G OUT NA VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XSWA2 VR OUTB NA VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* MB: copy of MND (source on VSS, same VGS): the down current, equal to MA's
XMB NB VBN VSS VSS sg13_lv_nmos w=0.15u l=120u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* SWB, SWB2: 0.15/0.13 (as SWA) - steer MB's current from G while OUT is
*   high (OUT1 low), from VR while OUT is low (OUTB high)
XSWB G OUT NB VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XSWB2 VR OUTB NB VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* start-up followers VR -> G (off within a few tens of mV of VR)
* MSN: 0.15/50 - at 40 mV below VR ~5 % of MA's current; at 0.2 V below, ~1 nA
XMSN VDD VR G VSS sg13_lv_nmos w=0.15u l=50u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* MSP: 1.5/15 - W/L 33x MSN's, the same PMOS/NMOS strength ratio as the inverter
XMSP VSS VR G VDD sg13_lv_pmos w=1.5u l=15u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* second inverter: VDD-domain square at OUT; long L keeps its crowbar current
*   low while OUT1 crosses mid-rail (~1 us per edge at 50 mV)
* MN2: 0.15/5, MP2: 1/2 - same strength ratio as the first inverter, half its L
XMN2 OUT OUT1 VSS VSS sg13_lv_nmos w=0.15u l=5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP2 OUT OUT1 VDD VDD sg13_lv_pmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* OUTB for the steering switches; OUT's edges are sharp, so L = 1 um is enough
* MN5 0.15/1, MP5 0.6/1
XMN5 OUTB OUT VSS VSS sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP5 OUTB OUT VDD VDD sg13_lv_pmos w=0.6u l=1u ad=0.204p as=0.204p pd=1.88u ps=1.88u
.ends sawxo_squarer
