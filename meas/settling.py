"""Step measurements: settling time to a band, and the phase margin estimated from ringing.

ngspice has no periodic analysis and the switched-capacitor CMFB has no DC operating point, so loop
dynamics come from clocked transients (tools.md). The phase margin is estimated from the damping of the
closed-loop response, taken as second order: with r the decay ratio of the ringing (ringing_ratio), zeta = -ln r / sqrt(pi^2 + ln^2 r) and
PM = atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)). With no ringing above R_FLOOR of the main
excursion the figure is the bound for r = R_FLOOR: the margin is at least that.
"""
import math

import numpy as np

R_FLOOR = 1e-3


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


def alternating_extrema(t, e, tmin=8e-9):
    """Indices of the main excursion of e and of the alternating extrema after it.

    Interior extrema closer than tmin to the last kept one are switching glitches (comparator
    kickback, switch charge) and are skipped: a loop whose crossover is under 60 MHz rings with a
    half period longer than 8 ns;
    consecutive extrema of one sign are merged, keeping the larger."""
    d = np.diff(e)
    ext = [0] + [i + 1 for i in range(len(d) - 1) if d[i] * d[i + 1] < 0]
    main = max(ext, key=lambda i: abs(e[i]))
    seq = [main]
    for i in ext:
        if i <= main:
            continue
        if e[i] * e[seq[-1]] < 0:
            if t[i] - t[seq[-1]] >= tmin:
                seq.append(i)
        elif len(seq) > 1 and abs(e[i]) > abs(e[seq[-1]]):
            seq[-1] = i
    return seq


def ringing_ratio(t, v, t0, t_end, tmin=8e-9):
    """Decay ratio of the free ringing about v(t_end) after the main excursion; 0 with no ringing.

    With a the first opposite-sign extremum after the main excursion m and b the next one: for a
    second-order loop |a|/|m| (the overshoot of a step) equals |b|/|a| (the decrement of the free
    ringing). A disturbance that is not a step (a load kick) biases |a|/|m|, never |b|/|a|, so the
    decrement is used once a is large enough to read (1 % of m), with b floored at R_FLOOR·|m|;
    otherwise |a|/|m|."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    keep = (t >= t0) & (t <= t_end)
    tw = t[keep]
    e = v[keep] - float(np.interp(t_end, t, v))
    if e.size < 5:
        raise ValueError("too few points in the window")
    seq = alternating_extrema(tw, e, tmin)
    m = abs(e[seq[0]])
    if m == 0:
        raise ValueError("no excursion in the window")
    if len(seq) < 2:
        return 0.0
    a = abs(e[seq[1]])
    if a < 0.01 * m:
        return a / m
    b = abs(e[seq[2]]) if len(seq) > 2 else 0.0
    return max(b, R_FLOOR * m) / a


def zeta_from_ratio(r):
    r = max(r, R_FLOOR)
    if r >= 1:
        return 0.0
    lr = math.log(r)
    return -lr / math.sqrt(math.pi ** 2 + lr ** 2)


def pm_from_zeta(zeta):
    """Phase margin in degrees of a unity-feedback loop whose closed loop has damping zeta."""
    z2 = zeta * zeta
    return math.degrees(math.atan2(2 * zeta, math.sqrt(math.sqrt(1 + 4 * z2 * z2) - 2 * z2)))


def pm_from_response(t, v, t0, t_end):
    return pm_from_zeta(zeta_from_ratio(ringing_ratio(t, v, t0, t_end)))
