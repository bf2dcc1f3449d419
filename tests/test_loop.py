# ==========================================================================
# test_loop.py: tests of the loop-gain code and stab post script
# ==========================================================================
import os
import subprocess
import sys

import numpy as np
import pytest

from meas import loop, stab
from meas.wave import WaveError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
F = np.logspace(3, 9, 121)  # the deck's sweep: 1 kHz to 1 GHz, 20 points a decade


def two_pole(f, a0=1e4, f1=1e3, f2=20e6, f3=None):
    s = 1j * np.asarray(f) / f1
    t = a0 / ((1 + s) * (1 + 1j * np.asarray(f) / f2))
    if f3:
        t = t / (1 + 1j * np.asarray(f) / f3)
    return t


def exact_margin(tf, lo=1e5, hi=1e9):
    """Crossover by bisection on |T| = 1, and 180 + phase there (the answer the grid must give)."""
    for _ in range(200):
        mid = np.sqrt(lo * hi)
        if abs(tf(mid)) > 1:
            lo = mid
        else:
            hi = mid
    return 180 + np.degrees(np.angle(tf(lo))), lo


def tian_runs(amp, zo, zin):
    """Tian's two runs on a loop whose driving side is V_A = -amp V_B - zo i and whose load side is
    V_B = zin (i + i_inj); the 0 V source has + at B (the probe node x) and i(V) flows from B to A.
    The true return ratio is amp zin / (zin + zo)."""
    def solve(vi, ii):
        out = []
        for a, o, z in zip(amp, zo, zin):
            m = np.array([[1, a, o], [0, 1, -z], [-1, 1, 0]], complex)
            va, vb, i = np.linalg.solve(m, np.array([0, z * ii, vi], complex))
            out.append((vb, -i))
        return np.array(out).T
    v1, i1 = solve(1, 0)
    v2, i2 = solve(0, 1)
    return v1, i1, v2, i2


def test_tian_gives_the_return_ratio_and_catches_a_swapped_current():
    w = 2 * np.pi * F
    amp = 3e3 / (1 + 1j * F / 2e3) / (1 + 1j * F / 50e6)
    zo = 2e3 / (1 + 1j * w * 2e3 * 1e-12)
    zin = 1 / (1j * w * 10e-12)
    true = amp * zin / (zin + zo)
    v1, i1, v2, i2 = tian_runs(amp, zo, zin)
    assert loop.tian(v1, i1, v2, i2) == pytest.approx(true, rel=1e-6)
    # the current read with the other sign is a different loop: a swapped probe must show
    assert not np.allclose(loop.tian(v1, -i1, v2, -i2), true, rtol=0.1)


def cmfb_y(f, gm=300e-6, ga=2e-6, ca=1.5e-12, cs=0.4e-12, cb=1.2e-12):
    """Nodal admittances of a CMFB: output A (conductance ga, capacitance ca), control node B
    (capacitance cb), sense capacitor cs between them, a PMOS of gm from B into A."""
    w = 2 * np.pi * np.asarray(f)
    y11 = ga + 1j * w * (ca + cs)
    y12 = gm - 1j * w * cs
    y21 = -1j * w * cs + 0 * w
    y22 = 1j * w * (cs + cb)
    return y11, y12, y21, y22


def responses(y11, y12, y21, y22):
    """Node voltages for a unit current into A (run a), then into B (run b)."""
    det = y11 * y22 - y12 * y21
    z11, z12, z21, z22 = y22 / det, -y12 / det, -y21 / det, y11 / det
    return z11, z21, z12, z22  # va_a, vb_a, va_b, vb_b


def test_two_node_loop_gain_and_its_margin():
    y = cmfb_y(F)
    t = loop.two_node(*responses(*y))
    assert t == pytest.approx(-y[1] * y[2] / (y[0] * y[3]), rel=1e-9)
    # at low frequency: gm / ga times the capacitive divider, positive (negative feedback)
    assert t[0].real == pytest.approx(300e-6 / 2e-6 * 0.4 / 1.6, rel=0.01)
    pm, fc = loop.phase_margin(F, t)
    assert 80 < pm < 100 and 5e6 < fc < 20e6  # one pole at A: about 90 deg
    # a PMOS wired the other way (positive feedback) gives no margin at all
    with pytest.raises(WaveError):
        loop.phase_margin(F, loop.two_node(*responses(*cmfb_y(F, gm=-300e-6))))
    # a dead CMFB (no gm) leaves only the capacitors: no crossover, no figure
    with pytest.raises(WaveError):
        loop.phase_margin(F, loop.two_node(*responses(*cmfb_y(F, gm=0.0))))
    with pytest.raises(WaveError):
        loop.two_node(np.zeros(3), np.ones(3), np.ones(3), np.ones(3))


