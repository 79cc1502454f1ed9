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
the pins (sawxo_alim) set the oscillation amplitude to 100-250 mV at load
code 128 (at ff_hot the low load codes settle below 100 mV). The OTA
is drawn (layout/sawxo_ota.py, a klayout.db script) and every whole-circuit
bench simulates its extracted netlist. The squarer is AC-coupled to XIN
and biased by a first-order duty servo whose current is a copy of the bias
DAC's IBIAS; with no crystal swing it rests, so CLK_OUT stays low until the
oscillation has grown. The production load-code search (rtl/sawxo_trim.sv,
synthesisable SystemVerilog, taken through the stock OpenROAD flow) counts
a 10 MHz tester reference over 8,192 crystal cycles and sets LOAD[7:0]; a
SystemVerilog real-number model (model/sawxo_xo.sv), fed at each corner
with the blocks' measured admittances, stands in for the oscillator in the
search's benches.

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
          |                       IBIAS
          |                         |
          +--|Cc|--> squarer (sawxo_squarer) --> level shifter (sawxo_lshift) --> CLK_OUT (VDDH)
                                                                                    |
     LOAD[7:0] <-- load-code search sawxo_trim (rtl/, clk_ref 10 MHz, start, done) <-+
```

## Results

From `.ci/run` (`signoff run signoff/sawxo.toml`) on a clean clone of commit b3682ed with an empty HOME, 2026-12-26: verdict SIGNOFF PASS (every row met at tt, ss_cold and ff_hot, at the crossing ff, 0.70 V, 0 C, VDDH 1.08 V of the row on the carries, and in the mismatch samples; the four planted faults caught; 36.4 minutes for the whole of CI; the lock check compares the copied limits only where the specification's folder lies beside the project, which that clone did not have). The OTA is simulated from its extracted layout, the other blocks from their schematics (the table's "on the schematic" is the sign-off's wording for a configuration of kind models); the search and model rows are the real-number model's, with parameters from block simulations at each corner. The critical-gm rows read a state of the model, not the settled oscillation, and the period jitter row is an estimate that takes XIN at 158 mV (tt's settled amplitude) at every corner (docs/datasheet.md). The drawn OTA's own configuration, `signoff run signoff/sawxo_ota.toml`, ends in SIGNOFF PASS (DRC clean, LVS matching). The table is the run's build/signoff/sawxo/spec/table.md as printed; signoff/pending lists the open findings that no row holds; docs/datasheet.md has the per-corner figures and plots.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Negative resistance at the crystal pins (5 x 40 kOhm), nominal bias code, worst of the load codes that trim a -20 to +20 ppm crystal to 32768 Hz | at least 200 | 268.86 | kOhm | ff_hot | 268.86 | 336.47 | met on the schematic |
| Negative resistance with device mismatch, nominal bias code, worst of the load codes that trim a -20 to +20 ppm crystal | at least 200 | 296.25 | kOhm | tt sample 3 | 296.25 | 404.3 | met on the schematic |
| Supply current from VDD and VDDH together (reference included), oscillating, 0.60 V, 27 C | at most 1.5 | 0.84776 | uA | tt | 0.84776 | 0.84776 | met on the schematic |
| Largest frequency step between neighbouring load codes | at most 2 | 1.3934 | ppm | ff_hot | 1.1526 | 1.3934 | met on the schematic |
| Smallest frequency step between neighbouring load codes, counted positive when a higher code lowers the frequency | at least 0 | 0.1844 | ppm | ss_cold | 0.1844 | 0.2047 | met on the schematic |
| Monotonic load codes with capacitor and switch mismatch | at least 0 | 0.1971 | ppm | tt sample 2 | 0.1971 | 0.2101 | met on the schematic |
| Frequency range from the lowest to the highest load code | at least 40 | 117.15 | ppm | ss_cold | 117.15 | 141.05 | met on the schematic |
| Frequency shift across VDD 0.55 to 0.70 V | at most 5 | 2.8238 | ppm | tt | 2.5938 | 2.8238 | met on the schematic |
| Duty cycle at the 1.2 V output, squarer driven at the minimum oscillation amplitude | at least 45, at most 55 | 47.201 | % | ff_hot | 47.201 | 49.244 | met on the schematic |
| Duty cycle with device mismatch | at least 45, at most 55 | 46.412 | % | tt sample 3 | 46.412 | 52.141 | met on the schematic |
| Frequency error after the load-code search, crystals from -20 to +20 ppm (model with the logic) | at most 3 | 0.5911 | ppm | ss_cold | 0.3966 | 0.5911 | met on the schematic |
| Real-number model against transistors, worst load code | at most 1 | 0.0018 | ppm | ff_hot | 0.0004 | 0.0018 | met on the schematic |
| Period jitter, an estimate from .noise | no limit | 7988.1 | ps | tt | 7881.7 | 9776.7 | measured on the schematic (stretch) |
| Whole circuit, 200 cycles from near the model's amplitude: envelope of the last 20 cycles over the first 20 | at least 1 | 1.0252 |  | ff_hot | 1.0252 | 1.0903 | met on the schematic |
| Whole circuit: one 1.2 V output cycle per crystal cycle (100 output periods over 100 crystal periods) | at least 0.999, at most 1.001 | 1 |  | tt | 1 | 1 | met on the schematic |
| Whole circuit: one 1.2 V output cycle per crystal cycle, at every corner | at least 0.999, at most 1.001 | 1 |  | tt | 1 | 1 | met on the schematic |
| Cross-coupled pair: its negative conductance over its nodes' positive conductance, the square root of the loop gain broken at one gate (1 latches) | at most 0.8 | 0.58782 |  | ss_cold | 0.48234 | 0.58782 | met on the schematic |
| Cross-coupled pair alpha with device mismatch | at most 0.8 | 0.61607 |  | tt sample 4 | 0.55369 | 0.61607 | met on the schematic |
| Phase margin of the OTA's DC bias loop through the feedback pseudo-resistor | at least 45 | 88.42 | deg | ff_hot | 88.42 | 89.895 | met on the schematic |
| Self-biased squarer: crystal cycles from supply-on until the 1.2 V output follows every cycle | at most 100 | 39 | cycles | ss_cold | 9 | 39 | met on the schematic |
| Self-checking bench of the load-code search: failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing and DRC violations of the search logic's layout | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 | 77.266 | ns | tt | 77.266 | 77.266 | met |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.1411 | ns | tt | 0.1411 | 0.1411 | met |
| OTA transconductance XIN to XOUT at 32.768 kHz (architecture: >= 5.0 uS at ff_hot; 4.6 uS binds the rneg row) | at least 5 | 5.3185 | uS | ff_hot | 5.3185 | 7.3713 | met on the schematic |
| OTA transconductance phase at 32.768 kHz (design review R4) | at least -1, at most 1 | -0.61118 | deg | tt | -0.61118 | 0.12303 | met on the schematic |
| OTA output conductance at XOUT (design review R4) | at most 0.3 | 0.037028 | uS | ff_hot | 0.025938 | 0.037028 | met on the schematic |
| gm at VDD 0.70 V over gm at 0.55 V, at each corner's process and temperature (design review R3) | at least 0.97, at most 1.03 | 1.0218 |  | ss_cold | 1.0131 | 1.0218 | met on the schematic |
| OTA current with its bias mirror, from VDD | at most 850 | 706.44 | nA | tt | 706.44 | 706.44 | met on the schematic |
| Least saturation slack over the OTA's stacks (design review R8) | at least 30 | 32 | mV | ss_cold | 32 | 82.477 | met on the schematic |
| Smallest IBIAS step over the 16 bias codes | at least 0 | 4.1203 | nA | ss_cold | 4.1203 | 4.4854 | met on the schematic |
| Largest capacitance an off bit leaves, LSB/4 (design review R2) | at most 12 | 6.9314 | fF | ff_hot | 6.3075 | 6.9314 | met on the schematic |
| Load bank leakage at code 0 and 255 | at most 10 | 4.7945 | nA | ff_hot | 2.6352 | 4.7945 | met on the schematic |
| Squarer current from VDD at the minimum amplitude | at most 150 | 66.324 | nA | tt | 66.324 | 66.324 | met on the schematic |
| Level shifter's average current from VDDH (design review R6) | at most 75 | 50.662 | nA | ff_hot | 13.176 | 50.662 | met on the schematic |
| XIN amplitude in the osc bench, above the squarer's design floor A_min | at least 50 | 78.411 | mV | ss_cold | 78.411 | 93.872 | met on the schematic |
| Frequency at code 0 with the gm cut to its critical value (a state of the model, not the settled oscillation): the bank must still reach a -20 ppm crystal (second review S1) | at least 20 | 25.688 | ppm | ss_cold | 25.688 | 50.454 | met on the schematic |
| Frequency at code 255 with the gm cut to its critical value (a state of the model, not the settled oscillation): the bank must still reach a +20 ppm crystal (second review S1) | at most -20 | -36.366 | ppm | ff_hot | -52.247 | -36.366 | met on the schematic |
| Current from VDD and VDDH at the settled amplitude, code 128 (second review S3) | at most 1.5 | 0.85736 | uA | tt | 0.85736 | 0.85736 | met on the schematic |
| The settled amplitude lies inside the bracketed range of start amplitudes (both a growing and a decaying trial seen) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Settled XIN amplitude at load code 128, set by the limiter sawxo_alim, inside the blocks' windows (L3); at ff_hot the low load codes settle below 100 mV | at least 100, at most 250 | 100.69 | mV | ff_hot | 100.69 | 200.91 | met on the schematic |
| Settled XIN amplitude at load code 128 at VDD 0.55 and 0.70 V (L3) | at least 100, at most 250 | 157.75 | mV | tt vdd=0.7 | 157.75 | 157.81 | met on the schematic |
| \|mean XIN - mean XOUT\| while oscillating at the settled amplitude: the RFB holds the DC balance (L2, L4) | at most 20 | 7.0598 | mV | ss_cold | 2.3766 | 7.0598 | met on the schematic |
| CLK_OUT duty at the largest, settled amplitude (L3), beside the locked duty row at the minimum amplitude | at least 45, at most 55 | 47.794 | % | ff_hot | 47.794 | 49.578 | met on the schematic |
| Supply-on to every probed node within 10 mV of its operating point, no initial conditions (L1) | at most 50 | 38 | ms | ss_cold | 0.73954 | 38 | met on the schematic |
| MSB switched on and off: time until XIN and XOUT are back within 5 mV (L5) | at most 100 | 65.87 | ms | ss_cold | 16.952 | 65.87 | met on the schematic |
| Negative resistance with mismatch at ff_hot (L4) | at least 200 | 238.97 | kOhm | ff_hot sample 3 | 238.97 | 311.15 | met on the schematic |
| \|XIN - XOUT\| at the operating point with mismatch at ff_hot: the input's DC balance (L4) | at most 20 | 1.0184 | mV | ff_hot sample 6 | 0.019543 | 1.0184 | met on the schematic |
| \|XIN - XOUT\| at the osc bench's operating point: a false convergence of the operating point shows as tens to hundreds of mV | at most 50 | 0.85774 | mV | ss_cold | 0.35615 | 0.85774 | met on the schematic |
| Worst \|XIN - XOUT\| over the oscsettle bench's six operating points | at most 50 | 0.85338 | mV | ss_cold | 0.35609 | 0.85338 | met on the schematic |
| Load-code sweeps whose operating point reads as loss (a false convergence of the operating point; no retries) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Pushing sweeps whose operating point reads as loss (no retries) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Largest difference between the codes built from the one-bit Z matrices and the whole circuit swept directly at 23 codes (loadcode bench) | at most 0.05 | 0.0019 | ppm | ff_hot | 0.0002 | 0.0019 | met on the schematic |
| Smallest frequency step at the carries into bits 5-7 (31/32 to 223/224), each code simulated whole at its own operating point, at ff, 0.70 V, 0 C, VDDH 1.08 V: where the off plates' holders conduct most | at least 0 | 0.2819 | ppm | ff_hot temp=0 vddh=1.08 | 0.2819 | 0.2819 | met on the schematic |
| PPF loop gain alpha not below the architecture's 0.5-0.6 window (with margin): a collapsed alpha means a lost cross-coupled pair or a false operating point | at least 0.45 | 0.48234 |  | ff_hot | 0.48234 | 0.58782 | met on the schematic |
| Rneg search sweeps whose operating point reads as loss (no retries) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Rneg search sweeps with mismatch whose operating point reads as loss (no retries) | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| Squarer's input capacitance at 32.768 kHz at its operating point, largest over VDD 0.55-0.70 V (architecture: load on XIN <= 0.3 pF) | at most 300 | 112.42 | fF | ff_hot | 88.72 | 112.42 | met on the schematic |
| Span of the squarer's input capacitance at 32.768 kHz over VDD 0.55-0.70 V: 20 fF on XIN moves the frequency by about 0.25 ppm at code 0 (a 49 fF load-code step on both pins moves it 1.2-1.3 ppm), 5 % of the pushing row's 5 ppm; a resonance of the squarer's bias loop near 32.768 kHz reads as a span of picofarads | at most 20 | 12.248 | fF | ss_cold | 1.382 | 12.248 | met on the schematic |
| Failed checks of the search bench at the corner: done comes, the code is the best or next to it, code and done are held | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |

## Commands

The main job, the whole circuit at typical (200 crystal cycles; prints the
frequency, XIN amplitude, supply current and output duty cycle):

    make sim

The tests (installs what they use, builds, runs the measurements' own tests,
draws the OTA, then `signoff run` on every configuration in signoff/):

    .ci/run

The load-code search logic: `make logic` (its reset test in Icarus and its
self-checking bench in Verilator around the real-number model with the
model's parameters of tt from tests/cases/, about 3 minutes) and `make flow`
(the stock OpenROAD flow and its slack, DRC and antenna report, about 4
minutes); both are sign-off benches too (`logic`, `flow`). The sign-off
bench `search` runs the same search at every corner, with the model's
parameters from its own block simulations there.

The real-number model against the transistors at one corner (block
simulations, the model's parameter file, the model in Icarus, and the whole
circuit's zero-reactance frequency at codes 0, 255 and each bit; about 15 s
at tt, 50 s at ss_cold; needs `make layout` first):

    signoff sim signoff/sawxo.toml model --corner tt --samples 0

Outside CI: `make crossings` (each block's shortest bench at the crossings
of the specification's ranges; docs/crossings.md), `make pushing-tran` (the
settled frequency at VDD 0.55-0.70 V from fixed-step transients) and
`make codestep-osc` (the frequency's recovery after the MSB switches while
oscillating); each needs `make layout` first.

## Tools

The project needs the machine's `signoff` command (the sign-off tool: it runs
the benches at the corners, with mismatch and planted faults, and holds each
figure to the specification's limits), ngspice 45 with the IHP SG13G2 kit
under `$PDK_ROOT`, KLayout (the OTA's layout script and the project's own
rule deck), Icarus Verilog and Verilator (the real-number model, the search
logic's bench and reset test), OpenROAD-flow-scripts under `$FLOW_HOME` with
its ihp-sg13g2 platform, Yosys and OpenROAD (the logic's flow), and Python 3
with the packages in requirements.txt. The
last line of `signoff run` is the verdict: only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending, which CI prints.

## Files

| Folder | What |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block; `sawxo_top.sp` joins them (the load bank is typed out by scripts/gen_load_bank.py) |
| benches/ | plain ngspice decks, one a bench; `xtal.inc` is the crystal's bench model, `top_env.inc` the whole circuit's surroundings; `trim_tb.sv` and `trim_reset_tb.sv`, the search logic's bench and reset test |
| model/ | `sawxo_xo.sv`, the SystemVerilog real-number model of the oscillator with its crystal (Icarus and Verilator), fed by the parameter file that the model bench writes at each corner |
| scripts/ | the project's measurements (zero-reactance point, envelope, clock ratio, squarer start-up) run after the decks, the bank generator, the model bench (`model_bench.py`), the search bench (`search_bench.py`), the logic bench's runner (`logic_run.py`), the flow's report reader (`flow_report.py`), and `readme_results.py`, which writes this README's Results section from a run's table |
| rtl/ | `sawxo_trim.sv`, the production load-code search (synthesisable SystemVerilog) |
| flow/ | the search logic through OpenROAD-flow-scripts: `run.sh`, `config.mk`, `constraint.sdc`, the report `report.tcl` (build/flow, never committed) |
| layout/ | `sawxo_ota.py`, the klayout.db script that draws the OTA (`make layout`: build/gds/sawxo_ota.gds, never committed), and the script of its PNG |
| rules/ | `sawxo_own.drc`, the project's own KLayout rules (LU.b, wide-metal spacing) |
| signoff/ | `sawxo.toml` (benches, cells, own rows, faults), `sawxo_ota.toml` (the drawn OTA: DRC, LVS, one row), the copied locked limits, `pending` |
| tests/ | tests of the measurements (pytest), test cases, planted faults |
| docs/ | datasheet (docs/datasheet.md, plots in docs/plots/ from scripts/plot_datasheet.py), design notes, review table, crossings (docs/crossings.md, from `make crossings`) |
