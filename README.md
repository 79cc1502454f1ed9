# SAWXO: 32.768 kHz Pierce crystal oscillator hard macro, IHP SG13G2

SAWXO is the always-on real-time-clock oscillator of an accelerator: a
Pierce oscillator for a 32.768 kHz tuning-fork crystal (ECS-1X5X class,
CL 8 pF, ESR up to 40 kOhm) on IHP SG13G2. It runs from 0.55 to 0.70 V
(VDD), with the 1.2 V core rail (VDDH, 1.08 to 1.32 V) for its clock output
and code inputs, over 0 to 70 C, and draws at most 1.5 uA at typical. Its
sustaining transconductor is a bulk-driven sg13_lv PMOS OTA whose body
transconductance is boosted by a cross-coupled NMOS pair (partial positive
feedback). An 8-bit load bank on each crystal pin trims the frequency; a
4-bit bias DAC sets the OTA's current; two antiparallel PMOS diodes across
the pins (sawxo_alim) set the oscillation amplitude to 100-250 mV. The OTA
is drawn (layout/sawxo_ota.py, a klayout.db script) and every whole-circuit
bench simulates its extracted netlist.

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
          +---------| limiter sawxo_alim (antiparallel PMOS)     |-------+
          |         +------------------------------------------+       |
     +----+-----------+                                   +-----------+---+
     | load bank      |<-- LOAD[7:0] ------------------>  | load bank     |
     | sawxo_load_bank|   9.8 pF + 255 x 49 fF            |sawxo_load_bank|
     +----------------+                                   +---------------+
          |
          +--|Cc|--> squarer (sawxo_squarer) --> level shifter (sawxo_lshift) --> CLK_OUT (VDDH)
