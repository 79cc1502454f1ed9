# SAWXO datasheet (preliminary)

32.768 kHz Pierce crystal oscillator hard macro, IHP SG13G2.

**Status.** Every block on transistors; the OTA (with its bias mirror and
output cascodes) is drawn and every figure below comes from simulations of
its extracted netlist together with the other blocks' schematics, from
`signoff run signoff/sawxo.toml` in the clean-clone CI run of commit bdb430f
on 2026-12-25 (the README's table), unless a line says otherwise. What is
not met is in signoff/pending; the load-code search logic is not built.
The real-number model (model/sawxo_xo.sv) meets the transistors' frequency
within 0.0025 ppm at every corner (section Real-number model).

## Pins

| Pin | Dir | Domain | Function |
|---|---|---|---|
| XIN | analog | VDD | crystal pin, OTA input (the PMOS pair's body) |
| XOUT | analog | VDD | crystal pin, OTA output |
| CLK_OUT | out | VDDH | square 32.768 kHz clock |
| IREF | in | VDD | 50 nA reference current (sunk by the bias DAC) |
| BIAS0..BIAS3 | in | VDDH | bias code, static; IBIAS = IREF (4 + code)/12, code 8 nominal |
| LOAD0..LOAD7 | in | VDDH | load code, 0 = least capacitance |
| VDD | supply | | 0.55 to 0.70 V |
| VDDH | supply | | 1.08 to 1.32 V (core rail) |
| VSS | ground | | |

## Conditions

VDD 0.55-0.70 V, VDDH 1.08-1.32 V, 0-70 C. Crystal: bench model of the
ECS Inc. "ECS-3X8X, 2X6X, 1X5X 32.768 kHz tuning fork" datasheet, column
ECS-1X5X (CL 8.0 pF, ESR 40 kOhm worst, C0 1.0 pF, C1 2.5 fF), 0.2 pF pin to
pin and 1.5 pF per pin on the board. Corners: tt (0.60 V, 27 C), ss_cold and
ff_hot as in the specification's locked limits.

## Characteristics

| Parameter | tt | ss_cold | ff_hot | Limit | Bench |
|---|---|---|---|---|---|
| Negative resistance at the worst trimming code (bias code 8) | 335.5 kOhm | 328.4 kOhm | 270.1 kOhm | >= 200 kOhm | rneg |
| Supply current, osc bench (start at 0.5 of the amplitude estimate) | 0.837 uA | - | - | <= 1.5 uA at tt | osc |
| Supply current at the settled amplitude | 0.847 uA | - | - | <= 1.5 uA at tt | oscsettle |
| XIN amplitude, settled (half peak-to-peak) | 158 mV | 201 mV | 100.3 mV | 100-250 mV | oscsettle |
| CLK_OUT duty at the settled amplitude | 50.2 % | 51.1 % | 48.7 % | 45-55 % | oscsettle |
| Supply-on to every probed node within 10 mV of its operating point | 13.2 ms | 37.6 ms | 1.5 ms | <= 50 ms | poweron |
| MSB on and off: pins back within 5 mV (no motional arm) | 31.9 ms | 66.0 ms | 17.1 ms | <= 100 ms | codestep |
| Largest load-code step | 1.32 ppm | 1.19 ppm | 1.30 ppm | <= 2 ppm | loadcode |
| Smallest load-code step (nominal; 8 mismatch samples at tt: >= 0.143) | 0.145 ppm | 0.146 ppm | 0.218 ppm | >= 0 | loadcode |
| Load range, code 0 to 255 (small-signal gm) | 130.1 ppm | 118.4 ppm | 136.2 ppm | >= 40 ppm | loadcode |
| Code 0 / code 255 at critical gm (the settled oscillation) | +34.4 / -45.9 ppm | +26.4 / -52.1 ppm | +48.1 / -37.1 ppm | >= +20 / <= -20 ppm | loadcode |
| Frequency shift, VDD 0.55-0.70 V (worst of codes 0, 128, 255) | 3.01 ppm | 27.8 ppm (one VDD point off, signoff/pending) | 2.52 ppm | <= 5 ppm | pushing |
| Duty cycle at CLK_OUT, squarer at the minimum amplitude | 49.8 % | 52.4 % | 48.6 % | 45-55 % | duty |
| Squarer start-up from supply-on | 7 cycles | 55 cycles | 3 cycles | <= 100 | sqstart |
| OTA gm / phase at 32.768 kHz (extracted) | 7.37 uS / -0.61 deg | 7.36 uS | 5.32 uS / +0.12 deg | >= 5.0 uS, +/-1 deg | ota |
| OTA gm(0.70 V) / gm(0.55 V) | 1.015 | 1.022 | 1.013 | 0.97-1.03 | ota |
| PPF alpha | 0.587 | 0.588 | 0.482 | 0.45-0.8 | ppf |
| Phase margin of the DC bias loop | 89.7 deg | 89.9 deg | 88.4 deg | >= 45 deg | biasloop |
| Level shifter average current from VDDH | 25.0 nA | 14.3 nA | 49.8 nA | <= 75 nA | duty |
| Load bank: largest off-bit leftover / leakage | 6.6 fF / 3.8 nA | 6.3 fF / 2.8 nA | 7.0 fF / 5.1 nA | <= 12 fF / <= 10 nA | bank |

The OTA cell measures 132.7 x 106.5 um (14,139 um2) and passes the kit's DRC
and LVS (`signoff run signoff/sawxo_ota.toml`: SIGNOFF PASS); the project's
own rules (LU.b, wide-metal spacing) find no marker on it.

![The OTA layout](plots/sawxo_ota_layout.png)

## Frequency and load code

![Frequency and negative resistance against the load code](plots/load_code.png)

The load code's frequency is the zero of Im(Z_motional + Z) of the whole
sustaining circuit, with the OTA's small-signal gm. In oscillation the OTA's
large-signal Gm falls to its critical value (7-18 % of the small-signal gm
at tt, loadcode bench) and the frequency lies lower, most at small loads:
at tt code 0 moves from +94.3 to +36.8 ppm, code 128 from -3.0 to
-16.8 ppm, code 255 from -40.6 to -45.2 ppm. A crystal within +/-20 ppm of
nominal stays in range at critical gm at every corner. The load-code
search (Trim procedure) counts after the amplitude has settled.

## Oscillation

![Envelope and last cycles at tt](plots/osc_tt.png)

The limiter sawxo_alim (two 4u/1u PMOS diodes in antiparallel across the
pins) sets the amplitude: XIN settles at 158 mV half peak-to-peak at tt,
code 128 (oscsettle bench, 0.847 uA), 201 mV at ss_cold and 100.3 mV at
ff_hot; the drive level at tt is about 8.5 nW (0.65 uA motional current,
40 kOhm). The osc bench starts the motional current at 0.5 of a 180 mV
estimate and grows 1.09 / 1.08 / 1.02 times in 200 cycles at tt /
ss_cold / ff_hot. The settled frequency lies below the small-signal
figures above by the gm pull (critical gm rows).

Pushing from transients (`make pushing-tran`, tt, code 128, start at
160 mV, 300 cycles at one fixed step, commit 11c6972, schematic with the
OTA extracted): -66.14 / -65.71 / -65.36 / -64.95 ppm at VDD 0.55 / 0.60 /
0.65 / 0.70 V (the step's common -82 ppm phase error included): 1.20 ppm
across the range, against 3.01 ppm for the pushing row's small-signal
sweep at tt; XIN 147.5 mV in the last 200 cycles.

With no swing at XIN (before the crystal starts) the squarer rests: its
duty servo is linear near balance, G sits at the trip and CLK_OUT holds
low (runs of the squarer alone with IN at DC at tt, ss_cold, ff_hot and
tt 0.55/0.70 V); the clock is valid once the oscillation has grown past
~50 mV at XIN.

## Trim procedure

Set the bias code to 8 (characterization may move it), then run the
production load-code search, rtl/sawxo_trim.sv, clocked by the tester's
10 MHz reference (clk_ref) and counting CLK_OUT (xo_clk, synchronised by
two flops):

1. Reset (rst_n low, asynchronous): LOAD = 128, done low.
2. Start (a rising edge of start, a pulse or a held level; a new edge
   restarts the search): LOAD = 128, then wait 65,536 crystal cycles
   (2.0 s) for the amplitude to settle.
3. For each bit from 7 down to 0: set it (bit 7 is already set), wait
   4,096 crystal cycles (125 ms: the codestep row bounds the recovery after
   the MSB switches at 100 ms, 66.0 ms worst at ss_cold), then count clk_ref
   cycles over 8,192 crystal cycles (0.25 s; nominal 2,500,000 at
   32,768.000 Hz, 0.4 ppm a count); keep the bit if the count is below
   nominal (the crystal runs fast: more load).
4. Count again, each after the 125 ms wait, at the final code c and at c-1
   and c+1 (inside 0..255), and keep the code whose count is closest to
   nominal (c on a tie).
5. done high; LOAD held until the next start. About 6.0 s after the first
   CLK_OUT edge.

A crystal that the bank cannot reach ends at code 0 (slow at every code) or
255 (fast at every code), with done. If CLK_OUT stops or never starts, a
time-out ends the search with done high and LOAD = 128: 6.0 s in the settle
phase (the 2.0 s settle plus up to about 1 s of start-up, twice over), and
twice the nominal length of a wait or count.

The search runs around the real-number model (next section) in the
sign-off bench `search` at every corner, with the model's parameters from
that run's own block simulations, for nine crystals from -20 to +20 ppm
with the model in its envelope mode (the crystal starts small at the
small-signal gm's frequency and settles to the critical Gm's); the worst
error after the search is 0.39 / 0.59 / 0.61 ppm at tt / ss_cold / ff_hot
(limit 3 ppm; `signoff sim signoff/sawxo.toml search` at each corner,
2026-12-25, model parameters from the schematic with the OTA extracted).
At 1 of 9 crystals at ss_cold and 2 at ff_hot the code lands two codes
from the best (signoff/pending `search_checks`). The logic's own bench
(`make logic`, sign-off bench `logic`) runs the same search with the tt
parameters from a test case file, plus crystals at -60 and +60 ppm (they
end at codes 0 and 255) and a dead CLK_OUT (ends at 128), and the reset
test in Icarus (no output unknown after reset). Through the stock OpenROAD
flow on
ihp-sg13g2 (`signoff sim` of bench `flow`, 2026-12-25, commit 3308a79; the routed
layout with the flow's own extraction): 105 flip-flops, 14,909 um2 of
cells in a 57,080 um2 die; no routing DRC or antenna violation; worst slack
with a 5 % derate at the slow and fast Liberty corners 77.27 ns setup
(100 ns clock) and 0.141 ns hold.

![The search logic's routed layout](plots/sawxo_trim_layout.png)

The routed search logic (6_final.gds of that flow run, drawn by
`python3 layout/plot_layout.py GDS docs/plots/sawxo_trim_layout.png 700`):
the cells sit in the middle of a loosely filled core (35 % utilisation
asked, 37 % reached with the repair buffers) between the platform's power
stripes.

## Real-number model

model/sawxo_xo.sv models the oscillator with its crystal for the load-code
search: the crystal's motional arm, C0 and board capacitances, the
sustaining circuit as its measured two-port and each load bank as its
code-0 admittance plus each bit's on and off admittance, all simulated at
the corner by the model bench (scripts/model_bench.py). It gives the
frequency at the small-signal gm, at the critical Gm, or along an assumed
amplitude envelope from start-up. Against the whole circuit's
zero-reactance frequency (`signoff sim signoff/sawxo.toml model` at each
corner, not yet in a whole run):

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| Worst model error, codes 0, 255 and each bit, small-signal gm | 0.0010 ppm | 0.0006 ppm | 0.0025 ppm | <= 1 ppm |
| Worst model error at the critical Gm, codes 0 and 255 | 0.0001 ppm | 0.0002 ppm | 0.0021 ppm | - |
| Code 0, small-signal gm (model) | +88.32 ppm | +69.45 ppm | +104.18 ppm | - |
| Code 255, small-signal gm (model) | -41.83 ppm | -48.91 ppm | -31.99 ppm | - |
| Code 0 / 255 at the critical Gm (model) | +34.40 / -45.89 ppm | +26.41 / -52.06 ppm | +48.06 / -37.08 ppm | - |
| Critical Gm over gm, code 0 / 255 | 0.057 / 0.173 | 0.060 / 0.202 | 0.078 / 0.198 | - |
| Settled XIN amplitude, the envelope's estimate (limiter only) | 132 mV | 168 mV | 99 mV | - |
| Bench CPU time | 18 s | 48 s | 13 s | - |

