# ==========================================================================
# test_trimcal.py: the production trim bench: offset table, reader session, tester, procedure
# ==========================================================================
import numpy as np
import pytest

from meas import trimcal as post
from meas.wave import WaveError
from model import loop
from model.params import Params
from tb import reader_session, trim_procedure, trimcal

N = trimcal.READ_CYCLES


@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    return reader_session.build(str(tmp_path_factory.mktemp("session")))


def linear_table(v0, lsb=0.17e-3):
    return {c: v0 + lsb * c for c in range(-127, 128)}


def write_table(tmp_path, vos, extra=""):
    p = tmp_path / "trimcal.txt"
    p.write_text("".join(f"{c} {v * 1e6:.6g} -4700\n" for c, v in vos.items()) + extra)
    return p


# ---- the model's loop carries its state ----
def test_loop_in_pieces_is_the_loop_whole():
    u = np.full(3000, 0.13e-3)
    whole = loop.simulate(u, Params.nominal())
    st = {}
    parts = np.concatenate([loop.simulate(u[:1234], Params.nominal(), state=st),
                            loop.simulate(u[1234:], Params.nominal(), state=st)])
    assert np.array_equal(whole, parts)
    assert st["v"] in (1.0, -1.0) and abs(st["y1"]) < 0.9


def test_loop_rejects_a_garbled_state():
    with pytest.raises(ValueError):
        loop.simulate(np.zeros(4), Params.nominal(), state={"y1": 0.0, "y2": 0.0, "v": 0.0})
    with pytest.raises(ValueError):
        loop.simulate(np.zeros(4), Params.nominal(), state={"y1": float("nan"), "y2": 0.0, "v": 1.0})


# ---- offset table ----
def test_table_reads_codes_and_microvolts(tmp_path):
    vos = post.read_table(write_table(tmp_path, {0: 1.0e-3, -3: 0.49e-3, 5: 1.85e-3}))
    assert vos == {0: pytest.approx(1.0e-3), -3: pytest.approx(0.49e-3), 5: pytest.approx(1.85e-3)}


@pytest.mark.parametrize("extra", ["7 12.5\n", "3 x -4700\n", "2.5 10 -4700\n", "128 10 -4700\n",
                                   "0 10 -4700\n", "-1 nan -4700\n"])
def test_table_refuses_garbled_lines(tmp_path, extra):
    with pytest.raises(WaveError):
        post.read_table(write_table(tmp_path, {0: 1e-3, 1: 1.2e-3}, extra))


def test_table_refuses_a_dead_ota(tmp_path):
    post.read_table(write_table(tmp_path, {0: 1e-3}, "1 1170 -9990\n"))
    with pytest.raises(WaveError, match="alive"):
        post.read_table(write_table(tmp_path, {0: 1e-3}, "1 1170 -10010\n"))
    with pytest.raises(WaveError, match="alive"):
        post.read_table(write_table(tmp_path, {0: 1e-3}, "1 1170 10010\n"))


def test_table_needs_code_0_and_a_file(tmp_path):
    with pytest.raises(WaveError):
        post.read_table(write_table(tmp_path, {1: 1e-3, 2: 1.2e-3}))
    with pytest.raises(WaveError):
        post.read_table(tmp_path / "none.txt")


def test_worst_calibration_in_either_order():
    a = (0, 4, -0.019e-3, 30)
    b = (1, 3, -0.183e-3, 26)
    assert post.worst([a, b]) == b
    assert post.worst([b, a]) == b
    with pytest.raises(WaveError):
        post.worst([])


# ---- reader session ----
def test_session_counts_a_known_stream(vvp):
    with reader_session.ReaderSession(vvp) as s:
        assert s.edges("r")[1:4] == (0, 0, 0)
        ones = 10000
        stream = "010" + "s" + "1" * ones + "0" * (N - ones)
        edges, count, cycles, done, done_edge = s.edges(stream)
        assert (edges, count, cycles, done, done_edge) == (1 + 4 + N, 2 * ones - N, N, 1, 1 + 4 + N)
        # past DONE nothing counts; a new START clears and counts again, the START edge not counted
        assert s.edges("1111")[1:4] == (2 * ones - N, N, 1)
        assert s.edges("S00")[1:4] == (-2, 2, 0)


def test_session_refuses_a_garbled_stream(vvp):
    s = reader_session.ReaderSession(vvp)
    s.edges("r0")
    with pytest.raises(reader_session.SessionError):
        s.edges("01x1")
    s.p.kill()
    with pytest.raises(reader_session.SessionError):
        s.edges("")


