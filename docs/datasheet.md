# SAWXO datasheet (preliminary)

32.768 kHz Pierce crystal oscillator hard macro, IHP SG13G2.

**Status.** First cut on transistors. Every figure below is a schematic
simulation (no layout is drawn or extracted yet) from `signoff run
signoff/sawxo.toml` on 2026-12-25, commit fa9c2cd, unless a line says
otherwise. At ss_cold ngspice finds no operating point of the whole circuit,
so the whole-circuit figures there are not measured; what is not met is in
signoff/pending. The load-code search logic, the real-number model and the
layout are not built.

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

| Parameter | tt | ff_hot | Limit | Bench |
|---|---|---|---|---|
| Negative resistance at the worst trimming code (bias code 8) | 324.0 kOhm (code 175) | 269.7 kOhm (code 208) | >= 200 kOhm | rneg |
| Supply current, oscillating, reduced start (VDD + VDDH, IREF included) | 0.854 uA | - | <= 1.5 uA at tt | osc |
| Supply current at the settled amplitude | 1.147 uA | - | <= 1.5 uA at tt | oscsettle |
| XIN amplitude, settled (half peak-to-peak) | 359 mV | - | >= 50 mV | oscsettle |
| Largest load-code step | 1.34 ppm | 1.38 ppm | <= 2 ppm | loadcode |
| Load range, code 0 to 255 (small-signal gm) | +94.6 to -40.2 ppm | 137.1 ppm | >= 40 ppm | loadcode |
| Code 0 / code 255 at critical gm (the settled oscillation) | +37.3 / -44.9 ppm | +50.6 / -36.4 ppm | >= +20 / <= -20 ppm | loadcode |
| Frequency shift, VDD 0.55-0.70 V (worst of codes 0, 128, 255) | 5.59 ppm | 4.42 ppm | <= 5 ppm (missed) | pushing |
| Duty cycle at CLK_OUT, squarer at the minimum amplitude | 49.3 % | 50.4 % | 45-55 % | duty |
| Squarer start-up from supply-on | 5 cycles | 3 cycles | <= 100 | sqstart |
| OTA gm / go at 32.768 kHz | 7.27 / 0.11 uS | 5.33 / 0.11 uS | >= 5.0 / <= 0.3 uS | ota |
| PPF alpha | 0.587 | 0.483 | <= 0.8 | ppf |
| DC bias loop phase margin (unity gain) | 90.1 deg (57 Hz) | 87.4 deg (277 Hz) | >= 45 deg | biasloop |
| Level shifter average current from VDDH | 46.0 nA | 85.1 nA | <= 75 nA (missed at ff_hot) | duty |

At ss_cold: duty 47.8 %, squarer start-up 48 cycles, load bank leftover
4.65 fF; the whole-circuit figures are not measured (signoff/pending).

## Frequency and load code

![Frequency and negative resistance against the load code](plots/load_code.png)

The load code's frequency is the zero of Im(Z_motional + Z) of the whole
sustaining circuit, with the OTA's small-signal gm. In oscillation the OTA's
large-signal Gm falls to its critical value (6-18 % of the small-signal gm
at tt, loadcode bench) and the frequency lies lower, most at small loads:
at tt code 0 moves from +94.6 to +37.3 ppm, code 128 from -2.7 to
-16.5 ppm, code 255 from -40.2 to -44.9 ppm. A crystal within +/-20 ppm of
nominal stays in range at critical gm at tt and ff_hot. The load-code
search (not built yet) must count after the amplitude has settled
(signoff/pending `search`).

## Oscillation

![Envelope and last cycles at tt](plots/osc_tt.png)

osc bench, tt, load code 128: the motional current starts at 0.6 of a
100 mV estimate and grows 1.105 times in 200 cycles; CLK_OUT follows every
cycle. The amplitude is not regulated yet: XOUT clips at the rails and XIN
settles near 0.36 V half peak-to-peak (oscsettle bench), where the supply
current is 1.147 uA and the crystal's drive level about 44 nW (1.49 uA
motional current, 40 kOhm).

## Trim procedure

Set the bias code to 8 (characterization may move it), then run the
production load-code search: not built yet (signoff/pending `search`).
