# ==========================================================================
# loop.py: loop gain from .ac injections, phase margin
# ==========================================================================
import numpy as np

from .wave import WaveError


# return ratio T: positive real at low frequency; phase margin = 180 deg + phase of T at |T| = 1
# Tian: 0 V source in the loop, x on the load side, i from x to the driving side;
# run 1 drives the voltage source, run 2 the current source into x
def tian(v1, i1, v2, i2):
    """Return ratio from Tian's voltage (1) and current (2) injection runs, complex arrays."""
    v1, i1, v2, i2 = (np.asarray(a, complex) for a in (v1, i1, v2, i2))
    return -1.0 / (1.0 - 1.0 / (2.0 * (i1 * v2 - v1 * i2) + v1 + i2))


# loop closed inside a cell: current at node A (output), then at node B (control)
def two_node(va_a, vb_a, va_b, vb_b):
    """Loop gain between nodes A and B from current injections at A (run a) and at B (run b)."""
    va_a, vb_a, va_b, vb_b = (np.asarray(a, complex) for a in (va_a, vb_a, va_b, vb_b))
    den = va_a * vb_b
    if np.any(den == 0):
        raise WaveError("a node did not respond to its own injection")
    return -(va_b * vb_a) / den


def phase_margin(f, t):
    """(phase margin in degrees, crossover frequency) of return ratio t over frequencies f.

    The least margin over every crossing of |t| = 1 (a loop that crosses more than once is only as
    good as its worst crossing). Raises WaveError when |t| is not above 1 at the lowest frequency
    and below 1 at the highest (no crossover inside the sweep), or when the loop is not negative
    feedback at the lowest frequency (phase beyond -135..+45 deg there)."""
    f = np.asarray(f, float)
    t = np.asarray(t, complex)
    if f.size < 3 or f.size != t.size or np.any(np.diff(f) <= 0):
        raise WaveError("the frequency axis is too short or does not increase")
    if not np.all(np.isfinite(t)):
        raise WaveError("the loop gain is not finite")
    mag = np.abs(t)
    if mag[0] <= 1 or mag[-1] >= 1:
        raise WaveError(f"no crossover in {f[0]:.3g}-{f[-1]:.3g} Hz (|T| {mag[0]:.3g} to {mag[-1]:.3g})")
    ph = np.degrees(np.unwrap(np.angle(t)))
    if not -135.0 <= ph[0] <= 45.0:
        raise WaveError(f"the loop is not negative feedback at {f[0]:.3g} Hz (phase {ph[0]:.1f} deg)")
    lm = np.log(mag)
    idx = np.nonzero(np.sign(lm[:-1]) != np.sign(lm[1:]))[0]
    worst = None
    for k in idx:
        # interpolate in log f between the samples around the crossing
        a = lm[k] / (lm[k] - lm[k + 1])
        lf = np.log(f[k]) + a * (np.log(f[k + 1]) - np.log(f[k]))
        pm = 180.0 + ph[k] + a * (ph[k + 1] - ph[k])
        if worst is None or pm < worst[0]:
            worst = (float(pm), float(np.exp(lf)))
    return worst
