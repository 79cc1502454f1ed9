* sawxo_lshift: current-mirror level shifter VDD -> VDDH, with output buffer.
* Ports: IN (VDD-domain square from the squarer) OUT (CLK_OUT, VDDH CMOS)
*        VDD (0.55-0.70 V) VDDH (1.08-1.32 V) VSS
* Budget: <= 75 nA average from VDDH at every corner; reference branch
*   <= 150 nA while on (design-review finding R6); rise and fall delays
*   within +/-1.5 us of each other (duty 45-55 % at 32.768 kHz).
* How: IN high turns on the switch MN1; the reference branch then carries
*   the current of MN1L, a long NMOS whose gate sits on VDD, and MP1/MP2
*   copy it 1:3 to pull Y up. IN low turns MN1 off and MN2 (driven by INB)
*   pulls Y down while the mirror is off. The reference branch is the only
*   static path (IN high half the time), so the average from VDDH is about
*   half of MN1L's current plus the buffer's edges. The switch and the
*   current limit are two devices: a single long NMOS gated by IN (0.15/100
*   tried) coupled IN's edge onto D1, which rose to 1.87 V (0.8 V above
*   VDDH) at ss_cold and took ~0.4 us to discharge, so Y rose 180 ns later
*   than it fell; MN1L's gate does not move, and the 0.15/1 switch's gate
*   holds little charge.
* Reference branch while on (MN1L at VGS = VDD, ngspice op): 25 nA ss_cold,
*   42 nA tt, 69 nA ff_hot; 76 nA at most (fs, 0.70 V, 1.08 V, 0 C).
* Figures (duty bench, schematic, `signoff sim signoff/sawxo.toml duty`,
*   --samples 0 at each corner; average from VDDH ils_na, duty at CLK_OUT):
*   tt 25.2 nA, 50.46 %; ss_cold 13.8 nA, 49.73 %; ff_hot 51.4 nA, 51.25 %
*   (first cut, 0.15/60 gated by IN: 46.0, 24.4, 85.1 nA; 49.30, 47.83,
*   50.41 %); squarer 53.2 nA at tt. duty_mismatch (--samples 10, tt):
*   49.88 to 51.54 %, ils_na 24.2 to 26.4 nA. Delay from the squarer's
*   output (VDD/2) to CLK_OUT (VDDH/2), rise/fall: 36/173 ns tt, 88/302 ns
*   ss_cold, 27/122 ns ff_hot: the cell adds +0.2 to +0.7 % to the duty.
*   Crossings by hand (the duty deck at mos sf/fs/ff, VDD, VDDH, temp;
*   duty, then the squarer's own duty, ils_na): sf 0.55 V 1.32 V 0 C 50.1 %
*   (49.6), 20 nA; sf 0.55 1.32 70 C 51.6 (51.0), 21 nA; sf 0.70 1.08 0 C
*   49.9 (49.7), 31 nA; fs 0.70 1.08 0 C 49.6 (49.3), 40 nA; fs 0.55 1.32
*   70 C 56.1 (55.5), 31 nA; ff 0.55 1.32 70 C 54.8 (54.3), 40 nA.
.subckt sawxo_lshift IN OUT VDD VDDH VSS
* input inverter in the VDD domain: INB for the pull-down side
* MNA 0.15/1, MPA 1/1 - PMOS ~7x W/L for a mid-rail trip with a fast (~0.5 us)
*   input edge; L = 1 um limits the crowbar current while IN crosses
XMNA INB IN VSS VSS sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMPA INB IN VDD VDD sg13_lv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* MN1: 0.15/1 - switch only, sets no current; small gate (0.15 um2) so that
*   IN's edge couples little charge onto D1, and little load on the squarer
XMN1 D1 IN N1 VSS sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* MN1L: 0.15/120 - the current limit (R6), gate on VDD: 69 nA at ff_hot
*   (0.15/60 drew 137 nA there and 85 nA average from VDDH, over budget);
*   its gate is static, so its 18 um2 of channel couples nothing into D1
XMN1L N1 VDD VSS VSS sg13_lv_nmos w=0.15u l=120u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* MP1: 0.15/2, MP2: 0.45/2 - 1:3 mirror at VDDH: Y rises with three times the
*   reference current, which costs only while MN2 still holds Y (no static
*   current: MP2 has no load once Y is high); minimum width keeps D1's
*   capacitance (1.2 um2 of gate) small, so D1 settles in tens of ns
XMP1 D1 D1 VDDH VDDH sg13_lv_pmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP2 Y D1 VDDH VDDH sg13_lv_pmos w=0.45u l=2u ad=0.153p as=0.153p pd=1.58u ps=1.58u
* MN2: 0.15/60 - pull-down; carries no static current (the mirror is off
*   while IN is low), so its size sets only the fall: 46 nA at VGS 0.55 V
*   ss_cold. Long on purpose: with 0.15/10 or 0.15/20 Y fell 2 to 3 times
*   sooner after IN's falling edge, and the duty bench's transient then
*   stopped at some corners ("timestep too small", see the design notes)
XMN2 Y INB VSS VSS sg13_lv_nmos w=0.15u l=60u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* output buffer at VDDH
* MN3 0.15/2, MP3 0.3/2 - first stage, long L: a short inverter would draw
*   microamperes while Y crosses mid-rail; L = 6 um loaded Y and cost more
XMN3 YB Y VSS VSS sg13_lv_nmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP3 YB Y VDDH VDDH sg13_lv_pmos w=0.3u l=2u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* MN4 0.15/0.5, MP4 0.3/0.5 - drive CLK_OUT (20 fF next stage and wire) in
*   a few ns; in place of the first cut's 0.3/0.13, 0.6/0.13, whose crowbar
*   current while YB crosses mid-rail cost 2 nA more at ff_hot
XMN4 OUT YB VSS VSS sg13_lv_nmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP4 OUT YB VDDH VDDH sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends sawxo_lshift
