# SAWXO datasheet (preliminary)

32.768 kHz Pierce crystal oscillator hard macro, IHP SG13G2.

**Status.** Every block on transistors; the OTA (with its bias mirror and
output cascodes) is drawn and every transistor figure below comes from
simulations of its extracted netlist together with the other blocks'
schematics, from `signoff run signoff/sawxo.toml` in the clean-clone CI run
of commit b3682ed on 2026-12-26 (SIGNOFF PASS, the README's table), unless
a line says otherwise.
Figures of the search and of the real-number model say so. Open findings
that no row holds are in signoff/pending (section Not met).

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
| Negative resistance at the worst trimming code (bias code 8) | 336.5 kOhm | 327.8 kOhm | 268.9 kOhm | >= 200 kOhm | rneg |
| Supply current, osc bench (start at 0.5 of the amplitude estimate) | 0.848 uA | - | - | <= 1.5 uA at tt | osc |
| Supply current at the settled amplitude | 0.857 uA | - | - | <= 1.5 uA at tt | oscsettle |
| XIN amplitude, settled (half peak-to-peak), load code 128 (at ff_hot the low load codes settle below 100 mV) | 157.8 mV | 200.9 mV | 100.7 mV | 100-250 mV | oscsettle |
| CLK_OUT duty at the settled amplitude | 49.6 % | 48.6 % | 47.8 % | 45-55 % | oscsettle |
| Supply-on to every probed node within 10 mV of its operating point | 13.6 ms | 38.0 ms | 0.7 ms | <= 50 ms | poweron |
| MSB on and off: pins back within 5 mV (no motional arm) | 31.7 ms | 65.9 ms | 17.0 ms | <= 100 ms | codestep |
| Largest load-code step | 1.34 ppm | 1.15 ppm | 1.39 ppm | <= 2 ppm | loadcode |
| Smallest load-code step (nominal; 8 mismatch samples at tt: >= 0.197; the carries into bits 5-7 at ff, 0.70 V, 0 C, VDDH 1.08 V, each code simulated whole: >= 0.282) | 0.205 ppm | 0.184 ppm | 0.192 ppm | >= 0 | loadcode |
| Load range, code 0 to 255 (small-signal gm) | 134.6 ppm | 117.1 ppm | 141.1 ppm | >= 40 ppm | loadcode |
| Code 0 / code 255 with the gm cut to its critical value (a state of the model, not the settled oscillation) | +36.9 / -45.1 ppm | +25.7 / -52.2 ppm | +50.5 / -36.4 ppm | >= +20 / <= -20 ppm | loadcode |
| Frequency shift, VDD 0.55-0.70 V (worst of codes 0, 128, 255) | 2.82 ppm | 2.74 ppm | 2.59 ppm | <= 5 ppm | pushing |
| Duty cycle at CLK_OUT, squarer at the minimum amplitude (10 mismatch samples at tt: 46.4-52.1 %) | 49.2 % | 48.0 % | 47.2 % | 45-55 % | duty |
| Squarer start-up from supply-on | 23 cycles | 39 cycles | 9 cycles | <= 100 | sqstart |
| Squarer load on XIN at 32.768 kHz, largest over VDD / its span over VDD | 98.8 / 8.2 fF | 88.7 / 12.2 fF | 112.4 / 1.4 fF | <= 300 / <= 20 fF | sqload |
| OTA gm / phase at 32.768 kHz (extracted) | 7.37 uS / -0.61 deg | 7.36 uS / -0.20 deg | 5.32 uS / +0.12 deg | >= 5.0 uS, +/-1 deg | ota |
| OTA gm(0.70 V) / gm(0.55 V) | 1.015 | 1.022 | 1.013 | 0.97-1.03 | ota |
| PPF alpha (10 mismatch samples at tt: 0.554-0.616) | 0.587 | 0.588 | 0.482 | 0.45-0.8 | ppf |
| Phase margin of the DC bias loop | 89.7 deg | 89.9 deg | 88.4 deg | >= 45 deg | biasloop |
| Level shifter average current from VDDH | 24.7 nA | 13.2 nA | 50.7 nA | <= 75 nA | duty |
| Load bank: largest off-bit leftover / leakage (bank bench: its holders 2.2-3.2 times stronger than the circuit's, signoff/pending `bank_bench_bias`) | 6.6 fF / 3.5 nA | 6.3 fF / 2.6 nA | 6.9 fF / 4.8 nA | <= 12 fF / <= 10 nA | bank |
| Frequency error after the load-code search (model with the logic, nine crystals from -20 to +20 ppm) | 0.54 ppm | 0.59 ppm | 0.40 ppm | <= 3 ppm | search |
| Real-number model against the transistors, worst of codes 0, 255 and each bit | 0.0011 ppm | 0.0004 ppm | 0.0018 ppm | <= 1 ppm | model |
| Period jitter, an estimate from .noise (stretch), taking XIN at 158 mV (tt's settled amplitude) at every corner | 7,988 ps | 9,777 ps | 7,882 ps | - | jitter |

The supply current, amplitude and duty figures are the schematic's (OTA
extracted); the search and model rows are the model's, with parameters
from block simulations at each corner.

The OTA cell measures 132.7 x 106.5 um (14,139 um2) and passes the kit's DRC
and LVS (`signoff run signoff/sawxo_ota.toml`: SIGNOFF PASS); the project's
own rules (LU.b, wide-metal spacing) find no marker on it.

![The OTA layout](plots/sawxo_ota_layout.png)

## Frequency and load code

![Frequency and negative resistance against the load code](plots/load_code.png)

The load code's frequency is the zero of Im(Z_motional + Z) of the whole
sustaining circuit, with the OTA's small-signal gm. The critical-gm
figures (the gm cut until the circuit just sustains the crystal: 5-17 % of
the small-signal gm at tt, model bench; at tt code 0 reads +36.9 ppm there
against +93.7 ppm small-signal, code 255 -45.1 against -40.9 ppm) are a
state of the model, not the settled oscillation: at tt and ff_hot the
limiter, not a fall of the OTA's Gm, bounds the amplitude, and the settled
frequency lies above the small-signal one at ff_hot and at tt's middle and
upper codes (below it at ss_cold, where the OTA's own compression bounds
the amplitude); at ff_hot code 255 leaves a +20 ppm crystal at the end of
the bank's range.
The load-code search (Trim procedure) counts after the amplitude has
settled.

## Oscillation

![Envelope and last cycles at tt](plots/osc_tt.png)

The limiter sawxo_alim (two 4u/1u PMOS diodes in antiparallel across the
pins) sets the amplitude: XIN settles at 157.8 mV half peak-to-peak at
tt, code 128 (oscsettle bench, 0.857 uA), 200.9 mV at ss_cold and
100.7 mV at ff_hot (at ff_hot the low load codes settle below 100 mV); the drive level at tt is about 8.5 nW (0.65 uA motional current,
40 kOhm). The osc bench starts the motional current at 0.5 of a 180 mV
estimate and grows 1.09 / 1.08 / 1.02 times in 200 cycles at tt /
ss_cold / ff_hot. The settled frequency against the small-signal one:
section Frequency and load code.

Pushing from transients (`make pushing-tran`, tt, code 128, start at
160 mV, 300 cycles at one fixed step, commit 11c6972, before the squarer's
servo took its current from IBIAS; schematic with the OTA extracted):
-66.14 / -65.71 / -65.36 / -64.95 ppm at VDD 0.55 / 0.60 / 0.65 / 0.70 V
(the step's common -82 ppm phase error included): 1.20 ppm across the
range; not run again on the final squarer.

Recovery after a code change while oscillating (`make codestep-osc`, tt,
commit 9153de4, schematic with the OTA extracted): the crystal runs at
code 0 at the settled amplitude, the MSB switches on at 150 cycles, and the
frequency (20-period windows) stays within 0.5 ppm of its final value from
7.5 ms after the step (22.3 to -63.9 ppm, the fixed step's common phase
error included). The codestep row (no motional arm) reads the pins' DC
back within 5 mV in 31.7 / 65.9 / 17.0 ms; the search waits 125 ms after
each code change.

With no swing at XIN (before the crystal starts) the squarer rests: its
first-order duty servo holds G at the first inverter's trip and CLK_OUT
holds low (runs of the squarer alone with IN at DC at the three corners),
except at ss_cold, where CLK_OUT rests high from 1.7 to 5.6 ms after
supply-on while XIN's DC still rises (signoff/pending
`squarer_idle_pulse`); the clock is valid once the oscillation has grown
past ~50 mV at XIN.

## Trim procedure

What the tester applies: VDD and VDDH, 50 nA into IREF, BIAS[3:0] = 8
(characterization may move it), the crystal on XIN and XOUT, a 10 MHz
reference as clk_ref, rst_n and start; CLK_OUT goes to the search's xo_clk
and its load_code[7:0] to LOAD[7:0]. The production load-code search,
rtl/sawxo_trim.sv, counts CLK_OUT (synchronised by two flops) against
clk_ref:

1. Reset (rst_n low, asynchronous): LOAD = 128, done low.
2. Start (a rising edge of start, a pulse or a held level; a new edge
   restarts the search): LOAD = 128, then wait 65,536 crystal cycles
   (2.0 s) for the amplitude to settle.
3. For each bit from 7 down to 0: set it (bit 7 is already set), wait
   4,096 crystal cycles (125 ms: the codestep row bounds the recovery after
   the MSB switches at 100 ms, 65.9 ms worst at ss_cold), then count clk_ref
   cycles over 8,192 crystal cycles (0.25 s; nominal 2,500,000 at
   32,768.000 Hz, 0.4 ppm a count); keep the bit if the count is below
   nominal (the crystal runs fast: more load).
4. Count again, each after the 125 ms wait, at the final code c and at c-1
   and c+1 (inside 0..255), and keep the code whose count is closest to
   nominal (c on a tie).
5. done high; LOAD held until the next start. About 6.0 s after the first
   CLK_OUT edge.

How long: 6.0 s from the first CLK_OUT edge at every corner (the waits and
counts are counted in crystal cycles), after the crystal's own start-up
(the model's envelope settles in about 1.5 s at tt from a 20 uV start).
Reading and holding the code: when done rises, the tester reads
load_code[7:0] and stores it in the chip's trim storage; in use, LOAD[7:0]
are driven from that stored code and the search logic is held in reset
(LOAD = 128 there, so the stored code, not the search, must drive the pins).

A crystal that the bank cannot reach ends at code 0 (slow at every code) or
255 (fast at every code), with done. If CLK_OUT stops or never starts, a
time-out ends the search with done high and LOAD = 128: 6.0 s in the settle
phase (the 2.0 s settle plus up to about 1 s of start-up, twice over), and
twice the nominal length of a wait or count.

The search runs around the real-number model (next section) in the
sign-off bench `search` at every corner, with the model's parameters from
that run's own block simulations, for nine crystals from -20 to +20 ppm
with the model in its envelope mode (the crystal starts small at the
small-signal gm's frequency and settles to the critical Gm's, the
model's settled state); the worst
error after the search is 0.54 / 0.59 / 0.40 ppm at tt / ss_cold / ff_hot
(limit 3 ppm; CI run of b3682ed, model parameters from the schematic with
the OTA extracted), and every code is the best or next to it (at ss_cold
the 0 ppm crystal ends at code 51, the best 52, 0.59 ppm off: a count is
0.4 ppm). The logic's own bench
(`make logic`, sign-off bench `logic`) runs the same search with the tt
parameters from a test case file, plus crystals at -60 and +60 ppm (they
end at codes 0 and 255) and a dead CLK_OUT (ends at 128), and the reset
test in Icarus (no output unknown after reset). Through the stock OpenROAD
flow on ihp-sg13g2 (bench `flow` in the CI run of b3682ed, the same
figures as its first run at commit 3308a79; the routed layout with the
flow's own extraction): 105 flip-flops, 14,909 um2 of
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
zero-reactance frequency (bench `model` in the CI run of b3682ed; the
model's figures with parameters from that run's block simulations):

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| Worst model error, codes 0, 255 and each bit, small-signal gm | 0.0011 ppm | 0.0004 ppm | 0.0018 ppm | <= 1 ppm |
| Code 0, small-signal gm, transistors / model | +93.701 / +93.702 ppm | +68.065 / +68.065 ppm | +110.033 / +110.034 ppm | - |
| Code 255, small-signal gm, transistors / model | -40.937 / -40.937 ppm | -49.082 / -49.082 ppm | -31.019 / -31.020 ppm | - |
| Settled XIN amplitude, the envelope's estimate (limiter only; oscsettle reads 157.8 / 200.9 / 100.7 mV at code 128) | 133 mV | 168 mV | 100 mV | - |

## Not met

From signoff/pending at this commit (each row with its reason there):

- Open findings without a row: the crossing ss 0.55 V 70 C holds XIN -
  XOUT at 42.5 mV in the OTA bench's operating point (`ss_hot_balance`);
  the OTA's least stack slack is 20.0 mV at ff 0.70 V 0 C against 30 mV
  (`ota_stacks_ff_cold`); the RFB reads 0.74 GOhm at bias code 15 at
  ff_hot, under its 1 GOhm budget (`rfb_bias_code`); the squarer starts in
  39 cycles at ss_cold against the architecture's aim of 20 (row limit 100,
  met: `squarer_startup_aim`); CLK_OUT rests high from 1.7 to 5.6 ms after
  supply-on at ss_cold before the crystal starts (`squarer_idle_pulse`).
- The project's own rule deck is run by a test, not by signoff, which
  refuses the setting (`drc_own_rules`, tool).
- Notes: the squarer's fifth port against the architecture's block table
  (`squarer_ports`); the operating points' transient fallback at the
  supply continuation's 0.3 V start at tt and ss_cold (`op_fallback_start`);
  the search's count, 0.4 ppm, as coarse as the middle codes' steps, so
  the best-or-next check holds by the counts' rounding
  (`search_resolution`); tool
  traps met (`known_traps_found`); the crystal's values typed twice in the
  scripts (`xomeas_crystal`); the bank bench's IBIAS fixture gives its
  holders 2.2-3.2 times the circuit's current, so the bank rows read them
  stronger than they are (`bank_bench_bias`).

Every locked row and every own row is met in the CI run of b3682ed.

