"""Post script of the whole-circuit oscillation bench (osc).

The deck writes osc_wave.txt in $SIGNOFF_DIR (wr_singlescale, wr_vecnames)
with the columns time, ix (motional current, A), xin, xout, clk, vddh (V),
ivdd, ivddh (A drawn from the VDD and VDDH sources; ivdd includes the IREF
source, which the benches feed from VDD). Prints:

  envelope_ratio   mean motional-current amplitude of the last 20 cycles over
                   the first 20 (above 1: the oscillation grows)
  clk_ratio        CLK_OUT cycles per crystal cycle over the last 100 crystal
                   periods
  clk_duty_pct     CLK_OUT high time over the last 20 cycles (an own figure;
                   the duty row is the duty bench's, at the minimum amplitude)
  idd_ua           mean current from VDD and VDDH over the last 20 cycles,
                   with idd_vdd_ua and idd_vddh_ua apart
  ain_mv, aout_mv  XIN and XOUT amplitude (half peak-to-peak), last 20 cycles
  xout_dc_shift_mv mean of XOUT over the last 20 cycles less its value at t = 0
  dc_balance_mv    |mean(XIN) - mean(XOUT)| over the last 20 cycles: the DC
                   balance that the RFB holds while oscillating (L2, L4)
  op_offset_mv     |XIN - XOUT| at t = 0, the operating point: the RFB holds
                   them within mV; tens of mV mean a false operating point
  ix_start_na, ix_end_na  motional current amplitude, first and last cycle
  f_tran_ppm       frequency over the last 100 crystal periods, from 32768 Hz
Exits non-zero when the file is missing or garbled or a figure can't be found.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import xomeas as xm  # noqa: E402

COLS = ["time", "ix", "xin", "xout", "clk", "vddh", "ivdd", "ivddh"]


def measure(tab, n_env=20, n_clk=100):
    t = tab["time"]
    ix = tab["ix"]
    tstart, amps = xm.cycle_amplitudes(t, ix)
    env = xm.envelope_ratio(t, ix, n_env)
    vhigh = float(np.median(tab["vddh"]))
    clk, (a, b) = xm.clock_ratio(t, ix, tab["clk"], vhigh, n_clk)
    tx = xm.rising_crossings(t, ix, 0.0)
    if tx.size < n_env + 1:
        raise xm.MeasError("fewer crystal cycles than the averaging window")
    wa, wb = tx[-(n_env + 1)], tx[-1]
    out = {}
    out["envelope_ratio"] = env
    out["clk_ratio"] = clk
    out["clk_duty_pct"] = xm.duty_cycle(t, tab["clk"], vhigh, wa, wb)
    ivdd = xm.window_mean(t, tab["ivdd"], wa, wb)
    ivddh = xm.window_mean(t, tab["ivddh"], wa, wb)
    out["idd_ua"] = (ivdd + ivddh) * 1e6
    out["idd_vdd_ua"] = ivdd * 1e6
    out["idd_vddh_ua"] = ivddh * 1e6
    m = (t >= wa) & (t <= wb)
    out["ain_mv"] = 0.5 * (tab["xin"][m].max() - tab["xin"][m].min()) * 1e3
    out["aout_mv"] = 0.5 * (tab["xout"][m].max() - tab["xout"][m].min()) * 1e3
    out["xout_dc_shift_mv"] = (xm.window_mean(t, tab["xout"], wa, wb) - tab["xout"][0]) * 1e3
    out["dc_balance_mv"] = abs(xm.window_mean(t, tab["xin"], wa, wb)
                               - xm.window_mean(t, tab["xout"], wa, wb)) * 1e3
    out["op_offset_mv"] = abs(tab["xin"][0] - tab["xout"][0]) * 1e3
    out["ix_start_na"] = amps[0] * 1e9
    out["ix_end_na"] = amps[-1] * 1e9
    out["f_tran_ppm"] = float(xm.ppm(n_clk / (b - a)))
    return out


def main():
    return xm.run_figures("osc_post", lambda folder: measure(
        xm.read_table(os.path.join(folder, "osc_wave.txt"), need=COLS)))


if __name__ == "__main__":
    sys.exit(main())