```

## Results

From `.ci/run` (`signoff run signoff/sawxo.toml`) on a clean clone of commit
b5ff3de with an empty HOME, 2026-12-25: verdict SIGNOFF OPEN (not signed
off; 20 minutes). The OTA is simulated from its extracted layout, the other
blocks from their schematics (the table's "on the schematic" is the
sign-off's wording for a configuration of kind models). The drawn OTA's own
configuration, `signoff run signoff/sawxo_ota.toml`, ends in SIGNOFF PASS
(DRC clean, LVS matching, gm 5.29 uS at ff_hot extracted). The table is the
run's build/signoff/sawxo/spec/table.md as printed; a row with a corner
that gave no value reads "not measured", and signoff/pending gives its
figures at the other corners and why. docs/datasheet.md has the per-corner
figures and plots.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Negative resistance at the crystal pins (5 x 40 kOhm), nominal bias code, worst of the load codes that trim a -20 to +20 ppm crystal to 32768 Hz | at least 200 | 265.51 | kOhm | ff_hot | 265.51 | 322.17 | met on the schematic |
| Negative resistance with device mismatch, nominal bias code, worst of the load codes that trim a -20 to +20 ppm crystal | at least 200 | 263.64 | kOhm | tt sample 6 | 263.64 | 340.48 | met on the schematic |
| Supply current from VDD and VDDH together (reference included), oscillating, 0.60 V, 27 C | at most 1.5 | 0.81298 | uA | tt | 0.81298 | 0.81298 | met on the schematic |
| Largest frequency step between neighbouring load codes | at most 2 | 1.474 | ppm | ff_hot | 1.1638 | 1.474 | met on the schematic |
| Smallest frequency step between neighbouring load codes, counted positive when a higher code lowers the frequency | at least 0 | 0.1144 | ppm | tt | 0.1144 | 0.1453 | met on the schematic |
| Monotonic load codes with capacitor and switch mismatch | at least 0 | -0.24 | ppm | tt sample 7 | -0.24 | 0.1684 | missed on the schematic |
| Frequency range from the lowest to the highest load code | at least 40 | 116.63 | ppm | ss_cold | 116.63 | 139.42 | met on the schematic |
| Frequency shift across VDD 0.55 to 0.70 V | at most 5 | 5.8119 | ppm | tt | 4.8205 | 5.8119 | missed on the schematic |
| Duty cycle at the 1.2 V output, squarer driven at the minimum oscillation amplitude | at least 45, at most 55 | 51.252 | % | ff_hot | 49.734 | 51.252 | met on the schematic |
| Duty cycle with device mismatch | at least 45, at most 55 | 51.538 | % | tt sample 7 | 49.879 | 51.538 | met on the schematic |
| Frequency error after the load-code search, crystals from -20 to +20 ppm (model with the logic) | at most 3 |  | ppm |  |  |  | not measured |
| Real-number model against transistors, worst load code | at most 1 |  | ppm |  |  |  | not measured |
| Period jitter, an estimate from .noise | no limit | 4010.2 | ps | tt | 3293.8 | 4198 | measured on the schematic (stretch) |
| Whole circuit, 200 cycles from near the model's amplitude: envelope of the last 20 cycles over the first 20 | at least 1 |  |  |  |  |  | not measured |
| Whole circuit: one 1.2 V output cycle per crystal cycle (100 output periods over 100 crystal periods) | at least 0.999, at most 1.001 | 1 |  | tt | 1 | 1 | met on the schematic |
| Whole circuit: one 1.2 V output cycle per crystal cycle, at every corner | at least 0.999, at most 1.001 |  |  |  |  |  | not measured |
| Cross-coupled pair: its negative conductance over its nodes' positive conductance, the square root of the loop gain broken at one gate (1 latches) | at most 0.8 | 0.58726 |  | tt | 0.020696 | 0.58726 | met on the schematic |
| Cross-coupled pair alpha with device mismatch | at most 0.8 | 0.61307 |  | tt sample 9 | 0.54932 | 0.61307 | met on the schematic |
| Phase margin of the OTA's DC bias loop through the feedback pseudo-resistor | at least 45 | -1723.6 | deg | tt | -1723.6 | 90.54 | missed on the schematic |
| Self-biased squarer: crystal cycles from supply-on until the 1.2 V output follows every cycle | at most 100 | 47 | cycles | ss_cold | 3 | 47 | met on the schematic |
| Self-checking bench of the load-code search: failed checks | at most 0 |  |  |  |  |  | not measured |
| Outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Routing and DRC violations of the search logic's layout | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| OTA transconductance XIN to XOUT at 32.768 kHz (architecture: >= 5.0 uS at ff_hot; 4.6 uS binds the rneg row) | at least 5 | 5.2885 | uS | ff_hot | 5.2885 | 7.2385 | met on the schematic |
| OTA transconductance phase at 32.768 kHz (design review R4) | at least -1, at most 1 | -0.52104 | deg | tt | -0.52104 | 0.19564 | met on the schematic |
| OTA output conductance at XOUT (design review R4) | at most 0.3 | 0.10194 | uS | ss_cold | 0.096601 | 0.10194 | met on the schematic |
| gm at VDD 0.70 V over gm at 0.55 V, at each corner's process and temperature (design review R3) | at least 0.97, at most 1.03 | 1.0562 |  | ss_cold | 1.0405 | 1.0562 | missed on the schematic |
| OTA current with its bias mirror, from VDD | at most 850 | 693.89 | nA | tt | 693.89 | 693.89 | met on the schematic |
| Least saturation slack over the OTA's stacks (design review R8) | at least 30 | 30.896 | mV | ss_cold | 30.896 | 82.475 | met on the schematic |
| Smallest IBIAS step over the 16 bias codes | at least 0 | 4.1203 | nA | ss_cold | 4.1203 | 4.4854 | met on the schematic |
| Largest capacitance an off bit leaves, LSB/4 (design review R2) | at most 12 | 7.6201 | fF | ff_hot | 5.0092 | 7.6201 | met on the schematic |
| Load bank leakage at code 0 and 255 | at most 10 | 7.2276 | nA | ff_hot | 2.8716 | 7.2276 | met on the schematic |
| Squarer current from VDD at the minimum amplitude | at most 150 | 53.233 | nA | tt | 53.233 | 53.233 | met on the schematic |
| Level shifter's average current from VDDH (design review R6) | at most 75 | 51.353 | nA | ff_hot | 13.787 | 51.353 | met on the schematic |
| XIN amplitude in the osc bench, above the squarer's design floor A_min | at least 50 |  | mV |  |  |  | not measured |
| Frequency at code 0 with the gm cut to its critical value (the settled oscillation): the bank must still reach a -20 ppm crystal (second review S1) | at least 20 | 25.343 | ppm | ss_cold | 25.343 | 50.409 | met on the schematic |
| Frequency at code 255 with the gm cut to its critical value: the bank must still reach a +20 ppm crystal (second review S1) | at most -20 | -36.444 | ppm | ff_hot | -52.3 | -36.444 | met on the schematic |
| Current from VDD and VDDH at the settled amplitude, code 128 (second review S3) | at most 1.5 | 0.86604 | uA | tt | 0.86604 | 0.86604 | met on the schematic |
| The settled amplitude lies inside the bracketed range of start amplitudes (both a growing and a decaying trial seen) | at least 1 |  |  |  |  |  | not measured |
| Settled XIN amplitude, set by the limiter sawxo_alim, inside the blocks' windows (L3) | at least 100, at most 250 |  | mV |  |  |  | not measured |
| Settled XIN amplitude at VDD 0.55 and 0.70 V (L3) | at least 100, at most 250 |  | mV |  |  |  | not measured |
| \|mean XIN - mean XOUT\| while oscillating at the settled amplitude: the RFB holds the DC balance (L2, L4) | at most 20 |  | mV |  |  |  | not measured |
| CLK_OUT duty at the largest, settled amplitude (L3), beside the locked duty row at the minimum amplitude | at least 45, at most 55 |  | % |  |  |  | not measured |
| Supply-on to every probed node within 10 mV of its operating point, no initial conditions (L1) | at most 50 |  | ms |  |  |  | not measured |
| MSB switched on and off: time until XIN and XOUT are back within 5 mV (L5) | at most 100 |  | ms |  |  |  | not measured |
| Negative resistance with mismatch at ff_hot (L4) | at least 200 | 225.68 | kOhm | ff_hot sample 9 | 225.68 | 278.06 | met on the schematic |
| \|XIN - XOUT\| at the operating point with mismatch at ff_hot: the input's DC balance (L4) | at most 20 | 4.426 | mV | ff_hot sample 2 | 0.61899 | 4.426 | met on the schematic |
| \|XIN - XOUT\| at the osc bench's operating point: a false convergence of the operating point shows as tens to hundreds of mV | at most 50 |  | mV |  |  |  | not measured |
| Worst \|XIN - XOUT\| over the oscsettle bench's six operating points | at most 50 |  | mV |  |  |  | not measured |
| Load-code sweeps whose operating point reads as loss (a false convergence of the operating point; no retries) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Pushing sweeps whose operating point reads as loss (no retries) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Largest difference between the codes built from the one-bit Z matrices and the whole circuit swept directly at 13 codes (loadcode bench) | at most 0.05 | 0.0019 | ppm | ff_hot | 0 | 0.0019 | met on the schematic |
| PPF loop gain alpha not below the architecture's 0.5-0.6 window (with margin): a collapsed alpha means a lost cross-coupled pair or a false operating point | at least 0.45 | 0.020696 |  | ss_cold | 0.020696 | 0.58726 | missed on the schematic |
| Rneg search sweeps whose operating point reads as loss (no retries) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Rneg search sweeps with mismatch whose operating point reads as loss (no retries) | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |

## Commands

The main job, the whole circuit at typical (200 crystal cycles; prints the
frequency, XIN amplitude, supply current and output duty cycle):

    make sim

The tests (installs what they use, builds, runs the measurements' own tests,
draws the OTA, then `signoff run` on every configuration in signoff/):

    .ci/run

## Tools

The project needs the machine's `signoff` command (the sign-off tool: it runs
the benches at the corners, with mismatch and planted faults, and holds each
figure to the specification's limits), ngspice 45 with the IHP SG13G2 kit
under `$PDK_ROOT`, KLayout (the OTA's layout script and the project's own
rule deck), and Python 3 with the packages in requirements.txt. The
last line of `signoff run` is the verdict: only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending, which CI prints.

## Files

| Folder | What |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block; `sawxo_top.sp` joins them (the load bank is typed out by scripts/gen_load_bank.py) |
| benches/ | plain ngspice decks, one a bench; `xtal.inc` is the crystal's bench model, `top_env.inc` the whole circuit's surroundings |
| scripts/ | the project's measurements (zero-reactance point, envelope, clock ratio, squarer start-up) run after the decks, and the bank generator |
| layout/ | `sawxo_ota.py`, the klayout.db script that draws the OTA (`make layout`: build/gds/sawxo_ota.gds, never committed), and the script of its PNG |
| rules/ | `sawxo_own.drc`, the project's own KLayout rules (LU.b, wide-metal spacing) |
| signoff/ | `sawxo.toml` (benches, cells, own rows, faults), `sawxo_ota.toml` (the drawn OTA: DRC, LVS, one row), the copied locked limits, `pending` |
| tests/ | tests of the measurements (pytest), test cases, planted faults |
| docs/ | datasheet (docs/datasheet.md, plots in docs/plots/ from scripts/plot_datasheet.py), design notes, review table |
