# SAWXO review table

Each finding of the design review of the plan (R1-R10, "SAWXO design review
of the plan") and each case of the second review of the plan (S1-S3), with
the test or run of this project that answers it and its status now. Status
words: *met* (the named run shows it), *open* (run, and missed or not yet
decided: listed in signoff/pending), *not built* (the part that answers it
does not exist yet: listed in signoff/pending), *fixed* (the case held for
the plan and the named run shows the fix), *measured* (printed, no limit).
Figures: `signoff run signoff/sawxo.toml`, 2026-12-25, commit fa9c2cd,
schematic simulations (no layout is extracted yet).

| # | Finding | Test or run that answers it | Status |
|---|---|---|---|
| R1 | Bank sized without the gm pull through C0 | loadcode rows (bench `loadcode`, benches/zsweep.sp, every corner); bank sizing from the Pierce equation in docs/design-notes.md (load bank); crossings run | open: loadcode rows met at tt and ff_hot (steps <= 1.38 ppm, range >= 134.9 ppm; at critical gm code 0 >= +37.3 ppm, code 255 <= -36.4 ppm); ss_cold not measured (no operating point of the whole circuit); crossings not run (signoff/pending) |
| R2 | Off-bit holder on the code line conducts | bench `bank`: each bit's on and off C and G at every corner; load_step and load_monotonic rows | open: leftover 4.7 fF and leakage 0.79 nA met at every corner; the off element is 0.4-0.9 GOhm at ff_hot against the 10 GOhm aim (signoff/pending `bank_off_element`); the loadcode bench prints each bit's on-minus-off C and G at XIN and XOUT |
| R3 | gm drifts with VDD | bench `ota`: gm_ratio (gm at 0.70 V over 0.55 V) per corner; pushing row at codes 0, 128, 255 | open: gm ratio 1.002 at tt, 1.040 at ff_hot; pushing 5.59 ppm at tt, 4.42 at ff_hot (the whole circuit's gm rises 5.5 % over VDD while the OTA bench's does not); ss_cold not measured |
| R4 | Model with a real gm misses by ppm | model_match row, the model fed with the measured two-port | not built: the real-number model does not exist yet (signoff/pending `model`) |
| R5 | Start-up run from the model amplitude measures the model's error | startup row (bench `osc`: Lm current started at 0.6 of the amplitude estimate, envelope on the motional current, trapezoidal integration, fixed maximum step); tests/test_xomeas.py: a passive crystal reads 0.988 (synthetic and in ngspice), a growing one above 1 | open: startup 1.105 at tt; ss_cold starts from a false operating point (0.330); ff_hot stops at 2.3 ms (timestep too small); the envelope tests pass |
| R6 | Current-mirror level shifter draws static current | bench `osc` prints the VDDH current apart (idd_vddh_ua); idd row; bench `duty` prints ils_na | open: VDDH current 0.046 uA at tt (osc bench), idd 0.854 uA at tt; the level shifter averages 85.1 nA at ff_hot against 75 nA |
| R7 | OTA current cannot give 6.5 uS at 70 C | bench `ota`: gm_us and ota_current_na per corner; rneg row at every corner at the worst trimming code | open: gm >= 5.33 uS at ff_hot (OTA bench); rneg 324.0 kOhm at tt and 269.7 kOhm at ff_hot at the binding code; ss_cold not measured |
| R8 | Rneg margin and a 0.55 V stack at ss_cold | stacks at ss_cold in each block's header, read from the `ota` and `dac` benches at ss_cold; rneg row at ss_cold | open: stack slack 82.5 mV at tt, 74.9 mV at ff_hot; at ss_cold the OTA bench's operating point is ngspice's transient fallback (-98.8 mV, not a measurement) |
| R9 | PPF multiplies mismatch | ppf_loop and ppf_loop_mismatch rows (bench `ppf`); rneg_mismatch row | open: alpha 0.587 at tt, 0.483 at ff_hot, 0.55-0.63 over 10 mismatch samples; rneg_mismatch >= 288.5 kOhm but 6 of its 10 samples hold false sweeps; ss_cold alpha 0.0016 from a false operating point |
| R10 | Input body-source junction rectifies at the peaks | bench `osc` prints xout_dc_shift_mv at every corner | measured: XOUT DC shift -1.8 mV at tt from the reduced start, -62 mV at the settled amplitude (oscsettle bench); ff_hot not measured (osc stops at 2.3 ms) |
| S1 | In oscillation the bank can't trim a -20 ppm crystal at slow capacitors (critical Gm), yet every row passes | Held for the plan: the Pierce equation gives +15.3 ppm at code 0, ss_cold, critical Gm. Bank re-sized to 9.8 pF + 49 fF. The loadcode bench finds the frequency at codes 0, 128 and 255 with the gm cut to its critical value, from the two-port's Z matrix (rows trim_critical_lo >= +20 ppm, trim_critical_hi <= -20 ppm): code 0 at +37.3 ppm (tt) and +50.6 ppm (ff_hot), code 255 at -44.9 and -36.4 ppm | fixed at tt and ff_hot; ss_cold not measured (no operating point); the search at critical Gm is not built (signoff/pending `search`) |
| S2 | The search counts before the amplitude settles, so the gm pull can keep a wrong bit | The rule (wait about 2 s of crystal cycles before the first count, and an envelope-sized wait after each code change; amplitude-dependent Gm and envelope in the search bench's model) is written into the pending row of the search logic | not built (signoff/pending `search`) |
| S3 | The supply-current row is read at half to three quarters of the real amplitude | Held for the plan: the osc bench at tt grows only to 1.105 of its start in 200 cycles and reads 0.854 uA. Bench `oscsettle` (benches/osc_settle.sp) brackets the start amplitude between a growing and a decaying envelope (five 60-cycle trials) and reads the current in a run started inside the bracket: 1.147 uA at tt, XIN about 0.4 V peak (rows idd_settled, settle_bracket, op_state_settle) | fixed: met at tt (1.147 uA against 1.5 uA) |
