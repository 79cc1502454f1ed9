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
- **Not monotonic under mismatch (-0.24 ppm, tt sample 7).** Symptom:
  `signoff run` (b5ff3de), loadcode bench, tt sample 7: negative steps at
  every carry into bits 5 and 6 (codes 32, 64, 96, 160, 192, 224), while
  that sample's bit capacitances were binary with margin (bit 6 minus bits
  0-5: +62 fF); nominal smallest step 0.11 ppm against a 0.46 ppm LSB.
  Cause: the off plates' holder conductance (~4 nS a unit at tt): a shunt
  conductance at a pin moves the frequency (~0.02 ppm a nS), a carry swaps
  the holders of several bits (63 to 64: 6 units off, 2 on), and the
  0.15u/1u holder units and the minimum-size reference mirror mismatched
  enough to move bit 6 and 7's off G by up to 22 nS. Attempts: (1) all
  holders at twice their length: 0.18 ppm nominal, but under 2x the off
  stack's 49 pA at ff_hot; (2) holders fed by a replica of an off stack's
  draw (3 x) plus a thick-oxide floor: 0.19-0.21 ppm over the 8 samples,
  but ~3 pA a unit at ss_cold, and the plates then took too long to reach
  their level: poweron 60 ms (not settled) and codestep 120 ms (not back)
  at ss_cold; (3) plates resting at VSS on thick-oxide sinks (no charge
  moved by a code change: codestep 0.9 ms at ss_cold, and the osc
  transient now ran at tt): at power-on the rising pins lift the plates,
  which the pA sinks bring back over ~200 ms, so poweron missed at ss_cold.
  Fix: the same ~0.1 nA holders at 16x the area (0.6u/4u units, 2u/2u
  thick-oxide reference mirror): smallest step 0.159 ppm nominal,
  0.128-0.173 ppm over the 8 samples; bank leftover <= 6.7 fF, leakage
  <= 5.1 nA; poweron 49.4 ms and codestep 81.1 ms at ss_cold. The trade
  stays: holder current (plates' speed) against holder conductance
  (frequency at the carries).
- **Carry 191 to 192 not monotonic at ff, 0.70 V, 0 C, VDDH 1.08 V.**
  Symptom: row load_monotonic_ff_cold (loadcode bench at that crossing,
  each carry into bits 5-7 simulated whole at both codes; commit 14160f9):
  -0.002 ppm at 191 to 192, +0.019 at 223 to 224, +0.040 at 127 to 128;
  the composed smallest step 0.0011 ppm. The same bench at 16 crossings
  (a scratch configuration that adds the `make crossings` corners and six
  more) read 0.008 ppm at ff 0.55 V 0 C, 0.015 at ff 0.70 V 0 C with VDDH
  1.32 V and 0.056 at sf 0.70 V 0 C; the three corners 0.146-0.223. Cause:
  the off plates' holders. A plate's conductance |I_MPH - I_leak|/Ut is
  largest where the stack leaks least and the holder copies most (ff,
  cold: a unit 77 pA, its stack 6 pA), and shows at the pin as loss; a
  carry into bit m turns bits 0..m-1 off and bit m on. With one holder unit
  on bits 2-5 (bits 0 and 1 at half) the bits' off-minus-on conductance at
  a pin read 1.32, 1.39, 2.95, 2.96, 2.83, 2.26, 3.69, 7.40 nS there, so
  the carries into bits 5, 6 and 7 added 9.2, 10.0 and 10.0 nS a pin
  beside one LSB of capacitance, and the conductance's pull upwards
  cancelled the capacitance's. Attempts, each the loadcode and bank benches
  at the three corners and the crossing: (1) holders binary from bit 3 (1/2,
  1/2, 1, 1, 2, 4, 8, 16 units for bits 0-7) and switches 0.3, 0.6 and 1.2
  um on bits 5-7: carries >= 0.24 ppm, but the MSB's off leftover
  31.6 fF at ff_hot (limit 12): the bank bench reads the holder's
  conductance G also as capacitance, G^2/(w^2 C_bit), 20 fF at the MSB's
  69 nS; and a false operating point in the loadcode sweep at ss_cold; (2)
  the same with 0.3u/2u units (a quarter of the gate area): leftover 28.9
  fF, so not the gate's channel; (3) bits 0-3 at half a unit, bits 4-7 at
  1, 2, 4, 8, switches 0.6 and 1.2 um on bits 6 and 7: smallest steps 0.185-0.222
  ppm, leftover 12.5 fF; (4) bits 0-3 at a quarter of a unit,
  bit 4 at half, bits 5-7 at 1, 2, 4 as before, switches 0.6 and 1.2 um on
  bits 6 and 7: steps >= 0.18 ppm and leftover 7.2 fF, but one pushing
  sweep at ss_cold (code 128, 0.65 V) converged to a false operating point
  (10.2 ppm, op_state_pushing 1; the same deck converged with these
  holders and the former switches, and with wider switches and half-unit
  holders on bits 0-4). Fix: attempt 4's holders with the switches as they were (and, as
  a check, with 0.9 and 0.45 um switches on bits 7 and 6: steps within
  0.001 ppm): each bit's holder grows with the bit, so the lower bits' off
  conductance together stays near bit m's at each carry. At the crossing the
  off-minus-on conductance reads 0.56, 0.59, 0.59, 0.56, 1.26, 2.26, 3.69,
  7.41 nS and a carry adds at most 2.1 nS: carries >= 0.28 ppm, composed
  smallest step 0.235 ppm; the three corners' smallest steps 0.205 / 0.184
  / 0.192 ppm at tt / ss_cold / ff_hot, >= 0.197 ppm over 10 mismatch
  samples at tt, and >= 0.171 ppm at all 16 crossings (ff_hot with slow
  passives the least); leftover <= 6.9 fF, leakage <= 4.8 nA; rneg 268.9
  kOhm at ff_hot, pushing <= 2.82 ppm, poweron 38.0 ms and codestep 65.9 ms
  at ss_cold. At ff_hot the quarter- and half-unit holders of bits 0-4
  lose to their stacks' ~60 pA and those plates rest 17-50 mV above VSS;
  between, where a holder's current equals its stack's leakage, the plate's
  conductance dips (ff, 0.70 V: 8.5 pS for bits 0-3 near 34 C, 12.6 pS for
  bit 4 near 56 C, by a 0.1 pA probe at the operating point; the former
  half-unit bits 0 and 1 dipped to 12 pS near 55 C). The bank bench's IBIAS
  fixture (a copy of M0 with its body at VDD) gives MPHR 1.20 / 0.92 /
  1.53 nA at tt / ss_cold / ff_hot, the whole circuit 0.44 / 0.29 / 0.71
  nA, so the bank bench reads its holders 2.2-3.2 times stronger than they
  are (signoff/pending bank_bench_bias). The weaker holders cost one thing
  beside the rows: the whole circuit's operating point at VDD 0.3 V, where
  the supply continuation starts, now takes ngspice's transient fallback at
  tt as well as at ss_cold in every whole-circuit bench (CI run of b3682ed;
  the continuation's end and the analyses' operating points converge
  directly, and every op_state row reads 0). A sixth attempt, a third of a
  unit on bits 0-3 (commit 2b6645c), brought the tt start point back to a
  direct convergence and kept the carries (>= 0.24 ppm at the crossing,
  smallest steps 0.207 / 0.186 / 0.207 ppm, >= 0.180 ppm at 16 crossings),
  but its clean-clone CI run failed: search_checks at ff_hot, where the
  -2.3 ppm crystal ended at code 101 against the best 103 (the count at
  code 102, +0.22 ppm, read 2,500,000, nominal, so bit 1 was dropped; one
  count is 0.4 ppm, as coarse as a step there; signoff/pending
  search_resolution), and the osc bench at tt ran past its 15 minutes
  beside the other runs (it took 10.0 / 11.5 / 10.7 minutes for the third-
  and quarter-unit holders and the former design, three runs at once).
  Reverted to the quarter unit.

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

