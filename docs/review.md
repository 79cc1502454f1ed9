# SAWXO review table

Each finding of the design review of the plan (R1-R10, "SAWXO design review
of the plan") and each case of the second review of the plan (S1-S3), with
the test or run of this project that answers it and its status now. Status
words: *met* (the named run shows it), *open* (run, and missed or not yet
decided: listed in signoff/pending), *not built* (the part that answers it
does not exist yet: listed in signoff/pending).

| # | Finding | Test or run that answers it | Status |
|---|---|---|---|
| R1 | Bank sized without the gm pull through C0 | loadcode rows (bench `loadcode`, benches/zsweep.sp, every corner); bank sizing from the Pierce equation in docs/design-notes.md (load bank); crossings run | STATUS_R1 |
| R2 | Off-bit holder on the code line conducts | bench `bank`: each bit's on and off C and G at every corner; load_step and load_monotonic rows | STATUS_R2 |
| R3 | gm drifts with VDD | bench `ota`: gm_ratio (gm at 0.70 V over 0.55 V) per corner; pushing row at codes 0, 128, 255 | STATUS_R3 |
| R4 | Model with a real gm misses by ppm | model_match row, the model fed with the measured two-port | not built: the real-number model does not exist yet (signoff/pending `model`) |
| R5 | Start-up run from the model amplitude measures the model's error | startup row (bench `osc`: Lm current started at 0.6 of the amplitude estimate, envelope on the motional current, trapezoidal integration, fixed maximum step); tests/test_xomeas.py: a passive crystal reads 0.988 (synthetic and in ngspice), a growing one above 1 | STATUS_R5 |
| R6 | Current-mirror level shifter draws static current | bench `osc` prints the VDDH current apart (idd_vddh_ua); idd row; bench `duty` prints ils_na | STATUS_R6 |
| R7 | OTA current cannot give 6.5 uS at 70 C | bench `ota`: gm_us and ota_current_na per corner; rneg row at every corner at the worst trimming code | STATUS_R7 |
| R8 | Rneg margin and a 0.55 V stack at ss_cold | stacks at ss_cold in each block's header, read from the `ota` and `dac` benches at ss_cold; rneg row at ss_cold | STATUS_R8 |
| R9 | PPF multiplies mismatch | ppf_loop and ppf_loop_mismatch rows (bench `ppf`); rneg_mismatch row | STATUS_R9 |
| R10 | Input body-source junction rectifies at the peaks | bench `osc` prints xout_dc_shift_mv at every corner | STATUS_R10 |
| S1 | In oscillation the bank can't trim a -20 ppm crystal at slow capacitors (critical Gm), yet every row passes | Held for the plan: the Pierce equation gives +15.3 ppm at code 0, ss_cold, critical Gm. Bank re-sized to 9.8 pF + 49 fF (>= +29 ppm at critical Gm); the search row at critical Gm needs the model and the search | bank fixed; the search at critical Gm is not built (signoff/pending `search`) |
| S2 | The search counts before the amplitude settles, so the gm pull can keep a wrong bit | The rule (wait about 2 s of crystal cycles before the first count, and an envelope-sized wait after each code change; amplitude-dependent Gm and envelope in the search bench's model) is written into the pending row of the search logic | not built (signoff/pending `search`) |
| S3 | The supply-current row is read at half to three quarters of the real amplitude | STATUS_S3 | STATUS_S3B |
