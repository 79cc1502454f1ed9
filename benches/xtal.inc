* Crystal and board: bench models, shared by every bench.
* ECS Inc., "ECS-3X8X, 2X6X, 1X5X 32.768 kHz tuning fork" datasheet, electrical
* characteristics, column ECS-1X5X: CL 8.0 pF, R1 40 kOhm max, C0 1.00 pF typ,
* C1 0.0025 pF typ, Q 80,000 typ, tolerance +/-20 ppm, drive level 1 uW max.
* Motional arm at the worst-case ESR: Rm = 40 kOhm, Cm = 2.5 fF, Lm from
* 32768 Hz at CL = 8.0 pF: f = fs sqrt(1 + Cm/(C0 + CL)), fs = 32763.450 Hz,
* Lm = 9438.89 H. A crystal k ppm off nominal scales fs by (1 + k 1e-6):
* Lm / (1 + k 1e-6)^2.
.param xtal_lm = 9438.89
.param xtal_cm = 2.5f
.param xtal_rm = 40k
.param xtal_c0 = 1.0p

* Shunt part of the crystal and the board around it, present in every bench:
* C0 plus 0.2 pF pin to pin, 1.5 pF per pin to ground (pad, package, board).
* Stated estimates, the same in every bench.
.subckt xtal_shunt XIN XOUT
C0 XIN XOUT {xtal_c0}
CPP XIN XOUT 0.2p
CPIN1 XIN 0 1.5p
CPIN2 XOUT 0 1.5p
.ends xtal_shunt

* Motional arm for transients. ppm: crystal offset from nominal.
* i0: motional current at t = 0 (A). ISTART, in parallel with Lm, carries i0
* in the operating point, where Lm is a short, so i0 circulates through Lm;
* it ramps to zero over the first 10 ns (a 1 ps step stalled some transients
* at their first step) and Lm keeps the current. Cm starts
* discharged: the arm starts at a current peak, so the current's integral
* onto the pins has no mean (a start at a Cm voltage peak would leave about
* one amplitude of DC offset on the pins).
.subckt xtal_motional XIN XOUT params: ppm=0 i0=0
RM XIN M1 {xtal_rm}
LM M1 M2 {xtal_lm/((1+ppm*1e-6)*(1+ppm*1e-6))}
ISTART M1 M2 PWL(0 {i0} 10n 0)
CM M2 XOUT {xtal_cm}
.ends xtal_motional
