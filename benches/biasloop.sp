sawxo bias-loop bench: phase margin of the OTA's DC loop through the RFB (no motional arm)
* The DC loop: XIN (body of M1) -> OTA -> XOUT -> RFB -> XIN. It is broken at
* the RFB's XOUT-side pin: that pin (node RB) is fed from XOUT through a 1e20 H
* inductor (a short at DC, so the operating point is the closed loop's) and
* driven in AC through 1e6 F from the test source VT. XOUT's source impedance
* (~1/go ~ 10 MOhm) is far below the RFB's (>= 1 GOhm), so the break does not
* unload XOUT measurably. Loop gain T = -v(XOUT)/v(RB) (positive at DC for this
* negative-feedback loop); pm_deg = 180 + phase(T) at |T| = 1, ugf_hz there.
* Conditions as benches/ota.sp: node loads, C0 and pin parasitics (xtal_shunt,
* which stays across the pins: the capacitive divider is part of the plant),
* IBIAS 50 nA sink with 1 GOhm. Node capacitors are ideal C (see ota.sp).
.include xtal.inc
.option gmin=1e-15 itl1=2000
VDD VDD 0 {vdd}
IB IBIAS 0 50n
RIB IBIAS 0 1G
XOTA XIN XOUT IBIAS VDD 0 sawxo_ota
XRFB XIN RB IBIAS VDD 0 sawxo_rfb
LBRK RB XOUT 1e20
CINJ RB RT 1e6
VT RT 0 0 ac 1
XSH XIN XOUT xtal_shunt
CL1 XIN 0 16.4p
CL2 XOUT 0 16.4p
.control
set numdgt=6
op
ac dec 40 1m 10meg
let t = -v(xout)/v(rb)
let tmag = db(t)
let tph = 180/pi*cph(t)
let dc_loop_gain_db = tmag[0]
meas ac ugf_hz when tmag=0 fall=1
meas ac ph_ugf find tph when tmag=0 fall=1
let pm_deg = 180 + ph_ugf
print dc_loop_gain_db ugf_hz pm_deg
.endc
.end
