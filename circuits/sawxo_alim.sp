* sawxo_alim: amplitude limiter across the crystal pins (design review L3).
* Ports: XIN XOUT
* Budget: sets the settled amplitude to 100-250 mV peak at XIN at load code
*   128 at every corner and VDD (oscsettle bench); at ff_hot the low load
*   codes settle below 100 mV; at rest (|XIN - XOUT| within the DC offset, < 20 mV) it
*   conducts a few pA (>= 5 GOhm, against the RFB's >= 1 GOhm) and adds
*   ~10 fF to each pin; no current from either supply.
* Structure: two PMOS diodes in antiparallel between the pins, each in its
*   own n-well tied to its source (VSB = 0): MA1 conducts from XIN to XOUT
*   when XIN - XOUT exceeds its threshold, MA2 the other way. The pins swing
*   in antiphase, so XIN - XOUT peaks at about twice the XIN amplitude; near
*   |Vth| ~0.3-0.4 V the diodes turn on exponentially and their loss eats
*   the OTA's excess gm, so the amplitude settles where
*   2 A ~ |Vth| + a few n Ut, independent of VDD (the rails no longer clip
*   XOUT). The pair is odd-symmetric: no DC rectification at the pins.
* Amplitude window of the other blocks it serves: load bank off plate
*   (A < VDD/2), OTA input junction (forward bias + A < 0.45 V), squarer
*   (50 mV to the largest settled amplitude).
.subckt sawxo_alim XIN XOUT
* MA1/MA2: 4u/1u PMOS, body = source: absorb the OTA's ~0.5 uA of excess
*   drive at the peaks ~45 mV (of XIN - XOUT) lower than a 1u/1u pair, ~4 pA
*   at 0 V. The width centres the corners in the window: the amplitude
*   spreads ~145 mV from ss_cold (high PMOS threshold, most gm) to ff_hot,
*   against the window's 150 mV; with 1u/1u ss_cold settled at 280 mV, and
*   at 4u the envelope decays from 250 mV at ss_cold (0.99972 in 30 cycles)
*   and grows from 100 mV at ff_hot (1.0005) (oscsettle trials)
XMA1 XOUT XOUT XIN XIN sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMA2 XIN XIN XOUT XOUT sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
.ends sawxo_alim
