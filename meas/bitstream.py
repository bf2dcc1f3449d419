# ==========================================================================
# bitstream.py: sampling BS, sinc filter, tracking error, headroom
# ==========================================================================
import numpy as np

from .wave import WaveError, crossings, value_at


def sample_bits(t, bs, p2, vdd, t_start, ncycles):
    """Bits (+1/-1) of BS at the first ncycles rising edges of phi2 after t_start.

    d is decided in phi1 and held through phi2, so BS is stable at phi2's rise."""
    edges = crossings(t, p2, vdd / 2, rising=True)
    edges = edges[edges > t_start]
    if edges.size < ncycles:
        raise WaveError(f"{edges.size} phi2 edges after RDY, need {ncycles}")
    edges = edges[:ncycles]
    level = value_at(t, bs, edges)
    if np.any(np.abs(level - vdd / 2) < 0.25 * vdd):
        raise WaveError("BS is between logic levels at a phi2 edge")
    return np.where(level > vdd / 2, 1.0, -1.0), edges


def sinc_filter(x, n, order=3):
    """Moving average of length n applied `order` times (unity DC gain), valid part only."""
    x = np.asarray(x, float)
    if n < 1 or order < 1:
        raise ValueError("sinc filter needs n >= 1 and order >= 1")
    if x.size < order * (n - 1) + 1:
        raise ValueError(f"{x.size} samples are too few for a sinc{order} of length {n}")
    box = np.ones(n) / n
    for _ in range(order):
        x = np.convolve(x, box, mode="valid")
    return x


# signal transfer: a pure delay of two cycles (Architecture and budgets, section Block diagram);
# error at the best lag of 0..4 cycles, lag printed with it
def track_error_pct(bits, u, vref=0.9, span=1.8, n=32, order=3, lags=range(0, 5)):
    """rms of sinc(bits·vref) - sinc(u) at the best lag, in % of span; returns (pct, lag).

    bits[k] is compared with u[k - lag]."""
    bits = np.asarray(bits, float)
    u = np.asarray(u, float)
    if bits.size != u.size:
        raise ValueError("bits and input differ in length")
    if not np.all(np.isin(bits, (-1.0, 1.0))):
        raise ValueError("bits must be +1 or -1")
    best = None
    for lag in lags:
        fb = sinc_filter(bits[lag:] * vref, n, order)
        fu = sinc_filter(u[:u.size - lag], n, order)
        err = np.sqrt(np.mean((fb - fu) ** 2)) / span * 100.0
        if best is None or err < best[0]:
            best = (err, lag)
    return best


def mean_error_pct(bits, u_dc, vref=0.9, span=1.8):
    """|mean(bits)·vref - u| in % of span (DC input u in volts, differential)."""
    bits = np.asarray(bits, float)
    if bits.size == 0 or not np.all(np.isin(bits, (-1.0, 1.0))):
        raise ValueError("bits must be a non-empty run of +1/-1")
    return abs(bits.mean() * vref - u_dc) / span * 100.0


def headroom_v(t, nodes, vdd, t_start, t_end):
    """Least distance of any of the node waveforms to either rail between t_start and t_end."""
    t = np.asarray(t, float)
    keep = (t >= t_start) & (t <= t_end)
    if keep.sum() < 2:
        raise WaveError("no samples in the headroom window")
    least = np.inf
    for v in nodes:
        v = np.asarray(v, float)[keep]
        least = min(least, float(np.min(v)), float(np.min(vdd - v)))
    return least


def dac_moves(t, d, gates, vdd, t_start):
    """Number of edges of d after t_start at which any of the gate waveforms is high.

    The DAC switches are d·phi2 and /d·phi2: d must never change while one of them, or phi2, is on
    (second review of the plan, case C1)."""
    edges = np.concatenate([crossings(t, d, vdd / 2, True), crossings(t, d, vdd / 2, False)])
    edges = edges[edges > t_start]
    if edges.size == 0:
        return 0
    on = np.zeros(edges.size, bool)
    for g in gates:
        on |= value_at(t, g, edges) > vdd / 2
    return int(on.sum())


def read_run(tab, ncycles):
    """From a whole-macro record: bits, input samples, headroom and DAC timing, from RDY's rise."""
    t = tab["time"]
    vdd = float(np.median(tab["v(vdd)"]))
    rdy = crossings(t, tab["v(rdy)"], vdd / 2, True)
    if rdy.size == 0:
        raise WaveError("RDY never rises")
    t_rdy = float(rdy[0])
    bits, edges = sample_bits(t, tab["v(bs)"], tab["v(xdut.p2)"], vdd, t_rdy, ncycles)
    # the input is held on Cs1 when phi1 falls: take u at the last phi1 fall before each phi2 edge
    p1_fall = crossings(t, tab["v(xdut.p1)"], vdd / 2, False)
    idx = np.searchsorted(p1_fall, edges) - 1
    if np.any(idx < 0):
        raise WaveError("no phi1 fall before a phi2 edge")
    u_t = p1_fall[idx]
    u = value_at(t, tab["v(inp_s)"] - tab["v(inn_s)"], u_t)
    room = headroom_v(t, [tab[n] for n in ("v(xdut.y1p)", "v(xdut.y1n)", "v(xdut.y2p)", "v(xdut.y2n)")],
                      vdd, t_rdy, float(edges[-1]))
    moves = dac_moves(t, tab["v(xdut.d)"], [tab["v(xdut.p2)"], tab["v(xdut.dp2)"], tab["v(xdut.np2)"]],
                      vdd, t_rdy)
    return {"vdd": vdd, "t_rdy": t_rdy, "bits": bits, "edges": edges, "u": u,
            "headroom_v": room, "dac_moves": moves}


RUN_COLUMNS = ("v(bs)", "v(rdy)", "v(vdd)", "v(inp_s)", "v(inn_s)", "v(xdut.p1)", "v(xdut.p2)",
               "v(xdut.dp2)", "v(xdut.np2)", "v(xdut.d)", "v(xdut.y1p)", "v(xdut.y1n)",
               "v(xdut.y2p)", "v(xdut.y2n)")
