# SAWXO: 32.768 kHz Pierce crystal oscillator hard macro, IHP SG13G2

SAWXO is the always-on real-time-clock oscillator of an accelerator: a
Pierce oscillator for a 32.768 kHz tuning-fork crystal (ECS-1X5X class,
CL 8 pF, ESR up to 40 kOhm) on IHP SG13G2. It runs from 0.55 to 0.70 V
(VDD), with the 1.2 V core rail (VDDH, 1.08 to 1.32 V) for its clock output
and code inputs, over 0 to 70 C, and draws at most 1.5 uA at typical. Its
sustaining transconductor is a bulk-driven sg13_lv PMOS OTA whose body
transconductance is boosted by a cross-coupled NMOS pair (partial positive
feedback). An 8-bit load bank on each crystal pin trims the frequency; a
4-bit bias DAC sets the OTA's current.

```
            IREF   BIAS[3:0]
              |       |
          +---v-------v---+  IBIAS   +------------------------------+
          | bias DAC      |--------->| OTA: bulk-driven PMOS pair,  |
          | sawxo_bias_dac|          | cross-coupled PPF pair,      |
          +---------------+          | push-pull output, VCM replica|
                                     | sawxo_ota                    |
  XIN o---+--------------------------| body in               out    |---+---o XOUT
          |         +------------------------------------------+       |
          +---------| RFB sawxo_rfb (pseudo-resistor, >= 1 GOhm) |-------+
          |         +------------------------------------------+       |
     +----+-----------+                                   +-----------+---+
     | load bank      |<-- LOAD[7:0] ------------------>  | load bank     |
     | sawxo_load_bank|   9.8 pF + 255 x 49 fF            |sawxo_load_bank|
     +----------------+                                   +---------------+
          |
          +--|Cc|--> squarer (sawxo_squarer) --> level shifter (sawxo_lshift) --> CLK_OUT (VDDH)
```

## Results

RESULTS_TABLE

## Commands

The main job, the whole circuit at typical (200 crystal cycles; prints the
frequency, XIN amplitude, supply current and output duty cycle):

    make sim

The tests (installs what they use, builds, runs the measurements' own tests,
then `signoff run` on every configuration in signoff/):

    .ci/run

## Tools

The project needs the machine's `signoff` command (the sign-off tool: it runs
the benches at the corners, with mismatch and planted faults, and holds each
figure to the specification's limits), ngspice 45 with the IHP SG13G2 kit
under `$PDK_ROOT`, and Python 3 with the packages in requirements.txt. The
last line of `signoff run` is the verdict: only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending, which CI prints.

## Files

| Folder | What |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block; `sawxo_top.sp` joins them (the load bank is typed out by scripts/gen_load_bank.py) |
| benches/ | plain ngspice decks, one a bench; `xtal.inc` is the crystal's bench model, `top_env.inc` the whole circuit's surroundings |
| scripts/ | the project's measurements (zero-reactance point, envelope, clock ratio, squarer start-up) run after the decks, and the bank generator |
| signoff/ | `sawxo.toml` (benches, cells, own rows, faults), the copied locked limits, `pending` |
| tests/ | tests of the measurements (pytest), test cases, planted faults |
| docs/ | datasheet, design notes, review table |
