# ==========================================================================
# tests/test_agree.py: the agreement figure of model/agree.py
# ==========================================================================
import os

import numpy as np
import pytest

from model.agree import diff_pct, transistor_deck


def test_known_answer():
    t = np.ones(320)
    m = np.where(np.arange(320) % 2 == 0, 1.0, -1.0)      # mean 0
    assert diff_pct(t, m) == pytest.approx(50.0)           # 1 · 0.9 V of 1.8 V
    m[:32] = 1.0                                           # 16 bits more at +1: mean 0.1
    assert diff_pct(t, m) == pytest.approx(45.0)


def test_symmetric():
    a = np.where(np.arange(320) % 4 == 0, -1.0, 1.0)
    b = np.where(np.arange(320) % 8 == 0, -1.0, 1.0)
    assert diff_pct(a, b) == pytest.approx(diff_pct(b, a))
    assert diff_pct(a, b) == pytest.approx(0.25 * 0.9 / 1.8 * 100)    # means 0.5 and 0.75


@pytest.mark.parametrize("a, b", [
    (np.ones(320), np.ones(319)),          # wrong length
    (np.ones(320), np.zeros(320)),         # 0/1 bits, not +1/-1
    (np.array([]), np.array([])),          # empty
    (np.ones(320), np.full(320, np.nan)),  # garbled
])
def test_refused(a, b):
    with pytest.raises(ValueError):
        diff_pct(a, b)


def test_deck_is_the_dc_rows():
    root = os.path.join(os.path.dirname(__file__), "..")
    d = transistor_deck(root, "/h/header.spice", "/n/cells.spice")
    assert d.splitlines()[1] == ".include /h/header.spice"
    assert d.splitlines()[2] == ".include /n/cells.spice"
    assert "$ROOT" not in d and f".include {root}/benches/macro.inc" in d