- **gm moves with VDD (third attempt: cascodes on both output sinks).**
  Symptom: pushing 5.81 / 5.26 / 4.82 ppm at tt / ss_cold / ff_hot (limit
  5); ota bench gm(0.70 V)/gm(0.55 V) 1.046 / 1.056 / 1.040. Cause:
  weak-inversion DIBL in MNB (drain at XOUT) and MNA (drain at PD = VDD -
  VSG(MPD)), 3.1 % per 0.15 V for 0.15u/4u units (1.9 % at L 16 um).
  Holding each drain ideally at ss_cold takes the ratio down 2.0 % (MNB),
  1.7 % (MNA) and 1.5 % (M1/M2, VSD = VDD - A), leaving 0.4 %. Fix: cascode
  MCB (16 x 1u/1u) on MNB and a drain clamp MCA (8 x 1u/1u) on MNA, both on
  one ground-referenced bias VCB, the gate voltage of MNR (0.15u/100u,
  ~10 nA from MPC, with MCD stacked on it), so NB ~ n Ut ln(300): 0.14 /
  0.17 / 0.19 V. At ss_cold 0.55 V, PD (0.18 V) leaves MCA in triode; above
  that it works as a cascode. MNB has 28 fingers and MPO 16 to restore
  ff_hot gm, and CFF is 11.5 um. Result: ratio 1.015 / 1.022 / 1.013;
  pushing 3.18 / 2.99 / 2.89 ppm; gm 7.38 / 7.37 / 5.33 uS; least stack
  slack 32 mV at ss_cold; 707 nA at tt; area 9,203 to 14,139 um2. Tried and
  dropped: a self-cascode MNB (long bottom device with a short or wide top)
  cut DIBL only to 1.5-2.2 % and varied by corner; the MNB cascode alone
  gave 1.036 at ss_cold; 0.15u/50u for MNR gave NB 0.10 V; M1/M2 have no
  room for a cascode (VSD 0.26 V at ss_cold 0.55 V).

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
- **Level shifter 85.1 nA average at ff_hot (limit 75).** Symptom: duty
  bench: ils_na 46.0 / 24.4 / 85.1 nA at tt / ss_cold / ff_hot. Cause: the
  0.15/60 reference NMOS, gated by IN, carries 137 nA while on at 0.70 V,
  70 C, and a longer one gated by IN slows the rise: its gate swing lifts D1
  0.8 V above VDDH (0.15/100, ss_cold), and Y then rose 180 ns after it
  fell. Fix: a 0.15/1 switch on IN over a 0.15/120 limiter with its gate on
  VDD (69 nA while on at ff_hot), a 1:3 mirror of 0.15/2 devices, output
  stage 0.15/0.5 and 0.3/0.5: ils_na 25.2 / 13.8 / 51.4 nA, duty 50.46 /
  49.73 / 51.25 %, duty_mismatch 49.88-51.54 % (10 samples, tt). Tried and
  dropped: a branch cut off by its output (keeper on Y) drew 3-16 nA, and
  a short pull-down (MN2 0.15/10, 0.15/20) balanced the delays, but with
  either the duty bench's transient stopped ("timestep too small", trouble
  reported at xin) at 1 to 5 of 9 corners and crossings; MN2 stays 0.15/60.
  Open: the same stop in 1 of 5 mismatch samples at ff_hot (not a sign-off
  run; the first cut stopped at fs, 0.70 V, 1.08 V, 0 C).
- **Squarer start-up 48 cycles at ss_cold** (target 20, row limit 100). Cause:
  the pseudo-resistor current follows subthreshold current and spreads 120x
  between ss_cold (10 pA) and ff_hot (1.3 nA, the ceiling above which the
  gate swing collapses). Open.

