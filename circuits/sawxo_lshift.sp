* sawxo_lshift: current-mirror level shifter VDD -> VDDH, with output buffer.
* Ports: IN (VDD-domain square from the squarer) OUT (CLK_OUT, VDDH CMOS)
*        VDD (0.55-0.70 V) VDDH (1.08-1.32 V) VSS
* Budget: <= 75 nA average from VDDH; reference branch <= 150 nA while on
*   (design-review finding R6); rise and fall delays within +/-1.5 us of each
*   other (duty 45-55 % at 32.768 kHz).
* How: IN high turns on MN1, whose current, mirrored by MP1/MP2, pulls Y up;
*   IN low turns on MN2 (driven by INB), which pulls Y down while the mirror
*   is off. MN1 is long, so the reference branch is current-limited: it is the
*   only static path (IN high half the time). MN1 and MN2 are equal, so Y
*   rises and falls with about the same current.
.subckt sawxo_lshift IN OUT VDD VDDH VSS
* input inverter in the VDD domain: INB for the pull-down side
* MNA 0.15/1, MPA 1/1 - PMOS ~7x W/L for a mid-rail trip with a fast (~0.5 us)
*   input edge; L = 1 um limits the crowbar current while IN crosses
XMNA INB IN VSS VSS sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMPA INB IN VDD VDD sg13_lv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* MN1: 0.15/60 - reference branch limited to <= 150 nA while on (R6):
*   137 nA at VGS 0.70 V ff 70 C, 82 nA tt, 46 nA ss_cold (0.15/15 drew 300 nA
*   at tt); 46 nA still slews Y in ~0.1 us
XMN1 D1 IN VSS VSS sg13_lv_nmos w=0.15u l=60u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* MP1, MP2: 0.5/1 - 1:1 mirror at VDDH; short, so D1 moves little and fast
XMP1 D1 D1 VDDH VDDH sg13_lv_pmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMP2 Y D1 VDDH VDDH sg13_lv_pmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* MN2: 0.15/60 - equal to MN1: the fall current matches the rise current
XMN2 Y INB VSS VSS sg13_lv_nmos w=0.15u l=60u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* output buffer at VDDH
* MN3 0.15/2, MP3 0.3/2 - first stage, long L: Y moves at ~1 V/us, and a
*   short inverter would draw microamperes while Y crosses mid-rail
XMN3 YB Y VSS VSS sg13_lv_nmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP3 YB Y VDDH VDDH sg13_lv_pmos w=0.3u l=2u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* MN4 0.3/0.13, MP4 0.6/0.13 - drive CLK_OUT (20 fF next stage and wire) in ns
XMN4 OUT YB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMP4 OUT YB VDDH VDDH sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
.ends sawxo_lshift
