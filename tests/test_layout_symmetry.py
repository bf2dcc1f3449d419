# ==========================================================================
# test_layout_symmetry.py: known-answer tests of layout/symmetry.py
# ==========================================================================
import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "layout"))
import symmetry as sy  # noqa: E402

SYMMETRY = os.path.join(ROOT, "layout", "symmetry.py")
CASES = os.path.join(os.path.dirname(__file__), "cases")
PAIRS = [("INP", "INN"), ("X1", "X2"), ("OUTP", "OUTN")]
PARTNERS = [("TS", "TSB")]


def case(name):
    with open(os.path.join(CASES, f"layout_sym_{name}.spice")) as f:
        return f.read()


def misses(results):
    """[(pair, what)] of every row out of its limits."""
    return [(pair, r[0]) for pair, rows, _ in results for r in rows if not r[4]]


def run(path, pairs=PAIRS, partners=PARTNERS):
    arg = ",".join(f"{a}/{b}" for a, b in pairs)
    arg_p = ",".join(f"{a}/{b}" for a, b in partners)
    return subprocess.run([sys.executable, SYMMETRY, "--pairs", arg, "--partners", arg_p, str(path)],
                          capture_output=True, text=True)


def test_symmetric_case_passes_with_mirrored_couplings_and_multipliers():
    res = sy.check(case("ok"), PAIRS, PARTNERS)
    assert misses(res) == []
    rows = {pair: {r[0]: r[1:3] for r in rows} for pair, rows, _ in res}
    # X1: M1 m=2 ad=2, M3 m=3 ad=1; X2: M2A's drain and M2B's source (turned round), M4
    assert rows[("X1", "X2")]["junction"] == pytest.approx((7.0, 7.0))
    # X1-OUTN is compared with X2-OUTP, OUTP-TS with OUTN-TSB (partners), OUTP-OUTN not at all
    assert rows[("X1", "X2")]["OUTN"] == pytest.approx((0.3e-15, 0.3e-15))
    assert rows[("OUTP", "OUTN")]["TS"] == pytest.approx((3e-15, 3e-15))
    assert "OUTN" not in rows[("OUTP", "OUTN")]
    # totals: the C lines only (the MIM capacitors are the design's), continuation joined
    assert rows[("X1", "X2")]["total"] == pytest.approx((91.3e-15, 92.3e-15))
    r = run(os.path.join(CASES, "layout_sym_ok.spice"))
    assert r.returncode == 0, r.stdout + r.stderr
    assert r.stdout.splitlines()[-1] == "symmetry: 3 of 3 mirrored pairs pass"


@pytest.mark.parametrize("name, miss", [
    ("junction", [(("X1", "X2"), "junction")]),      # 7.0 against 7.3 um2, 4.1 %
    ("total", [(("INP", "INN"), "total")]),           # 25.0 against 26.8 fF; couplings 0.9 fF apart pass
    ("coupling", [(("OUTP", "OUTN"), "VPR")]),        # 0.4 against 3.4 fF; totals within 2 %
])
def test_each_asymmetry_fails_alone(name, miss):
    assert misses(sy.check(case(name), PAIRS, PARTNERS)) == miss
    r = run(os.path.join(CASES, f"layout_sym_{name}.spice"))
    assert r.returncode == 1, r.stdout + r.stderr
    assert r.stdout.splitlines()[-1] == "symmetry: 2 of 3 mirrored pairs pass"


def test_worst_figures_are_reported():
    r = run(os.path.join(CASES, "layout_sym_coupling.spice"))
    assert "    MISS OUTP-VPR 0.40 fF against OUTN-VPR 3.40 fF (88.2 %)" in r.stdout
    assert "worst coupling: OUTP-VPR 0.40 fF against OUTN-VPR 3.40 fF (3.00 fF" in r.stdout
    r = run(os.path.join(CASES, "layout_sym_junction.spice"))
    assert "worst junction area: X1/X2 7.000/7.300 um2 (4.1 %" in r.stdout


