passive crystal: the bench crystal ringing into capacitors alone (no gain)
* Known answer for the envelope measurement: the only loss is Rm, so the
* motional current decays with tau = 2 Lm / Rm = 0.472 s, and the envelope
* of the last 20 of 200 cycles over the first 20 reads exp(-180/(f tau)) = 0.988.
.include XTAL_INC
* 16 pF per node: 8 pF of load, plus C0 and the pin parasitics of xtal_shunt
C1 XIN 0 14.5p
C2 XOUT 0 14.5p
XSH XIN XOUT xtal_shunt
* DC paths for the operating point; 100 GOhm adds under 1 ohm of series loss
RD1 XIN 0 100G
RD2 XOUT 0 100G
XM XIN XOUT xtal_motional ppm=0 i0=500n
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save @l.xm.lm[i]
tran 0.1u 6.12m 0 0.15u
let ix = @l.xm.lm[i]
wrdata wave.txt ix
.endc
.end
