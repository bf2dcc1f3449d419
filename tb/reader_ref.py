# ==========================================================================
# tb/reader_ref.py: the offset reader's outputs, clock by clock, in Python
# ==========================================================================
import numpy as np

# ---- rtl/offset_reader.sv ----
CYCLE_BITS = 14
LAST       = 2 ** CYCLE_BITS - 1
STUCK_SLIP = 2                       # the RTL's parameter of the same name


def stuck_of(count, cycles, done):
    return bool(done) and abs(count) >= cycles - 2 * STUCK_SLIP


def run(rst_n, start, rdy, bs):
    """Outputs (count, cycles, done, stuck) after each rising clock edge; one value an edge in
    each input, 0/1. rst_n low at an edge holds the reset through it."""
    cols = [np.asarray(x) for x in (rst_n, start, rdy, bs)]
    n = cols[0].size
    if n == 0 or any(c.ndim != 1 or c.size != n for c in cols):
        raise ValueError("inputs must be four 1-D sequences of one non-zero length")
    for c in cols:
        if not np.isin(c, (0, 1)).all():
            raise ValueError("inputs must be 0 or 1")
    out = np.zeros((n, 4), np.int64)
    count = cycles = done = armed = 0
    for k in range(n):
        if not cols[0][k]:
            count = cycles = done = armed = 0
        elif cols[1][k]:
            count = cycles = done = 0
            armed = 1
        elif armed and cols[2][k]:
            count += 1 if cols[3][k] else -1
            cycles += 1
            if cycles == LAST:
                done, armed = 1, 0
        out[k] = (count, cycles, done, int(stuck_of(count, cycles, done)))
    return out
