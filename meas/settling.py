# ==========================================================================
# settling.py: settling time of a step to a band about its final value
# ==========================================================================
import numpy as np


def settle_to_final(t, v, t0, t_end, tol, before=0.0, flat=None, flat_part=0.1):
    """(settling time after t0, error at t_end as a part of the step) of a step that starts at t0.

    The final value is v at the record's end: the step's phase is held past its normal end t_end
    (W10). The step is final - v(t0 - before): give `before` where v already moves at t0 itself.
    The settling time is when v last leaves the band tol·|step| about the final value; the error at
    t_end is (final - v(t_end)) / step, positive while the step falls short of its final value.
    Over the last `flat` seconds (default: the last third of the record after t_end) v must move by
    at most flat_part of the band, or the record shows no final value and the whole record after t0
    is returned as the settling time."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if not (t[0] <= t0 - before and t0 < t_end < t[-1]):
        raise ValueError("the step's window lies outside the record")
    keep = t >= t0
    tw, vw = t[keep], v[keep]
    if tw.size < 3:
        raise ValueError("too few points after the step")
    vf = float(v[-1])
    step = vf - float(np.interp(t0 - before, t, v))
    if step == 0:
        raise ValueError("no step in the record")
    band = tol * abs(step)
    err = (vf - float(np.interp(t_end, t, v))) / step
    flat = (t[-1] - t_end) / 3 if flat is None else flat
    last = tw >= t[-1] - flat
    if np.count_nonzero(last) < 2 or np.ptp(vw[last]) > flat_part * band:
        return float(t[-1] - t0), err
    out = np.nonzero(np.abs(vw - vf) > band)[0]
    if out.size == 0:
        return 0.0, err
    k = out[-1]
    # interpolate the crossing into the band between samples k and k+1 (k + 1 exists: the last
    # samples are inside the band)
    e0, e1 = abs(vw[k] - vf), abs(vw[k + 1] - vf)
    frac = (e0 - band) / (e0 - e1) if e0 != e1 else 0.0
    return float(tw[k] + frac * (tw[k + 1] - tw[k]) - t0), err