def test_phase_margin_known_answers():
    for f2, f3 in ((20e6, None), (12e6, None), (30e6, 40e6)):
        want, fc = exact_margin(lambda f: two_pole(f, f2=f2, f3=f3))
        pm, got_fc = loop.phase_margin(F, two_pole(F, f2=f2, f3=f3))
        assert pm == pytest.approx(want, abs=0.5)
        assert got_fc == pytest.approx(fc, rel=0.02)
    # 20 MHz second pole and 10 MHz crossover: about 66 deg (a factor of 2 in f2 moves it by 18 deg)
    assert loop.phase_margin(F, two_pole(F))[0] == pytest.approx(65.9, abs=0.5)


def test_phase_margin_refuses_what_it_cannot_read():
    with pytest.raises(WaveError):
        loop.phase_margin(F, two_pole(F, a0=0.5))          # never above 1
    with pytest.raises(WaveError):
        loop.phase_margin(F[:60], two_pole(F[:60]))        # still above 1 at the last point
    with pytest.raises(WaveError):
        loop.phase_margin(F, -two_pole(F))                 # positive feedback
    with pytest.raises(WaveError):
        loop.phase_margin(F[::-1], two_pole(F[::-1]))      # frequency going down
    bad = two_pole(F)
    bad[50] = np.nan
    with pytest.raises(WaveError):
        loop.phase_margin(F, bad)


def notched(f, a0, fn, f2):
    """A two-pole loop with a notch (complex zeros of Q 20, poles of Q 0.5) at fn: |T| dips under 1
    there and comes back, so it crosses 1 three times."""
    s = 1j * np.asarray(f) / fn
    return two_pole(f, a0=a0, f2=f2) * (s * s + s / 20 + 1) / (s * s + s / 0.5 + 1)


def crossing_margins(tf):
    """180 + phase at every crossing of |T| = 1, each found by bisection (phase unwrapped on a grid
    50 times finer than the deck's)."""
    f = np.logspace(3, 9, 6001)
    t = tf(f)
    lm = np.log(np.abs(t))
    ph = np.degrees(np.unwrap(np.angle(t)))
    out = []
    for i in np.nonzero(np.sign(lm[:-1]) != np.sign(lm[1:]))[0]:
        lo, hi = f[i], f[i + 1]
        for _ in range(100):
            mid = np.sqrt(lo * hi)
            if (abs(tf(mid)) > 1) == (lm[i] > 0):
                lo = mid
            else:
                hi = mid
        d = np.degrees(np.angle(tf(lo))) - ph[i]
        out.append(180 + ph[i] + (d + 180) % 360 - 180)
    return out


def test_phase_margin_takes_the_worst_crossing_in_either_order():
    firsts = []
    for fn, f2 in ((3e5, 3e6), (3e5, 20e6)):
        tf = lambda f: notched(f, 1e4, fn, f2)  # noqa: E731
        want = crossing_margins(tf)
        assert len(want) == 3
        firsts.append(int(np.argmin(want)))
        fine = np.logspace(3, 9, 6001)
        assert loop.phase_margin(fine, tf(fine))[0] == pytest.approx(min(want), abs=0.2)
    # the worst crossing is the last one with a 3 MHz second pole (37 against 52 deg) and the
    # notch's first one with 20 MHz (57 against 69 deg)
    assert firsts[0] != firsts[1]


def write_ac(path, f, c1, c2):
    with open(path, "w") as fh:
        fh.write(" frequency vr vi ir ii\n")
        for row in zip(f, c1.real, c1.imag, c2.real, c2.imag):
            fh.write(" ".join(f"{x:.12e}" for x in row) + "\n")


def tran_record(path, back=True, kick=0.1):
    """stab-tran.dat: phi2 ends every 500 ns at 492 ns; each output CM 4 mV over VCM, kicked by
    `kick` V at T_KICK and decaying with 300 ns (back) or staying (a dead CMFB)."""
    t = np.arange(0, 9.5e-6, 1e-9)
    p2e = np.where(((t % 500e-9) > 255e-9) & ((t % 500e-9) < 492e-9), 1.8, 0.0)
    dt = t - stab.T_KICK
    k = np.where(dt > 0, kick * (np.exp(-dt / 300e-9) if back else 1.0), 0.0)
    cm = 0.854 + k
    cols = {"v(op1)": cm + 0.01, "v(on1)": cm - 0.01, "v(op2)": cm + 0.01, "v(on2)": cm - 0.01,
            "v(vcm)": 0.85 + 0 * t, "v(p2e)": p2e, "v(vdd)": 1.8 + 0 * t}
    with open(path, "w") as fh:
        fh.write("time " + " ".join(cols) + "\n")
        for i in range(t.size):
            fh.write(f"{t[i]:.9e} " + " ".join(f"{c[i]:.9e}" for c in cols.values()) + "\n")


