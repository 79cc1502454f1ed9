* sawxo_squarer: self-biased inverter squarer, AC-coupled to XIN.
* Ports: IN (crystal node XIN) OUT (VDD-domain square) VDD VSS
* Budget: <= 150 nA at tt; works from 50 mV peak at IN; load on IN <= 0.3 pF;
*   bias settles in <= 20 crystal cycles from supply-on.
* How the bias is held: the gate node G sits where the first inverter's output
*   OUT1 is high exactly half the time. The pseudo-resistor is a pair of
*   pA current sources from OUT1 to G: MA (PMOS) pushes G up while OUT1 is
*   high, MB (NMOS) pulls G down while OUT1 is low. MB mirrors MA's copy MAR,
*   so the charge into G balances only at 50 % duty, whatever the trip point
*   and the amplitude. A plain resistor from OUT1 to G would settle where the
*   mean of OUT1 equals the trip voltage: duty = Vtrip/VDD, 43-53 % over the
*   corners before the level shifter adds its share.
*   The replica inverter gives VR (the trip voltage, a DC node) for the
*   source gates; MSN/MSP follow VR onto G with a dead zone of a few tens of
*   mV, so a large start-up offset is slewed in microseconds.
* Stacks at ss, 0.55 V, 0 C (operating point of benches/duty.sp at ss_cold):
*   see the note at the end of this file.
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
* MND: 0.3/60 - diode for MAR's current; long and narrow so VBN (~0.13 V)
*   keeps MND saturated like MB; 18 um2 for ~1 mV sigma against MB
XMND VBN VBN VSS VSS sg13_lv_nmos w=0.3u l=60u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* MA: copy of MAR (source on VDD, same VSG): the pseudo-resistor's up current
XMA NA VR VDD VDD sg13_lv_pmos w=0.3u l=120u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* SWA: 0.15/1 - passes MA's current to G while OUT is low (OUT1 high)
XSWA G OUT NA VDD sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* MB: copy of MND (source on VSS, same VGS): the down current, equal to MA's
XMB NB VBN VSS VSS sg13_lv_nmos w=0.3u l=60u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* SWB: 0.15/1 - passes MB's current from G while OUT is high (OUT1 low)
XSWB G OUT NB VSS sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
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
.ends sawxo_squarer