- **Squarer chattered at idle.** Symptom: with no swing at IN, G chattered
  about 1 mV around the trip and OUT/CLK_OUT toggled at ~300 kHz at tt (a
  false clock before start-up; 60 ms DC transients cost hours). Cause: the
  switches were steered from OUT/OUTB, which puts both inverters' gain
  (~2500) in the loop; its unity gain sits far above OUT1's pole. Fix: the
  servo current steered by an NMOS pair comparing OUT1 with VR: only the
  first inverter's gain remains, and idle is static at tt, ss_cold, ff_hot
  and tt 0.55/0.70 V (G within 0.2-0.8 mV of VR, OUT low).
- **Duty 56.5 % at 190 mV (switch-steered squarer, tt).** Symptom: the mean
  of G sat 35 mV above VR. Cause: the start-up followers MSN (NMOS) and MSP
  (PMOS) conduct on the troughs and crests and do not cancel. Without them:
  49.5 %. Fix: followers removed.
- **Duty 59.5 % at 190 mV (two-pair prototype, tt).** Symptom: the mean of
  G sat 50 mV above VR. Cause: the pair devices on G, gates at VR, conduct
  backwards when a crest or trough of G passes VR in their dump half, like
  a follower with no dead zone. At ss_cold (10 pA) the PMOS pair's common
  node also needed ~10 us each up phase (duty ~43 % and falling). Fix: a
  constant up current (MA into G) and one steered NMOS pair taking 2I,
  with a switch SWB blocking its G-side device over G's trough.
- **Duty 57-61 % at ss_cold (first blocking switch).** Cause: the inverter
  driving SWB's gate switched below VR dynamically, so SWB closed late on
  every down phase. Fix: OUTH from a PMOS against a constant sink from VR,
  tripping 84 mV or more above VR.
- **Duty 56 % at ss_cold with an ideal source.** Cause: SWB's 0.55 V gate
  edge kicked GN 0.2 V above G, and GN emptied into G at each turn-on.
  Fix: 13.5 fF from GN to VSS: 51 %.
- **Duty 47.2 % at ff_hot.** Cause: the MB/MND ratio was 2.10 at 70 C (MND
  at VDS = 3.6 Ut, where the model's subthreshold current still rises
  ~13 % from 0.1 to 0.3 V). Fix, partial: wider devices raise VBN; ratio
  2.04, duty 48.6 %. Open: a cascoded mirror.
- **duty_mismatch 48.8-54.8 % with 0.2/80 mirror devices.** Cause: duty =
  I/2I, so a ratio error e moves the duty by e/2. Fix: 0.45/120 and
  0.9/120 devices: 48.4-52.4 % (10 samples, tt).
- **Operating point failed at ss_cold (squarer with OUT resting mid-rail).**
  Cause: pA nodes, with the level shifter in its high-gain region. Fix: the
  second inverter trips 25 mV below VR, so OUT rests low.
- **Start-up 76-92 cycles at ss_cold without the followers** (row limit
  100, aim 20). Cause: G starts ~0.16 V below VR, pulled only at I/Cc.
  Fix: I raised 1.5 times: 55 cycles. Twice that current per unit of Cc
  made the idle loop oscillate at ss_cold; a timer boost (false operating
  point) and a capacitive kick (depends on the supply ramp) were dropped.
- **Duty at ss_cold 53-54 % at CLK_OUT with an ideal 50 mV source**
  (0.8-0.9 % of it from the level shifter at VDDH 1.08 V), and it settles
  slowly (37 pA into 0.5 pF): 57.7 % at 190 mV after 120 cycles, 52.4 %
  after 600. Main terms: OUTH still rises late on OUT1's falling edge, and
  the pair's transition width against OUT1's slow rising edge. Open.

