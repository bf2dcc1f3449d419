# ==========================================================================
# settling.py: settling time of a step to a band
# ==========================================================================
import numpy as np


def settle_time(t, v, t0, t_end, tol, tail=10e-9, before=0.0):
    """Time after t0 at which v last leaves the band tol·|step| around its value at t_end.

    The step is v(t_end) - v(t0 - before): give `before` where v already moves at t0 itself. If v still moves by more than half the band over the last `tail`
    seconds before t_end it has not settled in the window, and the whole window is returned."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if not (t[0] <= t0 < t_end <= t[-1]):
        raise ValueError("the settling window lies outside the record")
    keep = (t >= t0) & (t <= t_end)
    tw, vw = t[keep], v[keep]
    if tw.size < 3:
        raise ValueError("too few points in the settling window")
    vf = float(np.interp(t_end, t, v))
    step = vf - float(np.interp(t0 - before, t, v))
    if step == 0:
        raise ValueError("no step in the window")
    band = tol * abs(step)
    last = (tw >= t_end - tail)
    if np.ptp(vw[last]) > band / 2:
        return t_end - t0
    out = np.nonzero(np.abs(vw - vf) > band)[0]
    if out.size == 0:
        return 0.0
    k = out[-1]
    if k + 1 >= tw.size:
        return t_end - t0
    # interpolate the crossing into the band between samples k and k+1
    e0, e1 = abs(vw[k] - vf), abs(vw[k + 1] - vf)
    frac = (e0 - band) / (e0 - e1) if e0 != e1 else 0.0
    return float(tw[k] + frac * (tw[k + 1] - tw[k]) - t0)
