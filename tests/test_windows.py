# ==========================================================================
# test_windows.py: tests of phase windows, settle step, records
# ==========================================================================
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from meas import settle
from meas.phases import windows
from meas.wave import WaveError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
T = 500e-9
T_RDY = 1.9e-6
TAU = 10e-9


def clock(t, hi, t_hold=None):
    """Phase columns: phi1 (P1) from 5 to 245 ns of each cycle, P1E falling at 242 ns, phi2 (P2) from
    255 to 495 ns, P2E falling at 492 ns; from t_hold on (inside a phi2) the clock stops in phi2."""
    ph = t % T
    cols = {"p1": (ph > 5e-9) & (ph < 245e-9), "p1e": (ph > 5e-9) & (ph < 242e-9),
            "p2": (ph > 255e-9) & (ph < 495e-9), "p2e": (ph > 255e-9) & (ph < 492e-9)}
    if t_hold is not None:
        late = t >= t_hold
        for k in cols:
            cols[k] = np.where(late, k.startswith("p2"), cols[k])
    return {k: np.where(v, hi, 0.0) for k, v in cols.items()}


def step_y1(t, t0, step, tail=0.0, tau_tail=1e-6):
    """y1: a first-order step of 10 ns from t0, with `tail` of it still to come with tau_tail."""
    x = np.maximum(t - t0, 0.0)
    return np.where(t > t0, step * (1 - (1 - tail) * np.exp(-x / TAU) - tail * np.exp(-x / tau_tail)), 0.0)


def phase_record(step_cycle=2, step=-0.45, dt=0.2e-9, hold_cycle=2, tail=0.0, t_rec=None):
    """A whole-macro record as settle.sp writes it: RDY rises at 1.9 us; y1 steps by `step` (first
    order, 10 ns) from the rise of phi2 number step_cycle after RDY; the clock stops in phi2 number
    hold_cycle 100 ns after its rise (None: it runs on) and the record ends 2 cycles after that rise
    (or at t_rec)."""
    hc = 2 if hold_cycle is None else hold_cycle
    t_rise = 2e-6 + (hc - 1) * T + 255e-9
    tend = t_rise + 2 * T if t_rec is None else t_rec
    t = np.arange(0, tend + dt / 2, dt)
    hi = 1.8
    tab = {"time": t, "v(vdd)": hi + 0 * t, "v(rdy)": np.where(t > T_RDY, hi, 0.0)}
    tab.update({f"v(xdut.{k})": v for k, v in
                clock(t, hi, None if hold_cycle is None else t_rise + 100e-9).items()})
    t0 = 2e-6 + (step_cycle - 1) * T + 255e-9  # phi2 number step_cycle after RDY rises here
    y1 = step_y1(t, t0, step, tail)
    tab["v(xdut.y1p)"] = 0.85 + y1 / 2
    tab["v(xdut.y1n)"] = 0.85 - y1 / 2
    return tab


def test_windows_count_from_rdy():
    _, win = windows(phase_record(hold_cycle=None, t_rec=4e-6), 1.8, 3)
    # cycle 1 is the first pulse after RDY's rise at 1.9 us: phi1 at 2.005 us, phi2 at 2.255 us
    assert win["phi1"][0] == pytest.approx((2.005e-6, 2.242e-6), abs=0.3e-9)
    assert win["phi2"][0] == pytest.approx((2.255e-6, 2.492e-6), abs=0.3e-9)
    assert win["phi2"][2] == pytest.approx((3.255e-6, 3.492e-6), abs=0.3e-9)
    assert len(win["phi2"]) == 3 and len(win["phi1"]) == 3
    with pytest.raises(WaveError):
        windows(phase_record(hold_cycle=None, t_rec=4e-6), 1.8, 5)  # four cycles after RDY
    tab = phase_record(hold_cycle=None, t_rec=4e-6)
    tab["v(rdy)"] = 0 * tab["time"]
    with pytest.raises(WaveError):
        windows(tab, 1.8, 2)
    tab = phase_record(hold_cycle=None, t_rec=4e-6)
    tab["v(xdut.p2e)"] = np.where(tab["time"] > 2.3e-6, 1.8, tab["v(xdut.p2e)"])
    with pytest.raises(WaveError):
        windows(tab, 1.8, 2)  # P2E stays high after cycle 1's phi2: no early fall


