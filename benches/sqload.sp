sqload bench: the squarer's load on XIN at 32.768 kHz, VDD 0.55 to 0.70 V
* The squarer alone, as the duty bench drives it: its input node stands for
* XIN at load code 0 (the load bank's fixed cap_cmim, 9.8 pF, plus 1.8 pF
* of pin and wire, stated estimate), held at VDD - 0.25 V through RB
* (1 GOhm, the feedback pseudo-resistor's stand-in); OUT drives the level
* shifter through the top level's 5 fF wire estimate, CLK_OUT 20 fF. A
* 0 V source VSQ between the node and the squarer's IN carries the current
* into the squarer; an AC current into the node drives it. The squarer's
* input admittance is Y = i(VSQ) / v(SQIN), taken at its operating point
* (no swing at IN: the state the whole circuit's AC benches see).
* At each VDD (0.55, 0.60, 0.65, 0.70 V; VDDH at the run's corner) the
* operating point is reached by continuation in the supply (a DC sweep of
* VDD from 0.3 V, its end point sourced back as .nodeset lines,
* benches/seed_op.sh).
* Figures: sq_cin_ff (largest Im Y / w over VDD), sq_cin_min_ff (smallest),
* sq_cin_span_ff (largest minus smallest), sq_gin_max_ns (largest Re Y),
* and at each VDD sq_cin_ff_vNNN, sq_gin_ns_vNNN. Writes sqload_y_vNNN.txt,
* Y from 1 kHz to 1 MHz (a resonance of the bias loop shows there).
.param fxo=32768
VVDD VDD 0 {vdd}
VVDDH VDDH 0 {vddh}
* crystal node at code 0
XCN XIN 0 cap_cmim w=80.75u l=80.75u
CPIN XIN 0 1.8p
VBIAS NB 0 {vdd-0.25}
RB NB XIN 1G
IAC 0 XIN dc 0 ac 1
VSQ XIN SQIN 0
* IBIAS: the bias DAC's 50 nA (code 8, ideal sink) drawn through a PMOS
* diode sized as the OTA's M0 (2 x 1u/2u), its body 0.19 V below VDD as the
* OTA's VCM holds M0's (the OTA header's VSB, 0.18-0.20 V)
VVCM VCM VDD -0.19
XM0 IBIAS IBIAS VDD VCM sg13_lv_pmos w=2u l=2u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
IBS IBIAS 0 50n
XSQ SQIN SQ IBIAS VDD 0 sawxo_squarer
* wire estimate: squarer to level shifter, as in the top level
CWSQ SQ 0 5f
XLS SQ CLK_OUT VDD VDDH 0 sawxo_lshift
CL CLK_OUT 0 20f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let w = 2*3.14159265*32768
let cmax = -1e9
let cmin = 1e9
let gmax = -1e9
foreach mv 550 600 650 700
  let vv = $mv/1000
  let vbv = vv - 0.25
  dc vvdd 0.3 $&vv 0.01
  wrnodev dcsol.txt
  shell sh $ROOT/benches/seed_op.sh run.sp dcsol.txt seeded.sp
  source seeded.sp
  destroy all
  alter vvdd dc = vv
  alter vbias dc = vbv
  ac lin 1 32768 32768
  let yin = i(vsq)/v(sqin)
  let cff = 1e15*imag(yin)/w
  let gns = 1e9*real(yin)
  echo "sq_cin_ff_v$mv = $&cff"
  echo "sq_gin_ns_v$mv = $&gns"
  * the extremes are kept in the const plot, which destroy all leaves
  set cffs = "$&cff"
  set gnss = "$&gns"
  destroy all
  let cff = $cffs
  let gns = $gnss
  if cff gt cmax
    let cmax = cff
  end
  if cff lt cmin
    let cmin = cff
  end
  if gns gt gmax
    let gmax = gns
  end
  ac dec 10 1k 1meg
  let yre = real(i(vsq)/v(sqin))
  let yim = imag(i(vsq)/v(sqin))
  set fname = "sqload_y_v{$mv}.txt"
  wrdata $fname yre yim
  destroy all
end
let span = cmax - cmin
echo "sq_cin_ff = $&cmax"
echo "sq_cin_min_ff = $&cmin"
echo "sq_cin_span_ff = $&span"
echo "sq_gin_max_ns = $&gmax"
.endc
.end
