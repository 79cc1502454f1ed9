sawxo OTA alone: transconductance XIN to XOUT at 32.768 kHz (drawn-cell bench)
* Prints gm_us = |y21| of the OTA alone, with no RFB, so that it judges the
* extracted cell by itself. DC: a 1 MH bench inductor from XOUT to XIN closes
* the bias loop (XIN = XOUT, the operating point that the RFB sets in the
* oscillator); at 32.768 kHz it is 206 GOhm, open beside the 5 uS gm. AC:
* 1 F fixtures force XIN to the test source and hold XOUT at 0 V AC; VM in
* series with the OTA's XOUT pin reads its current alone. Node loads 16.4 pF
* as benches/ota.sp (ideal C; see there). IBIAS: 50 nA bench sink with
* 1 GOhm in parallel.
.option gmin=1e-15 itl1=2000
VDD VDD 0 {vdd}
IB IBIAS 0 50n
RIB IBIAS 0 1G
XOTA XIN XOUTP IBIAS VDD 0 sawxo_ota
VM XOUTP XOUT 0
LFB XOUT XIN 1Meg
CL1 XIN 0 16.4p
CL2 XOUT 0 16.4p
CB1 XIN XA 1
VA XA 0 0 ac 1
CB2 XOUT XB 1
VB XB 0 0 ac 0
.control
set numdgt=6
op
let xin_v = v(xin)
let ota_current_na = -i(vdd)*1e9
print xin_v ota_current_na
ac lin 1 32768 32768
let y21 = -i(vm)/v(xin)
let gm_us = abs(y21)*1e6
let gm_phase_deg = 180/pi*cph(y21)
print gm_us gm_phase_deg
.endc
.end