def test_settle_reads_the_second_phi2_and_its_sign():
    step, ts, err = settle.analyse(phase_record())
    assert step == pytest.approx(-0.45, abs=1e-4)
    assert ts == pytest.approx(TAU * math.log(1000), rel=0.02)  # 69 ns, not the window's 237 ns
    assert abs(err) < 1e-6
    # the same step one cycle early or late is not the one the row names (the clock stopped in
    # that step's phi2)
    for c in (1, 3):
        with pytest.raises(WaveError):
            settle.analyse(phase_record(step_cycle=c, hold_cycle=c))
    # a step of the wrong sign, or twice the size, is refused
    for s in (0.45, -0.9):
        with pytest.raises(WaveError):
            settle.analyse(phase_record(step=s))


def test_settle_needs_the_held_phase():
    # the clock ran on (the deck before W10): no final value
    with pytest.raises(WaveError, match="not held"):
        settle.analyse(phase_record(hold_cycle=None, t_rec=4e-6))
    # held, but only 300 ns past the phase's normal end
    with pytest.raises(WaveError, match="held"):
        settle.analyse(phase_record(t_rec=2.755e-6 + 237e-9 + 300e-9))


def test_settle_slow_tail_fails_the_row():
    # 0.5 % of the step still to come with 1 us: 0.4 % short at phi2's normal end, which the measure
    # before W10 passed at 69 ns; held, the record's end is not final and the whole phase is the figure
    step, ts, err = settle.analyse(phase_record(tail=0.005))
    assert step == pytest.approx(-0.45, abs=1e-3)
    assert ts > 200e-9 and ts == pytest.approx(2 * T, rel=0.01)
    assert err == pytest.approx(0.005 * (math.exp(-237e-9 / 1e-6) - math.exp(-2 * T / 1e-6)), rel=0.02)


def write_record(path, tab):
    names = list(tab)
    with open(path, "w") as fh:
        fh.write(" ".join(["time"] + [n for n in names if n != "time"]) + "\n")
        for i in range(0, tab["time"].size, 5):
            fh.write(" ".join(f"{tab[n][i]:.9e}" for n in ["time"] + [n for n in names if n != "time"]) + "\n")


def run_post(module, args, cwd=ROOT, env=None):
    return subprocess.run([sys.executable, "-m", module] + args, cwd=cwd, env=env,
                          capture_output=True, text=True)


def test_settle_post_script_on_a_record_and_on_bad_ones(tmp_path):
    good = tmp_path / "settle.dat"
    write_record(str(good), phase_record())
    r = run_post("meas.settle", [str(good)])
    assert r.returncode == 0, r.stderr
    assert "settle_ns = " in r.stdout and "step_v = -0.45" in r.stdout
    r = run_post("meas.settle", [str(tmp_path / "none.dat")])
    assert r.returncode != 0 and "settle_ns" not in r.stdout
    bad = tmp_path / "bad.dat"
    bad.write_text(good.read_text().replace("e-07", "e-0?", 1))
    r = run_post("meas.settle", [str(bad)])
    assert r.returncode != 0 and "settle_ns" not in r.stdout


def test_wake_does_not_read_the_working_folder(tmp_path):
    # a folder with nothing in it given by name fails; with no name and no SIGNOFF_DIR it fails
    # too, even run from a folder that holds wake records
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    env["PYTHONPATH"] = ROOT
    r = run_post("meas.wake", [str(tmp_path)], env=env)
    assert r.returncode != 0 and "settle_us" not in r.stdout
    for name in ("a0", "a127", "am127", "b", "c0", "c1"):
        (tmp_path / f"wake_{name}.dat").write_text("time v(rdy)\n0 0\n1 0\n2 0\n3 0\n")
    r = run_post("meas.wake", [], cwd=str(tmp_path), env=env)
    assert r.returncode != 0 and "SIGNOFF_DIR" in r.stderr


def short_deck_record(step_cycle=2, step=-0.45, dt=0.2e-9, hold=True, tail=0.0, tau=TAU):
    """A record as settle_trim.sp writes it: the bench clocks from t = 0 (no RDY), phase columns
    without the xdut. prefix, y1 on v(op1) - v(on1); the step (first order, tau) in phi2 number
    step_cycle from t = 0, where the clock stops 145 ns after phi2's rise; the record ends at 1.75 us
    (1.05 us without the hold)."""
    t0 = (step_cycle - 1) * T + 255e-9
    t = np.arange(0, (1.75e-6 if hold else 1.05e-6) + dt / 2, dt)
    hi = 1.8
    tab = {"time": t, "v(vdd)": hi + 0 * t}
    tab.update({f"v({k})": v for k, v in clock(t, hi, t0 + 145e-9 if hold else None).items()})
    x = np.maximum(t - t0, 0.0)
    y1 = np.where(t > t0, step * (1 - (1 - tail) * np.exp(-x / tau) - tail * np.exp(-x / 1e-6)), 0.0)
    tab["v(op1)"] = 0.85 + y1 / 2
    tab["v(on1)"] = 0.85 - y1 / 2
    return tab