@pytest.mark.parametrize("name", ["ok", "junction", "total", "coupling"])
def test_pair_in_either_order_gives_one_verdict(name):
    fwd = sy.check(case(name), PAIRS, PARTNERS)
    rev = sy.check(case(name), [(b, a) for a, b in PAIRS], [(b, a) for a, b in PARTNERS])
    mirror = sy.mirrors(PAIRS, PARTNERS)
    for ((a, b), rows_f, ok_f), ((b2, a2), rows_r, ok_r) in zip(fwd, rev):
        assert (a, b, ok_f) == (a2, b2, ok_r)
        # B's rows name B's nets: the mirror of A's
        got = {(mirror.get(w, w) if w not in ("junction", "total") else w): (va, vb, ok)
               for w, vb, va, _, ok in rows_r}
        assert got == {w: (va, vb, ok) for w, va, vb, _, ok in rows_f}
    r = run(os.path.join(CASES, f"layout_sym_{name}.spice"), [(b, a) for a, b in PAIRS])
    assert r.returncode == (0 if name == "ok" else 1)


def test_missing_file_and_garbled_line_give_no_verdict(tmp_path):
    r = run(tmp_path / "none.spice")
    assert r.returncode == 2 and "symmetry.py:" in r.stderr and r.stdout == ""
    r = run(os.path.join(CASES, "layout_sym_garbled.spice"))
    assert r.returncode == 2 and "6l.0f" in r.stderr and r.stdout == ""


@pytest.mark.parametrize("old, new", [
    ("C9 X2 VSS 61f", "C9 X2 61f"),                                  # a node missing
    ("C9 X2 VSS 61f", "C9 X2 VSS -61f"),                             # negative
    ("C9 X2 VSS 61f", "C9 X2 VSS nan"),
    (" l=4 w=2 mult=3 m=3\nXM4", " l=4 w=2 mult=3 m=2\nXM4"),        # mult and m differ
    ("XM4 X2 X2 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1 ",
     "XM4 X2 X2 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=x "),         # non-numeric parameter
    ("XM4 X2 X2 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1 as=1 ",
     "XM4 X2 X2 VSS VSS sky130_fd_pr__nfet_01v8_lvt "),              # no junction area
    ("XM4 X2 X2 VSS VSS", "XM4 X2 X2 VSS"),                          # a terminal missing
    ("C26 X2 VDD 2f", "R26 X2 VDD 2k"),                              # an element it cannot read
    (".ends", ".ends\nC27 X1 VSS 1f"),                               # after .ends
    (".ends\n", ""),                                                 # no .ends
    ("INP", "INQ"),                                                  # INP not in the extraction
])
def test_garbled_or_incomplete_netlists_are_refused(old, new):
    text = case("ok")
    assert old in text
    with pytest.raises(sy.SymmetryError):
        sy.check(text.replace(old, new, 1 if old != "INP" else -1), PAIRS, PARTNERS)


def test_a_net_in_two_pairs_is_refused():
    with pytest.raises(sy.SymmetryError):
        sy.check(case("ok"), PAIRS + [("X1", "OUTN")], PARTNERS)
    with pytest.raises(sy.SymmetryError):
        sy.check(case("ok"), PAIRS, [("TS", "TS")])


@pytest.mark.parametrize("sch", [os.path.join(ROOT, "cells", "ota1.sch")])
def test_default_pairs_are_nets_of_the_schematic(sch):
    # every net of ota1's pair list is a label of its schematic, each in one pair
    with open(sch) as f:
        labels = set(re.findall(r"\blab=([A-Za-z0-9_]+)", f.read()))
    sy.mirrors(sy.PAIRS, sy.PARTNERS)
    for a, b in sy.PAIRS + sy.PARTNERS:
        assert a in labels and b in labels, (a, b)