- **Pushing 27.8 ppm at ss_cold: the idle servo resonates near the crystal
  frequency** (fixed by the fourth attempt below). Symptom: pushing bench, code 0, ss_cold: 91.4 ppm at
  0.60 V against 63.5-69.5 ppm at the other supplies; 3.0 ppm at tt, 2.5 at
  ff_hot. Cause: with the squarer's input disconnected from XIN the pin
  impedance is smooth in VDD. The idle loop G -> first inverter (DC gain
  ~307, pole ~3.8 kHz at ss_cold) -> steering pair (2I/4nUT ~0.6 nS) -> G
  (~0.58 pF) has two poles, omega0 = sqrt(gm_p gm1 / (C C1)) ~ 2 pi 14 kHz
  and zeta ~ 0.14 at ss_cold; omega0 rises as sqrt(I_servo I_inv), so
  across 0.55-0.70 V at ss_cold the resonance sweeps over 32.768 kHz. The
  sqload bench (the squarer alone, IN behind the crystal node's 11.6 pF,
  OUT into the level shifter; `signoff sim signoff/sawxo.toml sqload`)
  reads the input capacitance at 32.768 kHz as -60 / -1526 / +854 /
  +629 fF at 0.55 / 0.60 / 0.65 / 0.70 V at ss_cold (Re Y -1.3 to +37 nS),
  566 to 508 fF at tt and 457 to 452 fF at ff_hot (G held by the servo,
  XIN loaded by ~Cc, over the architecture's 300 fF); its Y from 1 kHz to
  1 MHz peaks at 15.8 / 25 / 50 / 79 kHz (Re Y 0.22 / 0.12 / 1.9 /
  0.7 uS) at ss_cold. Attempts with a first-order servo, each the squarer
  alone on the sqload deck, the duty deck's transient and the sqstart
  bench (none committed; the committed squarer is unchanged):
  1. G sensed directly: an NMOS pair, G-side device with gate and drain on
     G, VR-side device into VR, tail 2I from the MND mirror and MA sourcing
     I into G; first inverter MN1/MN3 0.3/20 for trip matching. The
     resonance is gone, but the span at 32.768 kHz was 174 / 163 / 160 fF
     at ss_cold / tt / ff_hot: the first inverter's Miller capacitance (its
     gain at 32.768 kHz moves ~36 to ~250 with VDD at ss_cold, Cgd ~0.4 fF)
     now reaches XIN because G passes the signal; with OUT1 held by a test
     2 pF the span fell to 23 / 26 / 42 fF (0.15/10 inverter: 13 / 24 /
     47 fF), the rest from the inverter's gate capacitance rising toward
     moderate inversion and from the servo's transconductance at ff_hot.
     The mirror ratio (MND as a diode at VGS below its saturation voltage
     at ff_hot, where the long NMOS threshold is 0.09 V) put G 2.3-3.5 mV
     below VR at ff_hot. A 5-transistor servo (PMOS mirror load) instead
     put G 3-16 mV above VR: its G-side device has VDS = VGS (35-70 mV at
     ff_hot, under its 0.12 V saturation voltage) against a saturated
     partner.
  2. Both pair devices diode-connected (equal VDS), MA copied from the tail
     mirror through an NMOS copy and a PMOS diode (matched terminal
     voltages), a matching source into VR, and a bounded load on OUT1 (a
     second pair with its own matched sources) that holds the first
     inverter's small-signal gain near the trip to 3-14 while its large
     swing still reaches the rails. With 0.9/120 PMOS on the diode node the
     gate current of 324 um2 of thin oxide (~90 pA at ff_hot) put G 3.7 mV
     below VR; 0.45/60 brought the static offset to -0.4..+1.7 mV. With
     the OUT1 load unmatched on the VR side the trip sat 10-33 mV above VR
     (duty 45.5 % at tt); matched, the trip equals VR within 0.15 mV.
  3. As 2 with the OUT1 load at a quarter of the inverter current (gain at
     the trip 10-14) and pair devices 0.45/20. Duty deck transients at
     50 mV, CLK_OUT: 49.8 % tt, 48.0 % ff_hot, 47.3 % ss_cold (120 cycles;
     the dynamic mean of G sits 0.3-1.5 mV above VR and OUT1 lags on its
     slow ss_cold edges). sqload: 46-59 / 60-78 / 87-143 fF, span 12.4 /
     17.9 / 56.0 fF at ss_cold / tt / ff_hot (the ff_hot span is the
     servo's output conductance, 21-36 nS at 32.768 kHz: its corner is
     15-30 kHz there, since the servo current I tracks the inverter current
     and spreads 75x from ss_cold 0.55 V to ff_hot 0.70 V). Whole-circuit
     pushing at ss_cold, code 0: 69.6 / 70.5 / 71.5 ppm at 0.60 / 0.65 /
     0.70 V (1.9 ppm; code 128 0.69 ppm, code 255 0.22 ppm), but the
     0.55 V operating point was false (op_false_sweeps 1). sqstart at
     ss_cold: CLK_OUT did not follow within 130 cycles (8 rises). Open:
     the servo's small-signal conductance must stay under ~0.2 w Ctot
     (~25 nS) at ff_hot 0.70 V while its current slews G at ss_cold: a
     servo current that tracks the inverter's (75x spread) cannot do both
     with a plain subthreshold pair (current over gm fixed at 2nUT); a
     wider linear range or a corner-stable current is needed.
  4. As 3, with the servo current taken from the bias DAC's IBIAS net (the
     OTA's diode M0) through a long PMOS copy MPI 0.3/20: I = 0.25 / 0.33 /
     0.45 nA at ss_cold / tt / ff_hot (1.8x spread against 75x), so the
     servo's conductance I/2nUT stays ~4-6 nS at every corner and its slew
     I/C_G still starts the clock at ss_cold. The squarer gains a port
     (IBIAS); the squarer-alone benches (duty, sqload, sqstart) feed it
     with 50 nA (ideal sink, the DAC at code 8) through a PMOS diode sized
     as M0 with its body 0.19 V below VDD (the OTA's VSB). Committed.
     Figures (`signoff sim signoff/sawxo.toml BENCH --samples 0` at
     ss_cold / tt / ff_hot): pushing 2.75 / 2.84 / 2.58 ppm, every
     operating point true (op_false_sweeps 0 at all four supplies; the
     false 0.55 V point at ss_cold of attempt 3 is gone with only the
     servo's current source changed, so it was the squarer's: at 0.55 V,
     0 C its servo current was ~37 pA and, on the supply continuation from
     0.3 V, far less; the node that lost it was not traced); sqload
     76-89 / 91-99 / 111-112 fF, span 12.2 / 8.2 / 1.4 fF; duty at 50 mV
     48.02 / 49.24 / 47.20 %; sqstart 39 / 23 / 9 cycles (aim 20 still
     missed at ss_cold: G starts ~0.24 V below VR and moves at I/C_G);
     rneg 327.7 / 336.3 / 269.0 kOhm; osc at ss_cold and ff_hot ran to
     its end (clk_ratio 1, CLK_OUT duty 48.4 % at ss_cold); oscsettle at
     ss_cold, its trials at 0.55 V (osc_post on their folders; the 0.70 V
     trial was stopped unfinished): CLK_OUT duty 48.6 % at the settled
     201 mV, idd 0.778 uA. With MPI
     0.3/64 (I = 0.08 / 0.10 / 0.14 nA) start-up took 69 / 39 / 13
     cycles. Duty deck transients at 190 and 250 mV (ngspice, 127 cycles):
     47.7 / 49.4 / 49.6 % and 47.3 / 49.4 / 50.1 %; the ss_cold figure no
     longer drifts with the run's length (servo time constant ~5 cycles
     against ~50 before). Idle from supply-on with IN at DC: static at
     every corner, but at ss_cold CLK_OUT rests high from 1.7 to 5.6 ms:
     XIN's DC is still rising, Cc drags G ~3 mV above VR against the
     servo's ~4 nS, and OUT1 then sits at the second inverter's trip
     (open, signoff/pending `squarer_idle_pulse`).
     Duty with mismatch: with the first sizes (pair 0.45/20, mirrors
     0.45/120 and 0.45/60) duty_mismatch read 44.54-52.67 % (10 samples,
     tt; sample 6: the mean of G 5.9 mV below VR). Cause: sensing G puts
     the servo's own offset straight into the duty: the pair's Vth
     difference and the error e of MA against half the tail (G moves
     2nUT e, ~60 mV x e); the resonant servo sensed OUT1 and divided both
     by the first inverter's gain. Fix: pair 1.8/20 (36 um2; W/L 4x also
     lifts the tail's VDS at ss_cold from 3.6 to 5.4 UT and G's static
     offset there from +2.2 to +1.0 mV), mirrors 0.9/120 and 0.9/60:
     46.41-52.14 % (sigma 1.89 %). Tried: MN1/MN3 at 0.3/20 (inverter trip
     matching) raised the sqload span at ss_cold to 19.8 fF, put G 3 mV
     below VR at ff_hot (duty 45.0 %) and OUT high at idle at ss_cold;
     kept at 0.15/10. Open: the spread is still ~2 % sigma; the terms left
     are the first inverter against its replica (MN1/MN3 0.15/10) and the
     mirror chain.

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
- **Transients stopped with "timestep too small" at squarer edges.**
  Symptom: `signoff run` (b5ff3de): the osc bench at ff_hot stopped at
  4.77 ms, oscsettle trials at ss_cold, ff_hot and VDD 0.55/0.70 V, and
  every poweron and codestep run at 0.25-0.9 ms, each with the step at
  1e-17..1e-19 s and "trouble" named at a high-impedance node (IREF,
  IBIAS, the OTA's PD, the squarer's G). Found by taking parts out of the
  poweron deck at tt (a copy of its run folder): without the squarer it
  ran; the squarer alone with a DC input stopped the same way, and so did
  the squarer alone with a 50 mV sine at tt, ss and ff (at 1-2 ms). Not
  the cause (each tried on the squarer-alone deck, each still stopping):
  an ideal capacitor for Cc, swapped Cc plates, gmin, pivtol/pivrel, KLU,
  reltol 1e-3/3e-4, abstol, vntol, chgtol, trtol 3/50, trap, itl4 up to
  1000, the truncation-error control switched off (trtol 1e6), and the
  model's gate-current, GIDL, impact-ionisation and junction switches.
  Cause, as far as found: Newton fails at some squarer edges however small
  the step; devices with a source or drain on the pA gate node G (the
  steering switches or the start-up followers) were enough to trigger it
  (taken out together, it ran). The quasi-static PSP model is involved:
  the same cell with the kit's rfmode=1 (NQS) model ran at every corner,
  4-6x slower. Second cause, found on the way: with no swing at its input
  the squarer's bang-bang duty servo relaxation-oscillates (G chatters
  ~1 mV about its trip, OUT toggles at ~300 kHz at tt), so a 60 ms DC
  transient with the squarer in it costs hours (199 s per ms at trtol 1)
  and CLK_OUT puts out a false clock before start-up. Fix: the squarer's
  servo steered by two differential pairs on OUT1 against VR (linear near
  balance, stable; no chatter), and trtol = 1 in the sign-off options (the
  squarer alone with a 50 mV sine ran 60 ms at tt, ss and ff with it, and
  stopped at 1-13 ms without it). With both, the poweron deck runs 60 ms
  in 14 s at tt and the osc bench runs to its end at ff_hot. With trtol 1
  alone and the old squarer the osc bench at ff_hot still stopped at
  4.77 ms (its step is bound by the 0.15 us maximum there).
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

