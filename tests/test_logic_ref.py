# ==========================================================================
# test_logic_ref.py: the reader's Python reference and the case checks
# ==========================================================================
import numpy as np
import pytest

from tb import bitstreams, reader_ref
from tb.run_logic import BenchError, figures_of

LAST = reader_ref.LAST


def edges(bits, rdy=None, start_at=1, resets=(0,)):
    """Inputs of a run: reset at the edges in resets, start at start_at, then bits."""
    n = len(bits)
    rst_n = np.ones(n, int)
    rst_n[list(resets)] = 0
    start = np.zeros(n, int)
    if start_at is not None:
        start[start_at] = 1
    rdy = np.ones(n, int) if rdy is None else np.asarray(rdy)
    return rst_n, start, rdy, np.asarray(bits)


# ---- counting ----
def test_counts_ups_minus_downs():
    bits = [1, 1, 1, 1, 0, 1, 0]     # edges 0 (reset) and 1 (start) are not counted
    out = reader_ref.run(*edges(bits))
    assert out[-1].tolist() == [1, 5, 0, 0]
    out = reader_ref.run(*edges([1 - b for b in bits]))
    assert out[-1].tolist() == [-1, 5, 0, 0]


def test_counts_only_while_rdy_and_after_start():
    bits = [1, 1, 1, 1, 1, 1, 1, 1]
    rdy = [1, 1, 1, 0, 0, 1, 1, 1]
    assert reader_ref.run(*edges(bits, rdy=rdy))[-1].tolist() == [4, 4, 0, 0]
    assert reader_ref.run(*edges(bits, start_at=None))[-1].tolist() == [0, 0, 0, 0]


def test_start_restarts_and_reset_disarms():
    bits = [1] * 10
    rst_n, start, rdy, bs = edges(bits)
    start[6] = 1
    assert reader_ref.run(rst_n, start, rdy, bs)[-1].tolist() == [3, 3, 0, 0]
    rst_n, start, rdy, bs = edges(bits, resets=(0, 6))
    assert reader_ref.run(rst_n, start, rdy, bs)[-1].tolist() == [0, 0, 0, 0]


def test_done_ends_the_count():
    bits = np.ones(LAST + 10, int)
    bits[5] = 0
    out = reader_ref.run(*edges(bits))
    k = 1 + LAST                      # the edge of the last counted cycle
    assert out[k - 1].tolist()[1:3] == [LAST - 1, 0]
    assert out[k].tolist() == [LAST - 2, LAST, 1, 1]
    assert (out[k:] == out[k]).all()


# ---- stuck ----
@pytest.mark.parametrize("sign", [1, -1])
def test_stuck_edge(sign):
    slip = reader_ref.STUCK_SLIP
    assert reader_ref.stuck_of(sign * (LAST - 2 * slip), LAST, 1)
    assert not reader_ref.stuck_of(sign * (LAST - 2 * slip - 2), LAST, 1)
    assert not reader_ref.stuck_of(sign * LAST, LAST, 0)


# ---- inputs ----
def test_bad_inputs_fail():
    rst_n, start, rdy, bs = edges([1, 0, 1])
    with pytest.raises(ValueError):
        reader_ref.run(rst_n, start, rdy, bs[:2])
    with pytest.raises(ValueError):
        reader_ref.run(rst_n, start, rdy, np.array([1, 2, 0]))
    with pytest.raises(ValueError):
        reader_ref.run([], [], [], [])


# ---- case checks ----
def final(count, cycles=LAST, done=1):
    return np.array([[count, cycles, done, int(reader_ref.stuck_of(count, cycles, done))]])


def test_case_checks():
    fs = bitstreams.FULL_SCALE
    assert bitstreams.requirement_misses("pos_5mv", 5e-3, final(91)) == []
    assert bitstreams.requirement_misses("pos_5mv", 5e-3, final(-91))
    assert bitstreams.requirement_misses("pos_5mv", 5e-3, final(182))
    assert bitstreams.requirement_misses("neg_15mv", -15e-3, final(-273)) == []
    assert bitstreams.requirement_misses("neg_15mv", -15e-3, final(273))
    assert bitstreams.requirement_misses("fs_pos", fs, final(LAST - 2)) == []
    assert bitstreams.requirement_misses("fs_pos", fs, final(LAST - 40))
    assert bitstreams.requirement_misses("zero", 0.0, final(LAST - 2))
    assert bitstreams.requirement_misses("zero", 0.0, final(0, cycles=LAST - 1, done=0))


# ---- bench output ----
def test_figures_of():
    assert figures_of("x\nfailures = 3\nedges = 10\n", ("failures", "edges")) == \
        {"failures": 3, "edges": 10}
    with pytest.raises(BenchError):
        figures_of("failures = 3\n", ("failures", "edges"))
    with pytest.raises(BenchError):
        figures_of("failures = 3\nfailures = 0\nedges = 1\n", ("failures", "edges"))
    with pytest.raises(BenchError):
        figures_of("failures = x\nedges = 1\n", ("failures", "edges"))
