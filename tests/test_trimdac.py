# ==========================================================================
# test_trimdac.py: the trim DAC's carry steps (meas/trimdac.py)
# ==========================================================================
import random

import pytest

from meas import trimdac
from meas.wave import WaveError


def record(tmp_path, vos_uv, order=None):
    codes = list(vos_uv)
    if order is not None:
        random.Random(order).shuffle(codes)
    p = tmp_path / "trimdac.txt"
    p.write_text("".join(f"{c} {vos_uv[c]:.6g} -4700\n" for c in codes))
    return p


def ideal(lsb_uv=170.0, off_uv=1.0):
    return {c: off_uv + lsb_uv * c for c in trimdac.CODES}


def test_ideal_dac_steps_are_one_lsb(tmp_path):
    st = trimdac.steps(trimdac.read_points(record(tmp_path, ideal())))
    assert len(st) == 14
    for _, s in st:
        assert s == pytest.approx(170e-6, rel=1e-4)


def test_weak_carry_found_in_either_order(tmp_path):
    v = ideal()
    # bit 6 short by 1.2 LSB: the 63->64 carry steps back; -63->-64 too, by the same sink
    v[64] -= 204.0
    v[-64] += 204.0
    for order in (None, 1, 2):
        st = dict(trimdac.steps(trimdac.read_points(record(tmp_path, v, order))))
        assert st["63->64"] == pytest.approx(-34e-6, rel=1e-3)
        assert st["-63->-64"] == pytest.approx(-34e-6, rel=1e-3)
        assert min(st.values()) == pytest.approx(-34e-6, rel=1e-3)


def test_swapped_sign_gives_negative_steps(tmp_path):
    v = {c: 170.0 * abs(c) for c in trimdac.CODES}
    st = dict(trimdac.steps(trimdac.read_points(record(tmp_path, v))))
    assert st["0->-1"] == pytest.approx(-170e-6)
    assert st["0->1"] == pytest.approx(170e-6)


def test_largest_step_both_orders(tmp_path):
    v = ideal()
    v[32] += 100.0
    v[-4] -= 60.0
    st = dict(trimdac.steps(trimdac.read_points(record(tmp_path, v, 3))))
    assert max(st.values()) == pytest.approx(270e-6, rel=1e-4)
    assert st["-3->-4"] == pytest.approx(230e-6, rel=1e-4)


def test_missing_code_fails(tmp_path):
    v = ideal()
    del v[-63]
    with pytest.raises(WaveError, match="missing"):
        trimdac.read_points(record(tmp_path, v))


def test_garbled_and_absent_records_fail(tmp_path):
    p = tmp_path / "trimdac.txt"
    p.write_text("0 1.0 -4700\n1 abc -4700\n")
    with pytest.raises(WaveError):
        trimdac.read_points(p)
    p.write_text("0 1.0\n")
    with pytest.raises(WaveError):
        trimdac.read_points(p)
    with pytest.raises(WaveError):
        trimdac.read_points(tmp_path / "none.txt")


def test_duplicate_code_fails(tmp_path):
    p = record(tmp_path, ideal())
    p.write_text(p.read_text() + "7 1190 -4700\n")
    with pytest.raises(WaveError, match="twice"):
        trimdac.read_points(p)
