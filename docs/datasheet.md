# SAWXO datasheet (preliminary)

32.768 kHz Pierce crystal oscillator hard macro, IHP SG13G2.

**Status.** Every block on transistors; the OTA (with its bias mirror) is
drawn and every figure below comes from simulations of its extracted
netlist together with the other blocks' schematics, from `signoff run
signoff/sawxo.toml` in the clean-clone CI run of commit b5ff3de on
2026-12-25 (the README's table), unless a line says otherwise. What is not met is in signoff/pending; the load-code search
logic and the real-number model are not built.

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
| Negative resistance at the worst trimming code (bias code 8) | 322.2 kOhm | 311.3 kOhm | 265.5 kOhm | >= 200 kOhm | rneg |
| Supply current, osc bench (start at 0.6 of the designed amplitude) | 0.813 uA | - | - | <= 1.5 uA at tt | osc |
| Supply current at the settled amplitude | 0.866 uA | - | - | <= 1.5 uA at tt | oscsettle |
| XIN amplitude, settled (half peak-to-peak) | 191 mV | not measured | not measured | 100-250 mV | oscsettle |
| Largest load-code step | 1.39 ppm | 1.16 ppm | 1.47 ppm | <= 2 ppm | loadcode |
| Load range, code 0 to 255 (small-signal gm) | 134.9 ppm | 116.6 ppm | 139.4 ppm | >= 40 ppm | loadcode |
| Code 0 / code 255 at critical gm (the settled oscillation) | +36.8 / -45.2 ppm | +25.3 / -52.3 ppm | +50.4 / -36.4 ppm | >= +20 / <= -20 ppm | loadcode |
| Frequency shift, VDD 0.55-0.70 V (worst of codes 0, 128, 255) | 5.81 ppm | 5.26 ppm | 4.82 ppm | <= 5 ppm (missed) | pushing |
| Duty cycle at CLK_OUT, squarer at the minimum amplitude | 50.5 % | 49.7 % | 51.3 % | 45-55 % | duty |
| Duty cycle at CLK_OUT at the settled amplitude | 55.8 % | not measured | not measured | 45-55 % (missed) | oscsettle |
| Squarer start-up from supply-on | 5 cycles | 47 cycles | 3 cycles | <= 100 | sqstart |
| OTA gm / phase / go at 32.768 kHz (extracted) | 7.24 uS / -0.52 deg / 0.10 uS | 7.16 / -0.15 / 0.10 | 5.29 / +0.20 / 0.10 | >= 5.0 uS, +/-1 deg, <= 0.3 uS | ota |
| OTA gm(0.70 V) / gm(0.55 V) | 1.046 | 1.056 | 1.040 | 0.97-1.03 (missed) | ota |
| PPF alpha | 0.587 | (bench op false) | 0.482 | <= 0.8 | ppf |
| Level shifter average current from VDDH | 25.2 nA | 13.8 nA | 51.4 nA | <= 75 nA | duty |
| Load bank: largest off-bit leftover / leakage | 5.7 fF / 4.3 nA | 5.0 fF / 2.9 nA | 7.6 fF / 7.2 nA | <= 12 fF / <= 10 nA | bank |

The OTA cell measures 115.4 x 79.8 um (9,203 um2) and passes the kit's DRC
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
search (not built yet) must count after the amplitude has settled
(signoff/pending `search`).

## Oscillation

![Envelope and last cycles at tt](plots/osc_tt.png)

The limiter sawxo_alim (two PMOS diodes in antiparallel across the pins)
sets the amplitude: XIN settles at 191 mV half peak-to-peak at tt, code 128
(oscsettle bench, 0.866 uA); the drive level is about 13 nW (0.79 uA
motional current, 40 kOhm). The osc bench starts the motional current at
0.6 of that amplitude and grows 1.07 times in 200 cycles at tt and
ss_cold; at ff_hot its transient stops at 4.8 ms (signoff/pending). The
settled frequency lies below the small-signal figures above by the gm pull
(critical gm rows).

## Trim procedure

Set the bias code to 8 (characterization may move it), then run the
production load-code search: not built yet (signoff/pending `search`).
