# SAWXO design notes

Each design failure met, as symptom, cause and fix. Figures name the bench
and corner they were read from (schematic simulations; `signoff sim
signoff/sawxo.toml BENCH --corner C --samples 0` unless said otherwise).

## Load bank (sawxo_load_bank)

- **Bank too small to trim a slow crystal in oscillation.** Symptom: with the
  planned 11.0 pF fixed + 44 fF unit, code 0 at ss_cold lands at +15.3 ppm
  once the OTA's large-signal Gm has fallen to the critical ~0.6 uS (the
  Pierce equation of the architecture, evaluated with gm, go = 0.3 uS and
  C0 = 1.2 pF at each corner and crossing), so a -20 ppm crystal can't be
  pulled to nominal. Cause: the bank was sized at the small-signal gm, whose
  pull through C0 adds ~40 ppm at code 0. Fix: 9.8 pF fixed + 49 fF unit:
  code 0 at >= +29 ppm at critical Gm everywhere, code 255 <= -26 ppm, the
  largest step 1.61 ppm at the worst crossing (same equation).
- **Off bits leak at ff_hot.** Symptom: first cut at ff_hot: off bits at
  ~5 nS each, LSB leftover 11 fF, leakage 5.5 nA (bank bench). Cause: the off
  switch (0.15/0.13 um) leaks 216 pA at ff 70 C and the holder PMOS has to
  out-leak it; the node conductance is about (Ip - In)/Ut. Fix: a stack of
  three switches (49 pA) and a weaker holder (0.15/0.4 um): 1.1 nS a bit,
  2 fF leftover, 0.79 nA. The >= 10 GOhm off element of the plan is not
  reached at ff_hot (0.4-0.9 GOhm); listed in signoff/pending.
- **Bottom-plate parasitic stays on the off bit.** Symptom: estimate of the
  Metal5 plate's capacitance to substrate (7.1 aF/um^2 + 27.5 aF/um, from the
  kit's Magic extraction rules) on the switched node: 70-140 fF on the MSB
  against the 12 fF (LSB/4) limit. Cause: top plate on PAD puts the bottom
  plate on the switched node. Fix: bottom plate (MINUS) on PAD, top plate on
  the switched node; the 170 fF then loads PAD as fixed capacitance.
- **Longer switches leak more.** Symptom: at ff_hot, 0.7 V, 1 um wide: 0.7 nA
  at L 0.13 um, 5.6 nA at L 0.5 um. Cause: the halo implant raises the
  threshold at minimum L. Fix: switches at L = 0.13 um.

## Bias DAC (sawxo_bias_dac)

- **Reference diode too low at ff_hot.** Symptom: with 0.5/10 um units the
  diode's VGS was 0.06 V at ff_hot (drain below 4 Ut). Cause: sg13_lv's
  long-channel threshold is very low. Fix: narrow long units 0.15/20 um raise
  it to 0.08-0.27 V; IBIAS is still +9.8 % at ff_hot (54.9 nA at code 8):
  the diode's drain sits at 0.1 V against the output's 0.35 V. A follower
  that lifts the diode's drain above its gate is the next step (not built).
- **Output moves with its drain voltage.** Symptom: 7 % between 0.30 and
  0.45 V at the IBIAS pin with 2 um wide units. Cause: drain-voltage
  sensitivity in weak inversion even at long L. Fix: 0.15 um width and 12 mV
  of rhigh degeneration: 1.8 % over the pushing range (dac bench,
  ibias8_push_pct), which counts against the OTA's +/-3 % gm budget.

## OTA (sawxo_ota) and feedback pseudo-resistor (sawxo_rfb)

- **Output from the driven side was not inverting.** Symptom: with the
  output sink mirrored from the driven node A, a rise at XIN lowered the
  current drawn from XOUT (ota bench, sign of y21). Cause: a rise at the body
  of M1 lowers M1's current, so A falls and a sink mirrored from A draws less.
  Fix: XOUT is pulled down by an NMOS mirrored from the other node (B) and
  pulled up by a PMOS mirror of A: both halves carry signal, 16-21 uS per uA
  of output branch.
