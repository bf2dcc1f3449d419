# ==========================================================================
# phases.py: phase windows of a whole-macro record
# ==========================================================================
import numpy as np

from .wave import WaveError, crossings


def windows(tab, vdd, ncycles=3, prefix="xdut.", t_from=None):
    """For cycles 1..ncycles after RDY: (phi2 rise, P2E fall) and (phi1 rise, P1E fall) times.

    Cycle 1 is the first pulse of each phase that rises after RDY's rise: out[key][k - 1] is cycle k.
    Each window ends at the first fall of the early phase after its rise. The phase columns are
    v(PREFIXp1) and so on; a record with no RDY (a bench that clocks the blocks itself) gives t_from,
    the time from which cycles count, and t_from is returned in RDY's place."""
    t = tab["time"]
    if t_from is None:
        rdy = crossings(t, tab["v(rdy)"], vdd / 2, True)
        if rdy.size == 0:
            raise WaveError("RDY never rises")
        t_rdy = float(rdy[0])
    else:
        t_rdy = float(t_from)
    p2r = crossings(t, tab[f"v({prefix}p2)"], vdd / 2, True)
    p2ef = crossings(t, tab[f"v({prefix}p2e)"], vdd / 2, False)
    p1r = crossings(t, tab[f"v({prefix}p1)"], vdd / 2, True)
    p1ef = crossings(t, tab[f"v({prefix}p1e)"], vdd / 2, False)
    out = {"phi2": [], "phi1": []}
    for rise, fall, key in ((p2r, p2ef, "phi2"), (p1r, p1ef, "phi1")):
        rise = rise[rise > t_rdy]
        for r in rise[:ncycles]:
            f = fall[fall > r]
            if f.size == 0:
                raise WaveError(f"{key} rises at {r:.3e} s and its early phase never falls")
            out[key].append((float(r), float(f[0])))
        if len(out[key]) < ncycles:
            raise WaveError(f"fewer than {ncycles} {key} pulses after RDY")
    return t_rdy, out