- **CI took 37 minutes once the model, search and logic benches were in.**
  Symptom: `.ci/run` on a clean clone of af7620d (another simulation
  sharing two of the eight cores) took 2234 s; signoff's spec check alone
  took 1918 s. Cause: signoff starts a bench's runs in the order of the
  rows that read it, the locked rows first, so the benches of the new
  locked rows (search at three corners with two threads each, logic, flow,
  model) ran before the five oscsettle runs (own rows), which started 8 to
  12 minutes in and took 19 to 22 minutes each (54,000 steps); the faults
  then reran the logic bench. Fix: oscsettle's final run at the trials'
  T/100 maximum step (42,000 steps; its figures are means and amplitudes,
  the osc bench keeps T/200 for its clock rows), the logic bench at four of
  the nine crystals plus its edge cases (the search bench runs all nine at
  every corner), and the measurements' own tests beside the sign-off in
  CI. The README names the run that was then timed.

## OTA layout (layout/sawxo_ota.py)

Figures from `signoff sim signoff/sawxo_ota.toml ota_alone --corner C` on
the extracted cell (benches/ota_alone.sp; schematic: 7.27 / 7.19 / 5.32 uS,
-0.55 / -0.34 / -0.19 deg at tt / ss_cold / ff_hot).

- **Dummy junctions at VDD in the XIN and VCM wells.** Symptom: first cut,
  the extracted cell put 25 um2 and 256 um of P+ junction at VDD into the VCM
  well (Magic lumps a node's stray diffusion onto one device on that node,
  here a dummy), and the input pair's dummies doubled the VDD strips in the
  XIN wells. Cause: dummies that share the sources' strips sit at VDD, 0.2 V
  forward of their well, so they add to the XIN junction current that the
  RFB must carry. Fix: a dummy has all four terminals on its body net; beside
  M0, M1 and M2 it has a diffusion of its own.
- **gm below 5.0 uS at ff_hot after extraction (4.82 uS).** Cause: XIN and
  VCM ran on neighbouring tracks and spines, 8-16 fF between them; VCM's
  follower gives it only ~13 nS, so VCM followed XIN by ~10 %. Fix: supply
  shields beside the bias nets (VCM, X, ND, IBIAS) in every channel and
  between the spines: 5.29 uS at ff_hot.
