# SAWXO review table

Each finding of the design review of the plan (R1-R10, "SAWXO design review
of the plan"), each case of the second review of the plan (S1-S3), each
finding of the review of the first whole circuit (L1-L7) and X1, a fault
found at a crossing, with
the test or run of this project that answers it and its status now. Status
words: *met* (the named run shows it), *open* (run, and missed or not yet
decided: listed in signoff/pending), *not built* (the part that answers it
does not exist yet: listed in signoff/pending), *fixed* (the case held for
the plan and the named run shows the fix), *measured* (printed, no limit).
Figures: `.ci/run` on a clean clone of commit b3682ed, 2026-12-26
(`signoff run signoff/sawxo.toml`: every row met, SIGNOFF PASS), and the
runs named in a
row; the OTA is extracted from its layout, the other blocks are schematic;
the search and model figures are the model's.

| # | Finding | Test or run that answers it | Status |
|---|---|---|---|
| R1 | Bank sized without the gm pull through C0 | loadcode rows (bench `loadcode`, benches/zsweep.sp, every corner); bank sizing from the Pierce equation in docs/design-notes.md (load bank); crossings run | met at every corner: steps <= 1.39 ppm, range >= 117.1 ppm; at critical gm code 0 >= +25.7 ppm (ss_cold), code 255 <= -36.4 ppm (ff_hot); every row held at the crossings but two, outside the bank (docs/crossings.md, 9153de4, before the holder change of X1; after it, the loadcode bench at 16 crossings: steps 0.171-1.68 ppm, design notes) |
| R2 | Off-bit holder on the code line conducts | bench `bank`: each bit's on and off C and G at every corner; load_step, load_monotonic and load_monotonic_mismatch rows | fixed: the off plate is held by a bias-defined PMOS source and the stack's inner nodes by thick-oxide sinks (L1); leftover <= 6.9 fF, leakage <= 4.8 nA; smallest step 0.184 ppm, >= 0.197 ppm over 8 mismatch samples |
| R3 | gm drifts with VDD | bench `ota`: gm_ratio (gm at 0.70 V over 0.55 V) per corner; pushing row at codes 0, 128, 255; `make pushing-tran` (settled frequency from transients) | met: gm ratio 1.015 / 1.022 / 1.013 at tt / ss_cold / ff_hot (cascoded output sinks); pushing 2.82 / 2.74 / 2.59 ppm, after the squarer's idle servo, which resonated near 32.768 kHz at ss_cold (27.8 ppm), was made first order with its current from IBIAS (design notes, Squarer); `make pushing-tran` read 1.20 ppm at tt on 11c6972, before that change |
| R4 | Model with a real gm misses by ppm | model_match row (bench `model`, scripts/model_bench.py): the model model/sawxo_xo.sv fed with the sustaining two-port (y11, y12, y21, y22 as G + jwC, OTA, RFB, limiter and squarer input with their bias), each bank's code-0 admittance and each bit's on and off C and G, all simulated at the run's corner, held to the whole circuit's zero-reactance frequency at codes 0, 255 and each bit; tests/test_model.py (ideal parts reproduce the closed-form Pierce frequency within 0.01 ppm, a swapped gm sign and a doubled capacitance are caught); planted fault model_c0_twice | met: model_match 0.0011 / 0.0004 / 0.0018 ppm at tt / ss_cold / ff_hot; the planted fault model_c0_twice fails the row |
| R5 | Start-up run from the model amplitude measures the model's error | startup row (bench `osc`: Lm current started at 0.6 of the amplitude estimate, envelope on the motional current, trapezoidal integration, fixed maximum step); tests/test_xomeas.py: a passive crystal reads 0.988 (synthetic and in ngspice), a growing one above 1 | met: startup 1.090 / 1.082 / 1.025 at tt / ss_cold / ff_hot from 0.5 of the 180 mV amplitude estimate; the envelope tests pass |
| R6 | Current-mirror level shifter draws static current | bench `osc` prints the VDDH current apart (idd_vddh_ua); idd row; bench `duty` prints ils_na | met: the level shifter averages 24.7 / 13.2 / 50.7 nA at tt / ss_cold / ff_hot (limit 75); idd 0.848 uA at tt |
| R7 | OTA current cannot give 6.5 uS at 70 C | bench `ota`: gm_us and ota_current_na per corner; rneg row at every corner at the worst trimming code | met: gm 5.32 uS at ff_hot (extracted OTA); rneg 336.5 / 327.8 / 268.9 kOhm at tt / ss_cold / ff_hot at the binding code |
| R8 | Rneg margin and a 0.55 V stack at ss_cold | stacks at ss_cold in each block's header, read from the `ota` and `dac` benches at ss_cold (operating points by continuation in the supply); rneg row at ss_cold | met: least stack slack 32 mV at ss_cold (OTA bench); rneg 327.8 kOhm at ss_cold, 268.9 at ff_hot |
| R9 | PPF multiplies mismatch | ppf_loop and ppf_loop_mismatch rows (bench `ppf`, operating point by continuation in the supply); rneg_mismatch row | met: alpha 0.587 / 0.588 / 0.482 at tt / ss_cold / ff_hot, 0.554-0.616 over the mismatch samples; rneg_mismatch >= 296.2 kOhm |
| R10 | Input body-source junction rectifies at the peaks | bench `osc` prints xout_dc_shift_mv at every corner | measured: XOUT DC shift -5.8 / +5.0 / -4.4 mV at tt / ss_cold / ff_hot (osc), -10.4 / -5.1 / -4.8 mV at the settled amplitude (oscsettle); the limiter keeps the input junction's swing inside its window (L3) |
| S1 | In oscillation the bank can't trim a -20 ppm crystal at slow capacitors (critical Gm), yet every row passes | Held for the plan: the Pierce equation gives +15.3 ppm at code 0, ss_cold, critical Gm. Bank re-sized to 9.8 pF + 49 fF. The loadcode bench finds the frequency at codes 0, 128 and 255 with the gm cut to its critical value, from the two-port's Z matrix (rows trim_critical_lo >= +20 ppm, trim_critical_hi <= -20 ppm): code 0 at +37.3 ppm (tt) and +50.6 ppm (ff_hot), code 255 at -44.9 and -36.4 ppm | fixed at every corner in the model's critical-gm state (not the settled oscillation; datasheet, Frequency and load code): code 0 +36.9 / +25.7 / +50.5 ppm, code 255 -45.1 / -52.2 / -36.4 ppm (tt / ss_cold / ff_hot); the search bench judges the searched code at the model's critical-Gm frequency: search_error 0.54 / 0.59 / 0.40 ppm, every code the best or next to it |
| S2 | The search counts before the amplitude settles, so the gm pull can keep a wrong bit | rtl/sawxo_trim.sv waits 65,536 crystal cycles (2.0 s) after start and 4,096 (125 ms, over the codestep row's 100 ms bound) after every code change; bench `search` (scripts/search_bench.py) runs the search around the real-number model in its envelope mode at every corner (parameters from its own block simulations), bench `logic` with the tt parameters | met: the model in its envelope mode starts at the small-signal gm's frequency and moves to the critical Gm's; the search waits 2.0 s before the first count and 125 ms after each code change; search_error 0.54 / 0.59 / 0.40 ppm at tt / ss_cold / ff_hot (bench `search`), logic_bench 0 failed checks |
| S3 | The supply-current row is read at half to three quarters of the real amplitude | Held for the plan: the osc bench at tt grows only to 1.105 of its start in 200 cycles and reads 0.854 uA. Bench `oscsettle` (benches/osc_settle.sp) brackets the start amplitude between a growing and a decaying envelope (five 60-cycle trials) and reads the current in a run started inside the bracket: 1.147 uA at tt, XIN about 0.4 V peak (rows idd_settled, settle_bracket, op_state_settle) | fixed: idd_settled 0.857 uA at tt at the limiter's settled amplitude (157.8 mV) |
| L1 | Nodes held only at leakage level float at DC (off plates, RFB gates) | ngspice's operating point of every whole-circuit bench at every corner, with no kick, retry or rshunt: rows op_state_sweep, op_state_rneg, op_state_rneg_mismatch, op_state_pushing, op_state_osc, op_state_settle; bench `poweron` (row poweron) | fixed: off plates (PMOS sources), inner stack nodes and RFB gates (thick-oxide sinks) are bias-defined; operating points by continuation in the supply (at tt and ss_cold its 0.3 V start point converges only by ngspice's transient fallback: signoff/pending op_fallback_start); poweron 13.6 / 38.0 / 0.7 ms at tt / ss_cold / ff_hot (limit 50) |
| L2 | The RFB's replica detects XOUT's peaks and has no headroom cold | bench `ota`: RFB small-signal and large-signal R at every corner; rows dc_balance_settled, ota_stacks | fixed: each RFB gate sits a replica VSG under its own pin, its bias from a thin- and a thick-oxide copy; sinks 35-36 mV of slack at ss_cold; settled DC balance 6.9 / 7.1 / 2.4 mV at tt / ss_cold / ff_hot |
| L3 | The amplitude is set by the rails | bench `oscsettle` at every corner and at VDD 0.55/0.70 V: rows amplitude_settled, amplitude_settled_vdd, duty_settled; each block header states its amplitude window | met at load code 128: the limiter sawxo_alim (4u/1u) sets 157.8 / 200.9 / 100.7 mV at tt / ss_cold / ff_hot and 157.7-157.8 mV at 0.55 and 0.70 V (window 100-250, little margin at ff_hot, where the low load codes settle below 100 mV); CLK_OUT duty at the settled amplitude 49.6 / 48.6 / 47.8 % |
| L4 | Hot input junction current beyond the RFB | rows rneg_mismatch_hot and op_balance_mismatch_hot (10 mismatch samples at ff_hot); `make crossings` at ss 0.55 V 70 C | met: rneg >= 239.0 kOhm and \|XIN - XOUT\| <= 1.0 mV at the operating point over 10 mismatch samples at ff_hot; open at the crossing ss 0.55 V 70 C (signoff/pending `ss_hot_balance`) |
| L5 | A load-code change kicks both pins | bench `codestep` (row codestep, MSB on and off, at every corner); `make codestep-osc` (with the motional arm) | met: 31.7 / 65.9 / 17.0 ms at tt / ss_cold / ff_hot (limit 100); with the motional arm (`make codestep-osc`, tt) the frequency is back within 0.5 ppm of its final value 7.5 ms after the MSB switches on (9153de4) |
| L6 | The jitter estimate reads the wrong noise | jitter stretch row: benches/jitter.sp now sums the tank-filtered noise at XIN (motional arm present, 32768 +- 200 Hz) and the decision node's noise referred to XIN, over the slope at the settled amplitude | measured (stretch): 7,988 / 9,777 / 7,882 ps at tt / ss_cold / ff_hot, an estimate by the method of the bench header, taking XIN at 158 mV (tt's settled amplitude) at every corner |
| L7 | The locked idd row is read below the settled amplitude | rows idd and idd_settled | met: idd 0.848 uA (osc, start at 0.5 of the amplitude estimate), idd_settled 0.857 uA at tt |
| X1 | Carry 191 to 192 ran 0.002 ppm fast at ff, 0.70 V, 0 C, VDDH 1.08 V: off plates' holder conductance | row load_monotonic_ff_cold (loadcode bench, carries simulated whole) | fixed: holders grow with the bit; carries there >= 0.28 ppm |