def test_session_reports_unknown_outputs_before_reset(vvp):
    with pytest.raises(reader_session.SessionError, match="unknown"):
        with reader_session.ReaderSession(vvp) as s:
            s.edges("01")


# ---- tester ----
def test_tester_reads_the_offset_in_counts(vvp):
    # +4 mV: 4e-3 / 0.9 * 16383 = 72.8 counts; the loop's state bounds the error to a few counts
    with reader_session.ReaderSession(vvp) as s:
        t = trimcal.Tester(linear_table(4e-3), s, seed=3)
        t.write(0)
        c = [t.read() for _ in range(3)]
        t.write(-20)
        c.append(t.read())
    assert all(abs(x - 72.8) < 4 for x in c[:3])
    assert abs(c[3] - (4e-3 - 20 * 0.17e-3) / 0.9 * N) < 4
    edges = s.sent - 1
    assert 3 * (N + 1) + 16 + 1 + 16 <= edges - (N + 1) <= 3 * (N + 1) + 24 + 2 * 4 + 24


def test_tester_refuses_a_code_off_the_table(vvp):
    with reader_session.ReaderSession(vvp) as s:
        t = trimcal.Tester({0: 1e-3, 1: 1.17e-3}, s, seed=0)
        t.write(2)
        with pytest.raises(trimcal.TrimcalError):
            t.read()
        with pytest.raises(trimcal.TrimcalError):
            t.write(128)


# ---- the procedure ----
@pytest.mark.parametrize("v0, best", [(1.0e-3, -6), (-1.0e-3, 6), (0.64e-3, -4), (-2.5e-3, 15)])
def test_procedure_finds_the_best_code(vvp, v0, best):
    vos = linear_table(v0)
    with reader_session.ReaderSession(vvp) as s:
        for seed in range(2):
            assert trim_procedure.calibrate(trimcal.Tester(vos, s, seed)) == best


# ---- the procedure's ranking on summed reads, with a scripted dut ----
class Scripted:
    """Counts from true offsets in counts (o[code]) plus a scripted error for each read in turn,
    rounded to the nearest count."""

    def __init__(self, o, errors=()):
        self.o, self.errors, self.code, self.log = o, list(errors), 0, []

    def write(self, code):
        self.code = code

    def read(self):
        c = int(round(self.o[self.code] + (self.errors.pop(0) if self.errors else 0)))
        self.log.append((self.code, c))
        return c


def counts(v0, lsb=3.1):
    return {c: v0 + lsb * c for c in range(-127, 128)}


def test_sums_rank_what_one_read_cannot():
    # offsets at codes 3, 4, 5: -3.3, -0.2, +2.9 counts; the bit search reads code 4 at +1 (bit
    # rejected, m = 3); the first read of each summed candidate is 2 counts off, the rest are true
    o = counts(-12.6)
    errors = [0] * 5 + [+1.2] + [0, 0] + [+2.0] + [0] * 7 + [-2.0] + [0] * 7 + [+2.0] + [0] * 7
    dut = Scripted(o, errors)
    assert trim_procedure.calibrate(dut) == 4
    assert [c for c, _ in dut.log[:8]] == [0, 64, 32, 16, 8, 4, 2, 3]
    assert [c for c, _ in dut.log[8:]] == [3] * 8 + [4] * 8 + [5] * 8


def test_walk_goes_down_as_well_as_up():
    # the bit search ends past the crossing, at 5: the walk comes back to 4, whose sum is 0
    dut = Scripted(counts(-12.6), [0] * 5 + [-2.0, 0, -3.5])
    assert trim_procedure.calibrate(dut) == 4
    assert [c for c, _ in dut.log[7:]] == [5] + [5] * 8 + [4] * 8


def test_a_tie_keeps_the_smaller_magnitude():
    assert trim_procedure.rank({-4: 6, -5: -6}, -4, -5) == -4
    assert trim_procedure.rank({-5: -6, -4: 6}, -5, -4) == -4
    assert trim_procedure.rank({2: -8, 3: 6}, 2, 3) == 3
    assert trim_procedure.rank({3: 6, 2: -8}, 3, 2) == 3


def test_positive_count_takes_negative_codes():
    # +2.33 mV in counts, LSB 3.1 counts: code -14 leaves -0.9 counts, -13 +2.2
    dut = Scripted(counts(42.5))
    assert trim_procedure.calibrate(dut) == -14
    assert all(c <= 0 for c, _ in dut.log)


def test_offset_past_the_range_keeps_the_end_code():
    dut = Scripted(counts(-500.0))
    assert trim_procedure.calibrate(dut) == 127
    assert [c for c, _ in dut.log[8:]] == [127] * 8