- **gm phase lag from the wiring on A and B (-4.5 deg at ff_hot).** Cause:
  each A or B track next to a 0.4 um gap (47 fF between A and B, 60 fF each
  to ground). Fix: signals spaced 1.7 um from any track, one track a net
  shared by the rows on both sides of a channel (risers in Metal1, drops in
  Metal3), rows ordered and turned so that A, B, PD and XOUT cross the fewest
  channels: -1.67 / -1.38 / -1.07 deg (A 31 fF, B 50 fF to ground, 9 fF
  between them). Still outside the +/-1 deg of ota_gm_phase at tt and ss_cold:
  the lead capacitor CFF cancels B's lag only for B's schematic capacitance.
  With CFF 11u x 11u the extracted cell reads -0.51 / -0.14 / +0.20 deg
  (open: a netlist change, to be judged on the whole circuit).
- **NBL.c between the ties of neighbouring wells.** Cause: the kit's ntap1
  draws nBuLay, which must keep 3.2 um from another net's. Fix: 2.6 um
  between wells of different nets.

## Large-signal state (review of the first whole circuit, L1-L7)

Figures from `signoff sim signoff/sawxo.toml BENCH --corner C` runs of the
schematic (the OTA extracted once its layout joined), 2026-12-25.

- **sg13_lv NMOS hold no pA at ff_hot.** Symptom: mirrors and sinks meant to
  carry 0.1-0.2 nA (the first RFB's replica sink, a bulk-driven servo's
  loads) carried nA at ff_hot. Cause: a 1u/1u sg13_lv NMOS conducts 4.2 nA
  at VGS = 0 and VDS = 0.35 V at ff, 70 C (0.17 nA for 0.15u/0.13u); a
  5 x 0.15u/4u diode at 150 pA sat at VGS = 0.6 mV, its copy at 9.1 nA.
  Fix: every pA sink and mirror is a thick-oxide sg13_hv_nmos (1u/1u:
  0.6 pA at VGS = 0 at ff_hot); sg13_lv NMOS stay where currents are nA.
- **RFB gates held at leakage level (L1, L2).** Symptom: the whole
  circuit's operating point failed at ss_cold; with the gate holds replaced
  by 50 GOhm resistors (a diagnostic) it converged. The first RFB also read
  0.38 GOhm at ff_hot (ota bench), under its 1 GOhm budget, and its replica
  followed XOUT's crests. Attempts: (1) a bulk-driven PMOS transconductance
  servo (no gate holds): its NMOS loads at 0.15 nA do not mirror at ff_hot
  (above); (2) the gates held on the VCM generator's node X through wider,
  shorter off-PMOS pairs: the OTA bench still failed at ss_cold, the
  off-current spread (380x from ss_cold to ff_hot for 3u/4u) is wider than
  the window between 10 pS and the coupling capacitor's limit, and the
  holds coupled the pins into VCM (gm phase +6.8 deg at ff_hot until a
  2 pF capacitor on X); (3) fix: each gate sits a replica VSG under its own
  pin, set by a PMOS diode from the pin and an hv NMOS sink, with a 0.5 pF
  capacitor for the 32 kHz swing: diode and device see no swing, nothing
  rectifies, and every node is bias-defined. RFB 5.1 / 2.4 / 1.0 GOhm small
  signal at ss_cold / tt / ff_hot (ota bench; 2.7 GOhm at tt on the
  extracted OTA).
- **Off plates of the load bank (L1, L5).** Symptom: plates held by an off
  PMOS at leakage level. Attempts: (1) a PMOS current source to VDD (a long
  0.15u/64u device): leftover 13-17 fF, from the long device's channel in
  its linear region; (2) 0.15u/1u source units from a shared diode (VBH):
  leftover 5-8 fF, but the off stack's inner nodes stayed at fA (2 fA at
  ss_cold) and the whole circuit's operating point still failed at the ss
  corner above 0.55 V; 100 GOhm diagnostic resistors on those nodes made it
  converge; (3) off plates and inner nodes resting at VSS, held by hv NMOS
  sinks: leftover <= 5.6 fF and no charge moved by a code change, but the
  sinks on the plates, which swing below VSS, stalled the osc transient at
  tt at 1.56 ms (it ran past 2 ms with them removed). Fix: (2) with
  thick-oxide sinks (3-13 pA) on the stack's inner nodes, which do not
  swing: the osc transient runs its 6.1 ms at tt; bank bench (clean-clone
  CI run of b5ff3de) leftover <= 7.6 fF, leakage <= 7.2 nA, off G 1.7-27 nS
  a bit (largest on the MSB at ff_hot). A code change still moves ~VDD x
  C_bit onto the pins (L5, open).
- **Operating point by continuation.** Symptom: even with every node
  bias-defined, ngspice's operating point of the whole circuit failed in
  some of 12 cases (ss corner, VDD 0.55-0.70 V, codes 0/128/255): which
  ones changed with the netlist's order and contents; KLU failed more, a
  1 ohm supply source resistance made even the OTA bench fail. A DC sweep
  of VDD from 0.3 V, each step from the last, converged every time, but
  ngspice's op starts afresh. Fix: the whole-circuit decks sweep VDD, write
  the end point with wrnodev and source the netlist back with it as
  .nodeset lines (benches/seed_op.sh): all 12 cases converge to the true
  operating point; the supplies are ideal sources; no KLU; direct Newton
  kept (noopiter removed).
- **Amplitude (L3).** Symptom: XIN settled at 0.36-0.40 V peak, set by XOUT
  clipping at the rails. The plan's class-A estimate (A ~ I/(w C2)) does
  not hold for a Pierce: the tank carries the reactive current, the OTA
  supplies only the loss, Gm_crit x A (~80 nA at 150 mV, code 128); a
  current limit would have to be ~+/-64 nA, far below what the OTA's gm
  needs. Fix: the limiter sawxo_alim, two PMOS diodes (body at source) in
  antiparallel across the pins: they turn on as |XIN - XOUT| nears their
  threshold, independent of VDD. oscsettle: 191 mV at tt, 229 mV at
  ss_cold; idd at the settled amplitude 0.864 uA at tt (was 1.154).