- **Forward body bias of 0.25 V pushed XIN away from XOUT.** Symptom: at VSB
  0.23 V the XIN - XOUT DC difference reached 90-370 mV at ff_hot. Cause: the
  input's forward-biased source junction injects current into XIN, which the
  >= 1 GOhm RFB must carry. Fix: VSB ~0.18-0.20 V from a VCM generator that
  takes the difference of two PMOS gate voltages referenced to VDD; XOUT can
  then rise only ~0.1-0.15 V above its DC level.
- **gm lag.** Symptom: gm phase about -1.2 deg at 32.768 kHz. Cause: the pole
  of node B. Fix: a ~100 fF lead capacitor (cap_cmim) from XIN to B:
  -0.2 to -0.55 deg.
- **gm moves with VDD.** Symptom: gm(0.70 V)/gm(0.55 V) = 1.08-1.10 at first,
  1.04-1.06 now (ota bench), against +/-3 % (R3). Cause: the NMOS output
  mirrors' drains sit at nodes that follow VDD, and in weak inversion their
  current rises ~3 % per 0.1 V of drain voltage. Denser devices helped; a
  cascode on the XOUT sink reached ~1.02-1.03 but leaves the sink in triode at
  ss_cold. Open: listed in signoff/pending (row ota_gm_vdd and pushing).

## Squarer (sawxo_squarer) and level shifter (sawxo_lshift)

- **Duty would sit at Vtrip/VDD.** Symptom: a pseudo-resistor from the first
  inverter's output to its input gave 43-53 % duty over the corners. Cause: it
  balances the mean of the rail-to-rail output against the trip voltage.
  Fix: two matched pA current sources steered by the output (up while OUT is
  low, down while OUT is high) charge the gate only at 50 % duty; a replica
  inverter gives the trip voltage VR as a DC node.
- **Duty 44.5 % at tt with the inverter output as the sources' supply.**
  Cause: their current depends exponentially on how close OUT1 gets to each
  rail. Fix: sources from VDD and VSS, steered by switches.
- **Duty 43 % with drain switches.** Cause: the off NMOS switch sat at VGS = 0
  and leaked 30 pA into the gate (15 % of the source current). Fix: each
  current is steered into VR in its off half, so the off switch sits at
  VGS ~ -0.3 V.
- **Duty 54 % at ss_cold.** Cause: the second pair of switches was driven by
  OUT1, whose edges take 8 us at ss_cold. Fix: all four switches driven from
  OUT and an inverted copy.
- **Duty 44 % at ss_cold with 0.15/1 um switches.** Cause: ~2 fF of switch
  gate capacitance against 0.15 fC a half cycle at 10 pA. Fix: minimum-size
  switches: 47.8 %.
- **Level shifter drew 167 nA average at tt.** Cause: the 0.15/15 um
  reference NMOS carries 300 nA at VGS 0.6 V (R6). Fix: L = 60 um: 82 nA while
  on at tt, 137 nA at ff_hot (85 nA average at ff_hot: over the 75 nA budget,
  listed).
- **Squarer start-up 48 cycles at ss_cold** (target 20, row limit 100). Cause:
  the pseudo-resistor current follows subthreshold current and spreads 120x
  between ss_cold (10 pA) and ff_hot (1.3 nA, the ceiling above which the
  gate swing collapses). Open.

## Whole circuit

- **Operating point of the whole circuit failed.** Symptom: with the load
  banks in place ngspice's operating point failed (gmin and source stepping),
  fell back to a transient operating point and landed at XIN = 0.04 V,
  XOUT = 0.6 V; the AC impedance then showed loss, not negative resistance.
  Cause (found by removing parts, zsweep deck at tt): 2^k repeated unit
  capacitors per bit, each cap_cmim with its 55 mOhm series resistor, on a
  switched node held at pA level by the off-bit holder: the node's pA
  conductance is lost in the rounding next to 128 x 18 S. Fix: one cap_cmim a
  bit, sized to 2^k units at typical (binary ratios within 0.23 LSB at bcs and
  wcs), and itl1 = 2000 in the sign-off options: the pushing bench's failed
  operating points at 0.55 and 0.70 V converge with it.
