* sawxo_rfb: DC feedback pseudo-resistor between the crystal pins.
* Ports: XIN XOUT VDD VSS
* Budget: >= 1 GOhm small-signal and across a +/-250 mV swing between the pins
*   around the OTA's DC level (~VDD-0.2 V), at every corner (ff_hot is the
*   lowest); sets XIN = XOUT at DC. It must also carry the DC current that the
*   OTA input's forward-biased body junction injects into XIN (~0.05 pA tt,
*   several pA ff_hot) with a small drop.
* Structure: two series sg13_lv PMOS, each with its gate tied to its own outer
*   terminal (back-to-back "diode" pseudo-resistor), wells at VDD (reverse
*   body bias ~0.2 V, which lowers the off current). For either polarity one
*   device sits at VGS = 0 and bounds the current by its off current I0, so the
*   large-signal resistance does not fall with the swing; small-signal ~2UT/I0.
* Figures (benches/ota.sp with the OTA, pins at XIN's DC level, +/-125 mV per
*   pin in antiphase; ss_cold / tt / ff_hot):
*   rfb_rss_gohm 2406 / 98 / 2.46 ; rfb_rls_min_gohm 2452 / 108 / 2.71 ;
*   XIN - XOUT at DC 29 / 19 / 21 mV.
* Trade: I0 (W/L) is bounded above by 1 GOhm at ff_hot and falls ~1000x by
*   ss_cold, where the input junction current falls a little faster; W/L 3/4
*   keeps the DC drop < 30 mV at all three corners and 2.5x above 1 GOhm.
* VSS is not used; the port is kept for the shared pin list.
.subckt sawxo_rfb XIN XOUT VDD VSS
* MR1/MR2: 3u/4u - W/L sets I0 (1.5u/4u left a 20-40 mV drop at tt)
XMR1 MID XIN XIN VDD sg13_lv_pmos w=3u l=4u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMR2 MID XOUT XOUT VDD sg13_lv_pmos w=3u l=4u ad=1.02p as=1.02p pd=6.68u ps=6.68u
.ends sawxo_rfb