- **XIN - XOUT 354 mV at ss, 0.55 V, 70 C (crossing).** Symptom: `make
  crossings` (commit 0d8dff3): ota bench XIN 0.368, XOUT 0.015 V, MNB
  -85.6 mV, gm 3.57 uS, go 7.66 uS; 3.5 / 10.7 / 30.3 / 268 mV at 27 / 40 /
  50 / 60 C; whole circuit 41.6 mV; also the RFB at 0.63 GOhm at ff,
  0.70 V, 0 C. Cause: M1's forward-biased source junction injects 22.6 pA
  into XIN at the balanced level at ss 70 C (VSB 0.237 V there), while the
  RFB's 0.15u/32u copy of the bias mirror gave I_ref 37 pA, I_d 4.1 pA and
  a bound I1 of 8.2 pA; XIN rose until the junction current fell to I1 and
  XOUT ran to ground. The narrow copy spread 9x over the corners and was
  smallest where the junction current is largest. At ff_hot the return
  mirror's diode MPT sat at 39 mV VSG and returned 34 pA for 24 pA, 10 pA
  of false current into XIN. Tried: MR1 four times MD and MR2 4/3 times MD
  (30.7 mV), but the large-signal R fell under the small-signal R (it
  rectifies under swing). Fix: I_ref from a thick-oxide copy (sg13_hv_pmos
  21u/4u, 0.4 V under its threshold: 16-19x from 0 to 70 C, 153 / 165 pA at
  ss / ff hot) plus a 1u/450u thin-oxide floor (35 pA at ss_cold); MPT and
  MPRET 0.3u/32u. Ota bench: 42.7 mV at ss 70 C, R 1.50 GOhm; R 3.68 GOhm
  at ff 0.70 V 0 C; ff_hot 8.5 mV (was 18.5), R 1.12; ss_cold R 5.55 GOhm,
  sink slack 36 / 35 mV; whole circuit 23.7 mV at ss 70 C. Open: at ss 70 C
  the junction current is 0.57 of I1 and R >= 1 GOhm caps I1 at 59 pA, so
  the rest of the margin lies in the OTA's VSB at ss hot (0.237 V against
  the header's 0.175-0.20); R scales as 1/IBIAS over the bias code (code 15:
  0.74 GOhm at ff_hot).
- **Settled amplitude 280 mV at ss_cold (window 100-250 mV).** Symptom:
  oscsettle, once it ran at every corner: 279.8 mV at ss_cold and 136.9 mV
  at ff_hot (limiter 1u/1u). Cause: the limiter turns on near the PMOS
  threshold, highest at ss_cold, where the OTA's gm (and so the excess
  drive it must absorb) is also highest: the corners spread ~145 mV, about
  the window's 150 mV. Tried (single 30-cycle trials from the window's
  ends, oscsettle deck): 2u/1u, ss_cold still growing at 250 mV (1.00123);
  4u/1u, decaying at 250 mV at ss_cold (0.99972) and growing at 100 mV at
  ff_hot (1.0005). Fix: 4u/1u; the margin to both ends is small.
- **Transients stalling.** Symptom: "timestep too small" at node VDD (1 ohm
  supply source: a stiff node under trapezoidal integration), at IREF (osc
  at ff_hot at 2.0 ms), and at a node of the code lines at the first step
  (the 1 ps turn-off of the motional arm's start current). Fix: ideal
  supplies, 1 pF of pin capacitance on IREF, the start current ramped off
  over 10 ns: osc runs at all three corners. The later stalls at squarer
  edges (poweron, codestep, oscsettle, osc at ff_hot) and their fix, a
  linear duty servo and trtol = 1: see Benches, "Transients stopped with
  timestep too small at squarer edges".
- **Power-on took 59 ms at ss_cold (limit 50).** Symptom: poweron bench,
  once it ran (pair-steered squarer): 15.8 / 59.1 / 3.3 ms at tt /
  ss_cold / ff_hot; XOUT dipped to 0.22 V at 20 ms and came back with the
  DC loop's ~15 ms time constant, the RFB's gates slewing on 5 pA sinks
  into 0.5 pF. Attempts: (1) a corner-flat copy for the RFB's bias (MPR
  1u/112u, 159-174 pA; R 1.3-1.5 GOhm): 24.6 ms at ss_cold, but the sinks'
  headroom fell to -8 mV there, and with the sinks at 1/27 and MR six
  times MD (headroom kept) R read 0.75 GOhm at ff_hot, where the diodes sit
  at 38 mV VSG, near their own leakage; (2) a milder copy (0.3u/42u, R five
  times MD): 44.7 ms, R 0.94 GOhm at ff_hot; (3) smaller CG (0.5 to 0.25,
  0.2, 0.15 pF), doubled sinks with MR = MD: 50.2, 49.2, 49.0, 51.1 ms.
  Fix: CG 0.2 pF and MD 0.35 um (for 35 mV of sink headroom at ss_cold):
  14.9 / 49.2 / 3.3 ms; RFB 5.69 / 2.73 / 1.11 GOhm (ota bench). The
  margin at ss_cold is small; the RFB's R spread (set by the diodes' VSG
  window between ss_cold headroom and ff_hot leakage) is what sets it.
- **Duty at the settled amplitude (L3).** Symptom: CLK_OUT duty 55.8 % at
  tt and 57.1 % at ss_cold at the settled amplitude (oscsettle), 45-55 %
  at the minimum amplitude (duty bench). Cause (reviewer's reading, not
  yet checked here): at large swing the squarer's start-up followers
  out-pull its pA duty servo. Open (signoff/pending duty_settled).
- **Lead capacitor after extraction.** Symptom: the extracted OTA's gm
  phase -1.67 / -1.38 deg at tt / ss_cold (row +/-1 deg). Cause: 30-50 fF
  of wiring on A and B. Fix: CFF 11u square (~185 fF): -0.52 deg at tt,
  extracted.