- **Envelope decays at typical.** Symptom: osc bench at tt: envelope_ratio
  0.984 (start at 0.6 of a 200 mV estimate) and 0.990 (of 100 mV), against
  0.988 for a crystal with no gain; XOUT's mean jumps ~+170 mV to near VDD in
  the first cycles and clips. Cause: the DC bias loop through the first RFB
  (~100 GOhm at tt, unity gain at 0.95 Hz) can't follow the mean-current
  change that the oscillation brings within 200 cycles, and that RFB's
  resistance fell with the swing. Fix: the replica-biased RFB (a few GOhm,
  bounded in both polarities, rising with the swing): biasloop bench at tt,
  unity gain 57 Hz, phase margin 90 deg; osc bench at tt: envelope_ratio
  1.105, XOUT mean shift -1.8 mV.
- **The transient frequency reads about -75 ppm.** Symptom: osc bench at tt,
  f_tran_ppm = -75.5 at code 128, where the impedance sweep puts code 128
  within a few ppm of nominal. Cause: trapezoidal integration with a step of
  T/200 turns each cycle by (w h)^2/12 = 82 ppm less than the exact circuit.
  Fix: none needed; f_tran_ppm is a printed figure, not a row, and the
  frequency rows come from the impedance sweeps. Noted in benches/osc.sp.
- **The supply current is read below the settled amplitude** (second review
  of the plan, S3). Symptom: the osc bench starts at 0.6 of a 100 mV
  estimate and grows only 10 % in 200 cycles (tt), while the envelope's time
  constant is some 2,000 cycles: idd (0.854 uA at tt) is read at an
  amplitude that is not the settled one, and the OTA's mean current rises
  with the swing at its body. Fix: the oscsettle bench brackets the start
  amplitude between a growing and a decaying envelope and reads idd in a run
  started inside the bracket (row idd_settled); the osc bench keeps its
  reduced start for the startup row.

## Benches

- **False operating points of the whole circuit.** Symptom: loadcode bench
  at tt: codes 0 and 16 read Rneg = -15 kOhm (loss) between codes at
  +400..+770 kOhm, and the critical-gm finder reported no oscillation; the
  oscsettle bench's trials at random collapsed or stopped with "timestep too
  small". The operating point at those codes had XIN ~0.06 V, XOUT at VDD,
  the RFB's gates ~0.3 V away from their replica level. Cause: not a second
  state of the circuit: with 0 V sources in series, that solution leaves
  0.53 nA flowing out of the input device's body into XIN with nothing to
  take it (the balanced solution sums to 0.01 pA), so ngspice stopped at a
  false convergence; which code hits it follows the solver's path (gmin and
  gminsteps did not matter; tighter reltol/abstol/vntol made every code hit
  it). A 3 s transient from the balanced point stays there (XIN 0.41636 V at
  10 ms and at 3 s, tt, code 1). Fix: the whole-circuit decks use KLU (one
  false point in 256 codes at tt, against 3 in 11 with the default solver),
  and redo a sweep or run whose operating point is false with a 1-2 fA kick
  into XIN (IKICK in benches/top_env.inc), which changes the solver's path
  (code 21 at tt: false without, balanced with +1 fA). The benches print
  the retries and what stayed false (rows op_state_*).
- **No operating point of the whole circuit at ss_cold.** Symptom: `signoff
  run` (commit fddd657): at ss_cold every whole-circuit operating point
  fails dynamic gmin, true gmin and source stepping, and ngspice's
  transient fallback lands at XIN ~0.03 V, XOUT at VDD (rneg, loadcode,
  pushing, biasloop; the OTA block bench at ss_cold reads gm(0.70)/gm(0.55)
  = 3.04 and a -99 mV stack from the same fallback; the ppf bench reads
  alpha 0.0016). Tried on the loadcode deck at ss_cold, code 0, none
  converging: KLU and the default solver, gmin 1e-15, gminfactor 3 and 100,
  pivrel 0.5, nodesets on XIN, XOUT, the RFB's, the OTA's and the banks'
  inner nodes, a 1 GOhm helper between XIN and XOUT, ideal 100 GOhm gate
  holds in the RFB, each of the squarer, level shifter, DAC or banks taken
  out. Converged (XIN = XOUT = 0.350 V): every cap_cmim replaced by an ideal
  C together with the nodesets, gmin 1e-15 and KLU; ideal C on the RFB,
  OTA, squarer or bank capacitors alone was not enough. Cause (partly
  understood): at 0 C the RFB's gate holds and the banks' off plates are
  held at fA, against the 55 mOhm (18 S) series resistor inside each
  cap_cmim; the Newton steps at those nodes lose their currents in the
  rounding. Open: listed in signoff/pending under each row it voids at
  ss_cold. The osc bench's transient at ss_cold does start and meets its
  rows.
