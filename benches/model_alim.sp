model_alim: DC current of the amplitude limiter sawxo_alim against the voltage across the pins
* Model bench (scripts/model_bench.py). XOUT is held at its DC level
* (bank_op.inc, from the sustain deck's operating point) and XIN swept from
* -0.6 to +0.6 V about it; alim_iv.txt holds the current from XIN to XOUT.
* The script turns it into a describing-function conductance across the pins
* for its estimate of the settled amplitude (the model's envelope).
.include bank_op.inc
VXO XOUT 0 {v_xout}
VD XIN XOUT 0
XALIM XIN XOUT sawxo_alim
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vd -0.6 0.6 0.005
let vd = v(xin) - v(xout)
let ia = -i(vd)
wrdata alim_iv.txt vd ia
.endc
.end
