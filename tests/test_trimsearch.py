# ==========================================================================
# test_trimsearch.py: the trim search's figures (meas/trimsearch.py)
# ==========================================================================
import pytest

from meas import trimsearch
from meas.wave import WaveError

GOOD = ("native -23 3890.5 41.2\n"
        "carry -64 10712.0 118.6 6821.5 168.7\n"
        "held 310.0 -522.0 15.0 20.0 -80.0 90.0\n")


def rec(tmp_path, text):
    p = tmp_path / "trimsearch.txt"
    p.write_text(text)
    return trimsearch.read_record(p)


def test_known_answer(tmp_path):
    f = trimsearch.figures(rec(tmp_path, GOOD))
    assert f["resid_native_mv"] == pytest.approx(0.0412)
    assert f["resid_carry_mv"] == pytest.approx(0.1186)
    assert f["resid_mv"] == pytest.approx(0.1186)
    assert f["held_mv"] == pytest.approx(0.522)
    assert f["pt_m40_1v9_mv"] == pytest.approx(-0.522)
    assert f["lsb_mv"] == pytest.approx(0.1687)
    assert f["correction_mv"] == pytest.approx(3.8905)


def test_worse_residual_in_both_orders(tmp_path):
    swapped = GOOD.replace("41.2", "X").replace("118.6", "41.2").replace("X", "118.6")
    f = trimsearch.figures(rec(tmp_path, swapped))
    assert f["resid_native_mv"] == pytest.approx(0.1186)
    assert f["resid_mv"] == pytest.approx(0.1186)
    lines = GOOD.splitlines()
    f2 = trimsearch.figures(rec(tmp_path, "\n".join(reversed(lines)) + "\n"))
    assert f2["resid_mv"] == pytest.approx(0.1186)


def test_held_takes_magnitude(tmp_path):
    f = trimsearch.figures(rec(tmp_path, GOOD.replace("-522.0", "-1522.0")))
    assert f["held_mv"] == pytest.approx(1.522)


@pytest.mark.parametrize("text", [
    "",
    GOOD.replace("carry -64 10712.0 118.6 6821.5 168.7\n", ""),
    GOOD.replace("118.6", "nan?"),
    GOOD.replace("held 310.0", "held"),
    GOOD + "native -23 3890.5 41.2\n",
    GOOD.replace("native", "nativ"),
])
def test_garbled_records_fail(tmp_path, text):
    with pytest.raises(WaveError):
        rec(tmp_path, text)


def test_absent_record_fails(tmp_path):
    with pytest.raises(WaveError):
        trimsearch.read_record(tmp_path / "none.txt")


def test_negative_residual_fails(tmp_path):
    with pytest.raises(WaveError):
        trimsearch.figures(rec(tmp_path, GOOD.replace(" 41.2", " -41.2")))
