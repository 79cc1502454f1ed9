* sawxo_squarer: self-biased inverter squarer, AC-coupled to XIN, with a
* first-order duty servo fed from the OTA's bias current.
* Ports: IN (crystal node XIN) OUT (VDD-domain square to sawxo_lshift)
*        IBIAS (the OTA's bias net, gate and drain of its PMOS diode M0:
*        50 nA at bias code 8; read by one PMOS gate, no current taken)
*        VDD (0.55-0.70 V) VSS
* Budget: <= 150 nA from VDD at tt at the minimum amplitude; duty 45-55 %
*   at CLK_OUT (with the level shifter) from 50 mV to 250 mV peak at IN,
*   the amplitude window it is designed for (Cc passes ~85 % to the gate
*   node G); load on XIN <= 0.3 pF and its span over VDD <= 20 fF; bias
*   settled from supply-on in <= 100 crystal cycles (aim 20); static when
*   IN carries no swing (before start-up, DC benches).
* How the bias is held: G is AC-coupled; its DC level is VR, the trip
*   voltage of the first inverter (replica MN3/MP3, a DC node), held by a
*   conductance from G to VR: the NMOS pair XNG/XNR, each device diode-
*   connected (gate and drain on G, on VR), on a tail 2I (MB1 + MB2), with
*   a matched source I into each side (MA into G, MA2 into VR). Out of G
*   flows I tanh((G - VR)/2nUT), odd in G - VR, so the mean of G sits at
*   VR whatever the amplitude; the first inverter trips at VR (matched
*   loads on OUT1 and VR). I is a copy of the OTA's bias current (MPI on
*   IBIAS), not of the inverter's: 0.25 / 0.33 / 0.45 nA at ss_cold / tt /
*   ff_hot (the benches' IBIAS stand-in: 50 nA through a PMOS diode sized
*   as M0). The servo's conductance I/2nUT (~4-6 nS) stays far under
*   w (Cc + C_G) ~ 120 nS at every corner, so it moves XIN's capacitance
*   by a few fF over VDD, while its slew I/C_G still starts the clock at
*   ss_cold. The servo current that tracked the inverter's (75x spread
*   over the corners) gave 56 fF of span at ff_hot and no clock within 130
*   cycles at ss_cold.
* Why it is static at idle: the loop G -> pair -> G has one pole (the
*   pair's conductance into G's ~0.6 pF, ~1-2 kHz) and no gain stage in
*   it (G is sensed, not OUT1): nothing to resonate or chatter. OUT1 is
*   held near VR by the bounded load XLG/XLR/XMPL (gain at the trip
*   10-14), which keeps the first inverter's Miller capacitance off XIN.
*   At idle OUT sits low (the second inverter trips ~25 mV below VR, OUT1
*   sits 8 mV below VR at ss_cold, 3 mV above at ff_hot), except at
*   ss_cold in the first ms after supply-on (figures below).
* Stacks at ss, 0.55 V, 0 C (ngspice op, IN at DC; UT = 23.5 mV):
*   VR = 0.236 V; G - VR = +1.0 mV (tt +1.0, ff_hot -0.5 mV); OUT1 0.229 V;
*     OUT 13 mV
*   MPI: VSD = VDD - VBN = 0.415 V; MND: VDS = VBN = 0.135 V (5.8 UT;
*     ff_hot 47 mV, 1.6 UT: the copies then carry ~1.25x MPI's current,
*     all of them alike (estimate), so the 1:2 and 1:1 ratios hold)
*   MB1/MB2: VDS = NB = 0.126 V (5.4 UT); MB3: VDS = PA = 0.203 V
*   MPA: VSG = 0.347 V; MA, MA2: VSD = 0.313, 0.314 V
*   XNG/XNR: VGS = VDS = 0.111 V
*   XLT: VDS = NL = 0.083 V (3.5 UT: the OUT1 load's tail, common to both
*     sides, sets only the load's gain); XLG/XLR: VGS = VDS = 0.153 V;
*     XMPL: VSD = 0.321 V
*   At 250 mV peak, G's crest (~0.43 V) leaves MA ~0.12 V for a few % of
*   the cycle; over the trough XNG turns off (a diode: no reverse
*   conduction into G).
* Figures (signoff sim signoff/sawxo.toml BENCH --samples 0, each corner
*   ss_cold / tt / ff_hot; IBIAS stand-in as above):
*   duty (CLK_OUT, 50 mV): 48.02 / 49.24 / 47.20 %; duty_mismatch (10
*     samples, tt) 46.41-52.14 %, sigma 1.89 %; isq 6.0 / 66.3 /
*     400 nA (the budget is at tt); idle current (op) 7.1 / 87 / 498 nA
*   sqload (XIN's capacitance at 32.768 kHz over VDD 0.55-0.70 V): 76-89 /
*     91-99 / 111-112 fF, span 12.2 / 8.2 / 1.4 fF; Re Y 5.6 / 7.0 / 14.5 nS
*   sqstart: 39 / 23 / 9 cycles (aim 20 met at ff_hot only: G starts
*     ~0.24 V from VR and moves at I/C_G)
*   whole circuit: pushing 2.75 / 2.84 / 2.58 ppm (code 0; every operating
*     point true, op_false_sweeps 0); rneg 327.7 / 336.3 / 269.0 kOhm; osc
*     at ss_cold and ff_hot runs to its end (clk_ratio 1, envelope 1.082 /
*     1.025, CLK_OUT duty 48.4 % at ss_cold); oscsettle at ss_cold (its
*     0.55 V trials; the 0.70 V trial not run): CLK_OUT 48.6 % at the
*     settled 201 mV
*   amplitude window (duty deck with ain changed, 127 cycles, ngspice
*     transients outside signoff): CLK_OUT 47.7 / 49.4 / 49.6 % at 190 mV
*     and 47.3 / 49.4 / 50.1 % at 250 mV; the mean of G moves -8.8 mV
*     (ss_cold) to +7.3 mV (ff_hot) from VR at 250 mV
*   idle (IN at DC from supply-on, same surroundings, no sine): static at
*     every corner; at ss_cold OUT rests high from 1.7 to 5.6 ms while
*     XIN's DC still rises (Cc drags G ~3 mV above VR), then low
.subckt sawxo_squarer IN OUT IBIAS VDD VSS
* Cc: 0.50 pF (18.2 um square) - ~6x G's own capacitance (~80 fF with the
*   servo pair's gates), so G keeps ~86 % of the swing (43 of 50 mV at
*   tt); the servo's ~5 nS is 1/20 of w Cc and takes little of it. Bottom
*   plate (MINUS) on IN, the low-impedance crystal node.
XCC G IN cap_cmim w=18.2u l=18.2u
* first inverter, class A at its trip point
* MN1: 0.15/10 - the current setter: ~31 nA at tt at the trip point
XMN1 OUT1 G VSS VSS sg13_lv_nmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* MP1: 2/4 - W/L 33x MN1's, the subthreshold strength ratio that puts the trip near VDD/2
XMP1 OUT1 G VDD VDD sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* replica inverter, input tied to output: VR = trip voltage of the first inverter
* MN3, MP3: same sizes as MN1, MP1 so that VR tracks the trip at every corner
XMN3 VR VR VSS VSS sg13_lv_nmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP3 VR VR VDD VDD sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* servo current reference
* MPI: 0.3/20 - gate on IBIAS (the OTA's M0, 2 x 1u/2u at 50 nA): the
*   narrow, long copy gives I = 0.25 / 0.33 / 0.45 nA at ss_cold / tt /
*   ff_hot (1.8x spread; 0.3/64 gave 0.08-0.14 nA and a 69-cycle start at
*   ss_cold); scales with the bias code as the OTA does
XMPI VBN IBIAS VDD VDD sg13_lv_pmos w=0.3u l=20u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* MND: 0.9/120 - diode for MPI's current. The copies below set the
*   servo's balance: an error e of MA against half the tail puts G 2nUT e
*   (~60 mV x e) off VR, so they are wide and long: 108 um2, 0.4 mV
*   sigma(Vth), 0.4 % from the width's 4 nm sigma (at 0.45/120 the
*   10-sample duty spread at tt was 44.5-52.7 %, with the pair at 0.45/20)
XMND VBN VBN VSS VSS sg13_lv_nmos w=0.9u l=120u ad=0.306p as=0.306p pd=2.48u ps=2.48u
* MB1, MB2: two copies of MND: the pair's tail 2I (VDS 0.126 V at ss_cold)
XMB1 NB VBN VSS VSS sg13_lv_nmos w=0.9u l=120u ad=0.306p as=0.306p pd=2.48u ps=2.48u
XMB2 NB VBN VSS VSS sg13_lv_nmos w=0.9u l=120u ad=0.306p as=0.306p pd=2.48u ps=2.48u
* MB3: one copy: I into the PMOS diode MPA
XMB3 PA VBN VSS VSS sg13_lv_nmos w=0.9u l=120u ad=0.306p as=0.306p pd=2.48u ps=2.48u
* MPA: 0.9/60 PMOS diode; MA, MA2: its copies, I into G and I into VR
*   (equal terminal voltages at balance). 54 um2 each (0.3 mV sigma(Vth));
*   at 0.9/120 the gate current of the thin oxide on this node (~90 pA at
*   ff_hot) put G 3.7 mV below VR; at 0.9/60 G sits 0.5 mV below VR there
XMPA PA PA VDD VDD sg13_lv_pmos w=0.9u l=60u ad=0.306p as=0.306p pd=2.48u ps=2.48u
XMA G PA VDD VDD sg13_lv_pmos w=0.9u l=60u ad=0.306p as=0.306p pd=2.48u ps=2.48u
XMA2 VR PA VDD VDD sg13_lv_pmos w=0.9u l=60u ad=0.306p as=0.306p pd=2.48u ps=2.48u
* servo pair: XNG (gate and drain on G) and XNR (on VR), both diodes so
*   their VDS match; their offset is G's offset. 1.8/20: 36 um2, 0.65 mV
*   sigma(Vth); W/L 4x that of 0.45/20 lowers VGS by nUT ln 4, so the tail
*   keeps VDS = 0.126 V (5.4 UT) at ss_cold (0.084 V, 3.6 UT, and G 2.2 mV
*   above VR at 0.45/20). Its gates add ~30 fF to G (G's swing at tt,
*   50 mV: 43 mV, 46 mV at 0.45/20). A diode cannot conduct backwards
*   when G's trough passes below NB (the fixed-gate pair of the earlier
*   servo did, and moved the mean of G)
XNG G G NB VSS sg13_lv_nmos w=1.8u l=20u ad=0.612p as=0.612p pd=4.28u ps=4.28u
XNR VR VR NB VSS sg13_lv_nmos w=1.8u l=20u ad=0.612p as=0.612p pd=4.28u ps=4.28u
* bounded load on OUT1: a diode pair XLG (on OUT1) / XLR (on VR) on the
*   tail XLT, each side fed by a matched PMOS source (XMPL into OUT1,
*   XMPL2 into VR), so the VR side loads the replica as OUT1's side loads
*   the first inverter (trip within 0.15 mV of VR). Near the trip it holds
*   the inverter's small-signal gain to 10-14 (its Miller capacitance on
*   XIN moved with VDD by ~150 fF without it); a large swing saturates
*   the pair and OUT1 still reaches the rails.
* XLT: 0.15/40, gate on VR - tail at ~1/4 of the inverter current
XLT NL VR VSS VSS sg13_lv_nmos w=0.15u l=40u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* XLG, XLR: 1/1 - short and wide, low VGS: the pair's VGS leaves XLT its VDS
XLG OUT1 OUT1 NL VSS sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XLR VR VR NL VSS sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* XMPL, XMPL2: 0.5/8, gate on VR - the matched sources into OUT1 and VR
XMPL OUT1 VR VDD VDD sg13_lv_pmos w=0.5u l=8u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPL2 VR VR VDD VDD sg13_lv_pmos w=0.5u l=8u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* second inverter: VDD-domain square at OUT
* MN2: 0.15/10, MP2: 0.2/1 - trip ~25 mV below VR: at idle OUT1 sits at
*   VR, so OUT rests low and the level shifter off (with a trip at VR, OUT
*   rested mid-rail and the whole circuit's operating point failed at
*   ss_cold). Long NMOS keeps the crowbar current low while OUT1 crosses
XMN2 OUT OUT1 VSS VSS sg13_lv_nmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP2 OUT OUT1 VDD VDD sg13_lv_pmos w=0.2u l=1u ad=0.068p as=0.068p pd=1.08u ps=1.08u
.ends sawxo_squarer