def test_windows_count_from_t_from_without_rdy():
    tab = short_deck_record(hold=False)
    t_rdy, win = windows(tab, 1.8, 2, prefix="", t_from=0.0)
    assert t_rdy == 0.0
    assert win["phi2"][0] == pytest.approx((0.255e-6, 0.492e-6), abs=0.3e-9)
    assert win["phi2"][1] == pytest.approx((0.755e-6, 0.992e-6), abs=0.3e-9)
    assert win["phi1"][1] == pytest.approx((0.505e-6, 0.742e-6), abs=0.3e-9)
    # counted from a later time, cycle 1 is the next pulse
    _, win = windows(tab, 1.8, 1, prefix="", t_from=0.3e-6)
    assert win["phi2"][0] == pytest.approx((0.755e-6, 0.992e-6), abs=0.3e-9)
    with pytest.raises(WaveError):
        windows(tab, 1.8, 3, prefix="", t_from=0.0)  # two phi2 pulses in 1.05 us


def test_settle_trim_post_script_known_answer_and_worst_in_either_order(tmp_path):
    fast = short_deck_record()
    slow = short_deck_record(tau=2 * TAU)
    for first, second in ((fast, slow), (slow, fast)):
        write_record(str(tmp_path / "settle-p127.dat"), first)
        write_record(str(tmp_path / "settle-m127.dat"), second)
        r = run_post("meas.settle_trim", [str(tmp_path)])
        assert r.returncode == 0, r.stderr
        fig = dict(line.split(" = ") for line in r.stdout.strip().splitlines())
        assert float(fig["step_p127_v"]) == pytest.approx(-0.45, abs=2e-3)
        # the later of 69 ns and 138 ns, whichever record holds it
        assert float(fig["settle_trim_ns"]) == pytest.approx(2 * TAU * math.log(1000) * 1e9, rel=0.03)
    # a slow tail in either record fails the row: the held phase is still moving at its end
    for tags in (("p127", "m127"), ("m127", "p127")):
        write_record(str(tmp_path / f"settle-{tags[0]}.dat"), short_deck_record(tail=0.005))
        write_record(str(tmp_path / f"settle-{tags[1]}.dat"), fast)
        r = run_post("meas.settle_trim", [str(tmp_path)])
        assert r.returncode == 0, r.stderr
        fig = dict(line.split(" = ") for line in r.stdout.strip().splitlines() if " = " in line)
        assert float(fig["settle_trim_ns"]) > 200
    # a step of the wrong sign fails; a record without the held phase fails; a missing or garbled
    # record fails; none prints a figure
    write_record(str(tmp_path / "settle-p127.dat"), fast)
    write_record(str(tmp_path / "settle-m127.dat"), short_deck_record(step=0.45))
    r = run_post("meas.settle_trim", [str(tmp_path)])
    assert r.returncode != 0 and " = " not in r.stdout
    write_record(str(tmp_path / "settle-m127.dat"), short_deck_record(hold=False))
    r = run_post("meas.settle_trim", [str(tmp_path)])
    assert r.returncode != 0 and " = " not in r.stdout
    (tmp_path / "settle-m127.dat").unlink()
    r = run_post("meas.settle_trim", [str(tmp_path)])
    assert r.returncode != 0 and " = " not in r.stdout
    write_record(str(tmp_path / "settle-m127.dat"), fast)
    good = (tmp_path / "settle-m127.dat").read_text()
    (tmp_path / "settle-m127.dat").write_text(good.replace("e-07", "e-0?", 1))
    r = run_post("meas.settle_trim", [str(tmp_path)])
    assert r.returncode != 0 and " = " not in r.stdout


@pytest.mark.parametrize("module,name", [("meas.conv", "conv.dat"), ("meas.dc", "dc.dat"),
                                         ("meas.settle", "settle.dat")])
def test_run_post_scripts_fail_on_missing_or_garbled_records(tmp_path, module, name):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    env["PYTHONPATH"] = ROOT
    r = run_post(module, [], cwd=str(tmp_path), env=env)  # no record named, no SIGNOFF_DIR
    assert r.returncode != 0 and " = " not in r.stdout
    env["SIGNOFF_DIR"] = str(tmp_path)
    r = run_post(module, [], env=env)  # SIGNOFF_DIR without the record
    assert r.returncode != 0 and " = " not in r.stdout
    (tmp_path / name).write_text("time v(bs) v(rdy)\n0 0 0\n1e-9 nan 0\n")  # columns missing
    r = run_post(module, [], env=env)
    assert r.returncode != 0 and " = " not in r.stdout