def stab_folder(d, low=None):
    """Every record of the stab deck; the loop named by `low` (kind, ota, tag, phase) gets a 12 MHz
    second pole, every other loop 40 MHz."""
    w = 2 * np.pi * F
    for k in stab.OTAS:
        for tag in stab.TAGS:
            for n in stab.PHASES:
                f2 = 12e6 if low == ("dm", k, tag, n) else 40e6
                amp = two_pole(F, a0=3e3, f1=3e3, f2=f2)
                v1, i1, v2, i2 = tian_runs(amp, 1e3 + 0 * w, 1 / (1j * w * 10e-12))
                write_ac(os.path.join(d, f"stab-dm{k}-{tag}-ph{n}-v.dat"), F, v1, i1)
                write_ac(os.path.join(d, f"stab-dm{k}-{tag}-ph{n}-i.dat"), F, v2, i2)
                ca = 6e-12 if low == ("cm", k, tag, n) else 1.5e-12
                y = list(cmfb_y(F, ca=ca))
                if low == ("cm", k, tag, n):  # a second pole at the control node's resistance
                    y[3] = y[3] + 0 * w
                va_a, vb_a, va_b, vb_b = responses(*y)
                write_ac(os.path.join(d, f"stab-cm{k}-{tag}-ph{n}-o.dat"), F, va_a, vb_a)
                write_ac(os.path.join(d, f"stab-cm{k}-{tag}-ph{n}-c.dat"), F, va_b, vb_b)
    tran_record(os.path.join(d, "stab-tran.dat"))


def figures(out):
    return {ln.split(" = ")[0]: float(ln.split(" = ")[1]) for ln in out.splitlines() if " = " in ln}


def run_stab(d):
    return subprocess.run([sys.executable, "-m", "meas.stab", d], cwd=ROOT, capture_output=True, text=True)


def test_stab_worst_is_the_least_in_either_order(tmp_path):
    base = tmp_path / "a"
    base.mkdir()
    stab_folder(str(base))
    all_same = figures(run_stab(str(base)).stdout)
    for low in (("dm", 1, "0", 2), ("dm", 2, "0", 1)):
        d = tmp_path / f"{low[1]}"
        d.mkdir()
        stab_folder(str(d), low=low)
        r = run_stab(str(d))
        assert r.returncode == 0, r.stderr
        fig = figures(r.stdout)
        name = f"pm_dm_int{low[1]}_{low[2]}_ph{low[3]}"
        assert fig[name] < all_same[name] - 10
        assert fig["pm_dm_deg"] == pytest.approx(fig[name])
        assert fig["pm_dm_trim_deg"] == pytest.approx(all_same["pm_dm_trim_deg"])
    # a low margin at code -127 reaches the trim figure, not the code-0 one
    d = tmp_path / "trim"
    d.mkdir()
    stab_folder(str(d), low=("dm", 1, "m127", 1))
    fig = figures(run_stab(str(d)).stdout)
    assert fig["pm_dm_trim_deg"] == pytest.approx(fig["pm_dm_int1_m127_ph1"])
    assert fig["pm_dm_deg"] == pytest.approx(all_same["pm_dm_deg"])


def test_stab_kick_must_be_seen_and_come_back(tmp_path):
    p = str(tmp_path / "t.dat")
    tran_record(p)
    from meas.wave import read_table
    tab = read_table(p)
    seen, back = stab.kick(tab["time"], (tab["v(op1)"] + tab["v(on1)"]) / 2, tab["v(vcm)"],
                           tab["v(p2e)"], 1.8)
    assert seen == pytest.approx(0.1, abs=2e-3)
    # judged at the 10th phi2 end after the kick (6.992 us): 4 mV + 0.1 exp(-2.942 us / 300 ns)
    assert back == pytest.approx(0.004 + 0.1 * np.exp(-2.942e-6 / 300e-9), abs=2e-4)
    for kw in ({"back": False}, {"kick": 0.01}):
        d = tmp_path / ("dead" if "back" in kw else "small")
        d.mkdir()
        stab_folder(str(d))
        tran_record(str(d / "stab-tran.dat"), **kw)
        r = run_stab(str(d))
        assert r.returncode != 0 and "pm_dm_deg" not in r.stdout


def test_stab_missing_or_garbled_record_exits_non_zero(tmp_path):
    stab_folder(str(tmp_path))
    os.remove(tmp_path / "stab-cm2-p127-ph1-c.dat")
    r = run_stab(str(tmp_path))
    assert r.returncode != 0 and "pm_cm_deg" not in r.stdout
    stab_folder(str(tmp_path))
    p = tmp_path / "stab-dm1-0-ph2-i.dat"
    p.write_text(p.read_text().replace("e+06", "e+0x", 1))
    r = run_stab(str(tmp_path))
    assert r.returncode != 0 and "pm_dm_deg" not in r.stdout
    # no folder named and no SIGNOFF_DIR: never the working folder
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    r = subprocess.run([sys.executable, "-m", "meas.stab"], cwd=str(tmp_path), env=env,
                       capture_output=True, text=True)
    assert r.returncode != 0