- **The osc bench stops at ff_hot.** Symptom: `signoff run` (commits
  fa9c2cd and d3eaea2): at ff_hot the 200-cycle transient stops at 2.31 ms
  with "timestep too small" at node vdd. Cause: not found yet. Open: rows
  startup, function, amplitude and op_state_osc in signoff/pending.
- **The whole circuit's gm moves with VDD, the OTA bench's does not.**
  Symptom: pushing 5.59 ppm at tt (limit 5) while the OTA bench reads
  gm(0.70 V)/gm(0.55 V) = 1.002. The whole circuit's Rneg at code 0 rises
  5.5 % from 0.55 to 0.70 V. With the blocks' supplies split by 0 V sources
  (operating point at tt, code 128), the OTA draws 4.4 % more there, the
  squarer 100 to 432 nA and the level shifter 41 to 209 nA at their trip
  points (no oscillation). Cause: not settled; the DAC's own 1.8 % is part
  of it. Open: row pushing in signoff/pending.
- **False operating points under mismatch.** Symptom: `signoff run`: 6 of
  8 loadcode mismatch samples and 6 of 10 rneg samples at tt keep false
  sweeps after four kicks (sample 1, code 0: XIN 0.07 V, 86 pA unbalanced at
  XIN, for kicks from 1 fA to 1 pA). Open: rows load_monotonic_mismatch and
  op_state_rneg_mismatch in signoff/pending.
- **The load-code bench took CI past 30 minutes.** Symptom: `signoff run`
  took 33.5 minutes (commit fddd657): the loadcode bench swept all 256
  codes of the whole circuit, 7 minutes alone and 15-20 under load, at 3
  corners and 8 mismatch samples; each code's operating point takes ~1,900
  Newton iterations (dynamic gmin stepping). Cause: one operating point a
  code. Fix: each bank bit is a shunt branch at its pin whose operating point
  follows its own code line alone, so the Y matrix at any code is Y(0) plus
  the sum of its bits' Y(2^k) - Y(0): the deck measures the two-port at code
  0 and the eight one-bit codes and sweeps 4 more codes directly as a check
  (compose_err_max_ppm 0.0005 ppm at tt, row load_compose), 31 operating
  points in place of 256: 48 s alone at tt, the same steps and critical-gm
  figures as the 256-code sweep to 0.001 ppm; the rneg bench bisects for its
  binding code in 10 sweeps. CI: 18.8 minutes.
- **The critical-gm frequency was misread with an output conductance.**
  Symptom: a first finder scaled the real part of the pin impedance (C0
  taken out) by gm_crit/gm; its test with go = 0.3 uS read 42.0 ppm where
  bisecting gm in the full two-port gives 25.5 ppm. Cause: with go the term
  gm/(Y1 Y2) is complex, so gm moves the reactance too. Fix: the zsweep
  bench writes the two-port's Z matrix at codes 0, 128 and 255; the finder
  scales the Y matrix's non-reciprocal part (y21 - y12, the
  transconductance) and keeps every capacitance and conductance
  (tests/test_xomeas.py, within 0.01 ppm of the brute-force bisection).

- **Bench scalars lost between analyses.** Symptom: a figure computed before
  an `ac` command read as unknown after it. Cause: ngspice `let` vectors
  belong to the current plot. Fix: keep them in `set` variables, refer to
  the plot by name, or `destroy all` between analyses so that the constant
  plot is current again. A `.param` named `ln` clashes with the log function.
- **Bench crystal started with the wrong amplitude.** Symptom: a passive
  crystal started at 500 nA rang at 857 nA (tests/cases/passive_xtal.sp).
  Cause: with both pins floating at DC the operating point failed and ngspice
  fell back to a transient operating point, which charged Cm. Fix: DC paths
  to ground in the case (100 GOhm, under 1 ohm of series loss), and the
  motional arm started by a source that holds Cm charged to i0 sqrt(Lm/Cm)
  (no current at DC) and drops at 1 ps.
