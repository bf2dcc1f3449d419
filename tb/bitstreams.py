# ==========================================================================
# tb/bitstreams.py: the model's bitstreams and the reader's expected outputs
# ==========================================================================
import sys

import numpy as np

from . import reader_ref

# ---- cases: offset (V, differential), events in counted-edge numbers ----
FULL_SCALE = 0.9
TOL_V      = 1e-3        # |count / cycles * full scale - offset| at done; ideal loop: 0.1 mV
SEED       = 20261225
PRE_RESET  = 2
PRE_IDLE   = 3           # RDY high, bits running, no start yet: nothing may count
AFTER_DONE = 40
CASES = (
    # name          offset    RDY low (from, edges)   restart at   reset at
    ("zero",         0.0,     None,                   None,        None),
    ("pos_5mv",      5e-3,    None,                   None,        None),
    ("neg_15mv",    -15e-3,   (6000, 300),            None,        None),
    ("fs_pos",       FULL_SCALE, None,                None,        None),
    ("fs_neg",      -FULL_SCALE, None,                None,        None),
    ("restart_2mv",  2e-3,    None,                   4000,        None),
    ("reset_m2mv",  -2e-3,    None,                   None,        3000),
)
STUCK = {"fs_pos", "fs_neg"}


def case_inputs(name, offset, rdy_low, restart, reset, rng):
    """Per-edge (rst_n, start, rdy, bs) of one case, from reset to AFTER_DONE edges past done."""
    # model/ is imported here alone, so that the reference code loads without it
    from model.loop import simulate
    from model.params import Params

    n_count = reader_ref.LAST + (rdy_low[1] if rdy_low else 0) + (restart or 0) \
        + ((reset + 60) if reset is not None else 0) + AFTER_DONE
    bits = np.asarray(simulate(np.full(n_count, offset), Params.nominal(), rng))
    if bits.shape != (n_count,) or not np.isin(bits, (0, 1)).all():
        raise ValueError(f"case {name}: the model returned no {n_count} bits of 0/1")
    rst_n = np.ones(n_count, np.int8)
    start = np.zeros(n_count, np.int8)
    rdy = np.ones(n_count, np.int8)
    start[0] = 1
    if rdy_low:
        rdy[rdy_low[0]:rdy_low[0] + rdy_low[1]] = 0
    if restart is not None:
        start[restart] = 1
    if reset is not None:
        rst_n[reset] = 0
        start[reset + 50] = 1
    pre = PRE_RESET + PRE_IDLE
    head = np.zeros((pre, 4), np.int8)
    head[:, 0] = [0] * PRE_RESET + [1] * PRE_IDLE
    head[PRE_RESET:, 2] = 1
    head[PRE_RESET:, 3] = rng.integers(0, 2, PRE_IDLE)
    body = np.stack([rst_n, start, rdy, bits.astype(np.int8)], axis=1)
    return np.concatenate([head, body])


def requirement_misses(name, offset, out):
    """Misses of what the case must show, on its expected outputs."""
    count, cycles, done, stuck = (int(x) for x in out[-1])
    misses = []
    if not done or cycles != reader_ref.LAST:
        misses.append(f"{name}: the count never completes ({cycles} cycles)")
    if bool(stuck) != (name in STUCK):
        misses.append(f"{name}: stuck = {stuck} at done, count {count}")
    if name not in STUCK:
        read = count / max(cycles, 1) * FULL_SCALE
        if abs(read - offset) > TOL_V or (offset != 0 and np.sign(count) != np.sign(offset)):
            misses.append(f"{name}: count {count} reads {read * 1e3:.3f} mV for {offset * 1e3:.3f} mV")
    return misses


def write(path):
    """Writes the stimulus with its expected outputs; returns (edges, misses)."""
    rng = np.random.default_rng(SEED)
    rows, misses = [], []
    for name, offset, rdy_low, restart, reset in CASES:
        inp = case_inputs(name, offset, rdy_low, restart, reset, rng)
        out = reader_ref.run(*inp.T)
        misses += requirement_misses(name, offset, out)
        rows.append(np.concatenate([inp.astype(np.int64), out], axis=1))
    table = np.concatenate(rows)
    with open(path, "w") as f:
        for r in table:
            f.write("%d %d %d %d %d %d %d %d\n" % tuple(r))
    return len(table), misses


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m tb.bitstreams OUT_FILE")
    edges, missed = write(sys.argv[1])
    for m in missed:
        print("miss:", m)
    print(f"edges = {edges}")