## Real-number model (model/sawxo_xo.sv) and its bench

- **Icarus crashed reading the parameter file.** Symptom: vvp (Icarus 13)
  ended with a segmentation fault at the first key. Cause: `.atoreal()`
  called on an element of a string array, and a byte cast to a string in
  a concatenation, crash vvp. Fix: the tokens are scalar strings cut with
  `substr`.
- **A key split at its letter r.** Symptom: `xtal_rm = ...` read as four
  tokens. Cause: Icarus takes the literal "\r" as "r", so the whitespace
  test split at every r. Fix: whitespace compared as byte codes (32, 9,
  10, 13).
- **Verilator could not compile the model's fork.** Symptom: Verilator
  5.046 (--binary --timing) wrote C++ that did not compile
  (`__Vfork_1__sync` not declared) for a fork of two forever blocks in
  the initial block. Fix: the edge loop stays in the initial block and a
  new load code is taken by an always block.
- **A swapped gm sign moves the frequency little.** Found by the model's
  tests: with the architecture's ideal parts (11.6 pF a node, 6.4 uS) the
  frequency moves only 3.5 ppm when gm changes sign, as the gm pull through
  C0 is mostly even in gm. A gm of the wrong sign shows at once in Rneg,
  which turns negative; the test holds both.
- **The 1 ppm row read as a unit slip.** Symptom: signoff left model_match
  "not measured" at 0.0006 ppm ("seems not to be printed in ppm"). Cause:
  the model is the same small-signal circuit split into its blocks, so it
  meets the transistors to a few thousandths of a ppm. Fix: the bench's
  as_printed lists freq_err_max_ppm.
- **The envelope's settled amplitude is an estimate.** The model bench
  takes it from the limiter's DC curve as a describing-function
  conductance across the pins (the OTA's own compression left out): 132 /
  168 / 99 mV at tt / ss_cold / ff_hot, against 158 / 201 / 100 mV from the
  oscsettle bench's transients. It sets only the envelope's end, not a
  frequency that a row reads.

## Own rule deck (rules/sawxo_own.drc)

- **LU.b by whole shapes passes a far end.** Symptom: a long N+ area whose
  far end lies 25 um from every tie passed a check that keeps or drops
  whole shapes. Fix: the deck subtracts the ties' 20 um reach (a true
  radius) from the N+ area and marks only what is left (tests: lu_b_fail,
  the off-axis lu_b_round cases).
- **Two wide lines facing each other were missed.** Symptom: checking metal
  against the wide shapes found wide-to-narrow spacing but not wide to wide
  (KLayout 0.30.8). Fix: the edges of wide shapes are checked against each
  other and against the other metal's edges, once each (test m1_wide_both).
- **Unmerged shapes gave repeated markers.** Symptom: one N+ area drawn as
  overlapping shapes gave three markers. Fix: every input layer is merged.

## Search logic (rtl/sawxo_trim.sv, flow/)

- **Hold repair ran out of buffers.** Symptom: the first `make flow`
  stopped in clock-tree synthesis with RSZ-0060 (max buffer count): 103
  endpoints at up to -0.377 ns of hold slack, 212 hold buffers inserted,
  even between the synchroniser's two flops. Cause: the constraints' 0.5 ns
  clock uncertainty, meant for setup, applied to hold as well: every
  flop-to-flop path needed 0.6 ns with the 0.1 ns hold margin. Fix: 0.5 ns
  for setup and 0.05 ns for hold (the tree's skew is in the propagated
  clock): no buffer for hold, worst hold slack 0.141 ns at the fast corner
  with the 5 % derate (flow bench).
- **An out-of-range crystal was within the stand-in's reach.** Symptom:
  the logic bench's +60 ppm crystal ended at code 175, not 255, and the
  bench failed it as "within the bank's reach". Cause: the stand-in's first
  frequency law (+40 ppm at code 0 to -79.5 ppm at 255) reached further than
  the bank does at the critical gm (+25 to +50 ppm at code 0, -36 to
  -52 ppm at 255, loadcode bench). Fix: the stand-in's law fitted to that
  reach (+40 to -45 ppm, steps 0.52 to 0.15 ppm); the out-of-range crystals
  are -60 and +60 ppm, beyond the bank's reach at every corner (+/-35 ppm
  would be within it at tt and ff_hot), and the bench still fails a case
  that the bank can reach.
- **The search lands two codes from the best in the model's envelope
  mode** (no longer seen; cause not confirmed). Symptom: the search bench (`signoff sim
  signoff/sawxo.toml search`, nine crystals, model in +gm=env) reads 0 /
  1 / 2 crystals two codes from the best at tt / ss_cold / ff_hot, each
  0.5-0.6 ppm high (search_error 0.39 / 0.59 / 0.61 ppm, limit 3), and
  every in-range error at tt is positive. Cause (from one comparison):
  with the model held at the critical Gm (+gm=crit, ff_hot parameters) the
  same crystals land at the best code or next to it; in the envelope mode
  the model's amplitude re-settles after each code change (the critical Gm
  moves with the load) for longer than the 125 ms wait, so the counts read
  the frequency a little off its settled value. The envelope's shape is the
  model's assumption (Gm(A) falling to the critical Gm at the settled
  amplitude); the transistors' frequency recovers in 7.1 ms after the MSB
  switches at tt (`make codestep-osc`). Not fixed: a longer wait costs
  0.125 s a step, and the wait should come from the transistors' recovery
  at every corner, which only the tt record gives now. With the squarer
  whose servo is fed from IBIAS (its input now follows XIN, the sustaining
  two-port changed), the CI run of 4610e22 reads 0 failed checks at every
  corner and search_error 0.24 / 0.27 / 0.32 ppm; the envelope's
  re-settling was not measured again, so whether it was the cause stays
  open.
