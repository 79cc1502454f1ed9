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

## Benches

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
