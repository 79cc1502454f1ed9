sawxo OTA block bench: OTA + RFB on loaded crystal nodes; gm, go, current, VCM, stacks, RFB
* What it prints (the run's process, temperature and VDD unless named):
*   gm_us, gm_phase_deg  -y21 of OTA + RFB at 32.768 kHz, XOUT AC-shorted at its
*                        own DC level (|y21| and its phase; 0 deg = ideal
*                        inverting transconductor, negative = lag)
*   go_us                Re(y22) at 32.768 kHz, XIN AC-shorted
*   ota_current_na       from the VDD source, IBIAS branch included
*   gm_ratio             gm at VDD 0.70 V over gm at 0.55 V (alterparam)
*   vcm_v, vsb_v         VCM node and VDD - VCM (forward body bias of M2/M0)
*   xin_v, xout_v, rfb_offset_mv   DC levels, XIN - XOUT
*   margin_*_mv          each stack: VDS - 100 mV (saturation) or 400 mV - VSG
*                        (diode), DAC pin - 150 mV; margin_min_mv the least
*   rfb_rss_gohm         RFB small-signal resistance at the OTA's DC level
*   rfb_rls_min_gohm     RFB large-signal V/I, minimum over +/-50..250 mV
*                        between the pins (antiphase about the XIN level)
* Two-port method: the operating point is found with the RFB loop closed (the
* 1 F fixture capacitors are open at DC); in AC they force XIN to the test
* source and hold XOUT at 0 V AC. VM in series with the OTA's and RFB's XOUT
* pins measures their current alone (loads, C0 and pin capacitance excluded).
* Loads (stated estimates, per node): 17.9 pF = 9.8 pF fixed + 128 x 49 fF
* (load code 128) + 1.8 pF pin and wire; xtal_shunt supplies 1.5 pF of that to
* ground (and C0 + 0.2 pF pin to pin), so the node capacitor is 16.4 pF.
* It is an ideal C, not cap_cmim: three cap_cmim on XIN (each with its 55 mOhm
* series R) make the ss_cold operating point fail (XIN's DC is set by fA
* through the TOhm RFB, lost in the LU cancellation next to 18 S); ngspice then
* falls back to a transient op that lands on a wrong state. In AC the node
* capacitance does not enter gm, go (both pins are AC-held).
* IBIAS: 50 nA bench sink with 1 GOhm in parallel (source impedance stated).
.include xtal.inc
.option gmin=1e-15 itl1=2000
VDD VDD 0 {vdd}
IB IBIAS 0 50n
RIB IBIAS 0 1G
XOTA XIN XOUTP IBIAS VDD 0 sawxo_ota
XRFB XIN XOUTP VDD 0 sawxo_rfb
VM XOUTP XOUT 0
XSH XIN XOUT xtal_shunt
CL1 XIN 0 16.4p
CL2 XOUT 0 16.4p
* AC fixtures (open at DC)
CB1 XIN XA 1
VA XA 0 0 ac 1
CB2 XOUT XB 1
VB XB 0 0 ac 0
* RFB test instance: pins at V(XIN) +/- VDF/2 (B sources do not load XIN)
VDF DF 0 0
BRX RXS 0 V=V(XIN)+V(DF)/2
BRY RY 0 V=V(XIN)-V(DF)/2
VRX RXS RX 0
XRT RX RY VDD 0 sawxo_rfb
.nodeset v(xin)={vdd-0.2} v(xout)={vdd-0.2} v(xoutp)={vdd-0.2}
+ v(xota.a)=0.25 v(xota.b)=0.25 v(xota.pd)={vdd-0.35}
.control
set numdgt=6
op
let vddv = v(vdd)
let xin_v = v(xin)
let xout_v = v(xout)
let rfb_offset_mv = (v(xin) - v(xout))*1000
let vcm_v = v(xota.vcm)
let vsb_v = vddv - vcm_v
let ota_current_na = -i(vdd)*1e9
* stack margins (mV)
let margin_m0_diode_mv = (0.4 - (vddv - v(ibias)))*1000
let margin_dac_pin_mv = (v(ibias) - 0.15)*1000
let margin_m1_mv = (vddv - v(xota.a) - 0.1)*1000
let margin_m3_diode_mv = (0.4 - v(xota.a))*1000
let margin_m2_mv = (vddv - v(xota.b) - 0.1)*1000
let margin_m4_diode_mv = (0.4 - v(xota.b))*1000
let margin_mpd_diode_mv = (0.4 - (vddv - v(xota.pd)))*1000
let margin_mna_mv = (v(xota.pd) - 0.1)*1000
let margin_mpo_mv = (vddv - v(xout) - 0.1)*1000
let margin_mnb_mv = (v(xout) - 0.1)*1000
let margin_mq_mv = (vddv - v(xota.nd) - 0.1)*1000
let margin_mnd_diode_mv = (0.4 - v(xota.nd))*1000
let margin_ma_diode_mv = (0.4 - (vddv - v(xota.x)))*1000
let margin_mns_mv = (v(xota.x) - 0.1)*1000
let margin_mc_mv = (vddv - v(xota.vcm) - 0.1)*1000
let margin_mb_mv = (v(xota.vcm) - 0.1)*1000
let mm = vector(16)
let mm[0] = margin_m0_diode_mv
let mm[1] = margin_dac_pin_mv
let mm[2] = margin_m1_mv
let mm[3] = margin_m3_diode_mv
let mm[4] = margin_m2_mv
let mm[5] = margin_m4_diode_mv
let mm[6] = margin_mpd_diode_mv
let mm[7] = margin_mna_mv
let mm[8] = margin_mpo_mv
let mm[9] = margin_mnb_mv
let mm[10] = margin_mq_mv
let mm[11] = margin_mnd_diode_mv
let mm[12] = margin_ma_diode_mv
let mm[13] = margin_mns_mv
let mm[14] = margin_mc_mv
let mm[15] = margin_mb_mv
let margin_min_mv = minimum(mm)
print xin_v xout_v rfb_offset_mv vcm_v vsb_v ota_current_na
print margin_m0_diode_mv margin_dac_pin_mv margin_m1_mv margin_m3_diode_mv
print margin_m2_mv margin_m4_diode_mv margin_mpd_diode_mv margin_mna_mv
print margin_mpo_mv margin_mnb_mv margin_mq_mv margin_mnd_diode_mv
print margin_ma_diode_mv margin_mns_mv margin_mc_mv margin_mb_mv margin_min_mv
* RFB: current into its XIN-side pin at pin differences around 0
set irf = ( )
foreach d -0.25 -0.2 -0.15 -0.1 -0.05 0 0.05 0.1 0.15 0.2 0.25 0.01 -0.01
  alter vdf dc = $d
  op
  let tmp = i(vrx)
  set irf = ( $irf "$&tmp" )
end
alter vdf dc = 0
let rfb_rss_gohm = abs(0.02/($irf[12] - $irf[13]))/1e9
let rls = vector(10)
let rls[0] = abs(-0.25/($irf[1] - $irf[6]))/1e9
let rls[1] = abs(-0.2/($irf[2] - $irf[6]))/1e9
let rls[2] = abs(-0.15/($irf[3] - $irf[6]))/1e9
let rls[3] = abs(-0.1/($irf[4] - $irf[6]))/1e9
let rls[4] = abs(-0.05/($irf[5] - $irf[6]))/1e9
let rls[5] = abs(0.05/($irf[7] - $irf[6]))/1e9
let rls[6] = abs(0.1/($irf[8] - $irf[6]))/1e9
let rls[7] = abs(0.15/($irf[9] - $irf[6]))/1e9
let rls[8] = abs(0.2/($irf[10] - $irf[6]))/1e9
let rls[9] = abs(0.25/($irf[11] - $irf[6]))/1e9
let rfb_rls_min_gohm = minimum(rls)
print rfb_rss_gohm rfb_rls_min_gohm
* two-port at the run's VDD
op
ac lin 1 32768 32768
let y21 = -i(vm)/v(xin)
let gm_us = abs(y21)*1e6
let gm_phase_deg = 180/pi*cph(y21)
print gm_us gm_phase_deg
alter @va[acmag] = 0
alter @vb[acmag] = 1
ac lin 1 32768 32768
let go_us = -real(i(vm)/v(xout))*1e6
print go_us
* gm at VDD 0.70 V over 0.55 V, same process and temperature
alter @va[acmag] = 1
alter @vb[acmag] = 0
alterparam vdd = 0.70
reset
op
ac lin 1 32768 32768
let tmp = abs(-i(vm)/v(xin))
set g70 = "$&tmp"
alterparam vdd = 0.55
reset
op
ac lin 1 32768 32768
let gm55 = abs(-i(vm)/v(xin))
let gm70 = $g70
let gm_ratio = gm70/gm55
let gm_070_us = gm70*1e6
let gm_055_us = gm55*1e6
print gm_070_us gm_055_us gm_ratio
.endc
.end
