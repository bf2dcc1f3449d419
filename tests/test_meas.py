# ==========================================================================
# test_meas.py: known-answer tests of the measurement code
# ==========================================================================
import math

import numpy as np
import pytest

from meas import bitstream as bsm
from meas import settling as st
from meas.wave import WaveError, crossings, read_table


def ideal_modulator(u, vref=0.9, a1=0.25, a2=0.5, b2=0.25):
    """Delaying-integrator second-order loop ("Architecture and budgets", section "Block diagram"),
    d = 0 in the first cycle."""
    y1 = y2 = 0.0
    out = []
    for k, uk in enumerate(u):
        v = (1.0 if y2 > 0 else -1.0) if k > 0 else -1.0
        out.append(v)
        y1, y2 = y1 + a1 * (uk - v * vref), y2 + a2 * y1 - b2 * v * vref
    return np.array(out)


def test_sinc_known_impulse_and_dc():
    x = np.zeros(20)
    x[8] = 4.0
    y = bsm.sinc_filter(x, 4, order=1)
    assert y.max() == pytest.approx(1.0)  # 4/4: catches a missing or doubled 1/n
    assert np.count_nonzero(y) == 4
    assert bsm.sinc_filter(np.full(50, 0.3), 8, 3) == pytest.approx(np.full(50 - 21, 0.3))
    with pytest.raises(ValueError):
        bsm.sinc_filter(np.ones(5), 4, 3)


def test_track_error_on_ideal_modulator():
    n = 512
    u = 0.45 * np.sin(2 * np.pi * np.arange(n) / 512)
    bits = ideal_modulator(u)
    err, lag = bsm.track_error_pct(bits, u)
    assert lag == 2  # the signal transfer is z^-2
    assert err < 0.3
    # a factor of 2 in the reference, or a swapped sign, must show
    assert bsm.track_error_pct(bits, u, vref=1.8)[0] > 5
    assert bsm.track_error_pct(-bits, u)[0] > 5
    # the error is the rms over the record: a lone offset of 18 mV is 1 % of 1.8 V
    assert bsm.track_error_pct(bits, u - 0.018)[0] == pytest.approx(1.0, abs=0.2)


def test_track_error_on_one_period_of_256_cycles():
    # benches/conv.sp: one period of fs/256 in 256 cycles, the band's edge
    n = 256
    u = 0.45 * np.sin(2 * np.pi * np.arange(n) / 256)
    bits = ideal_modulator(u)
    err, lag = bsm.track_error_pct(bits, u)
    assert lag == 2 and err < 0.3
    assert bsm.track_error_pct(bits, u, vref=1.8)[0] > 5
    assert bsm.track_error_pct(-bits, u)[0] > 5
    assert bsm.track_error_pct(bits, 0.5 * u)[0] > 5  # an input seen at half its size


def test_mean_error():
    bits = np.array([1, 1, 1, -1] * 80, float)  # mean 0.5
    assert bsm.mean_error_pct(bits, 0.45) == pytest.approx(0.0, abs=1e-12)
    assert bsm.mean_error_pct(bits, -0.45) == pytest.approx(50.0)
    assert bsm.mean_error_pct(-bits, 0.45) == pytest.approx(50.0)
    with pytest.raises(ValueError):
        bsm.mean_error_pct(np.array([1.0, 0.0]), 0.0)


def test_sample_bits_at_phi2_rise():
    t = np.linspace(0, 10e-6, 20001)
    T = 500e-9
    p2 = np.where((t % T) > 260e-9, 1.8, 0.0)  # phi2 high in the second half
    pattern = np.where(np.floor(t / T) % 3 == 0, 1.8, 0.0)  # BS 1 every third cycle
    bits, edges = bsm.sample_bits(t, pattern, p2, 1.8, 1e-6, 10)
    assert len(bits) == 10
    assert edges[0] == pytest.approx(2 * T + 260e-9, abs=1e-9)
    expect = [1.0 if (k % 3 == 0) else -1.0 for k in range(2, 12)]
    assert list(bits) == expect
    with pytest.raises(WaveError):
        bsm.sample_bits(t, pattern, p2, 1.8, 1e-6, 100)


def test_headroom_both_rails():
    t = np.linspace(0, 1, 101)
    a = 0.9 + 0.5 * np.sin(2 * np.pi * t)  # 0.4 .. 1.4: 0.4 to the top rail of 1.8
    b = 0.9 - 0.6 * np.sin(2 * np.pi * t)  # 0.3 .. 1.5: 0.3 to either
    assert bsm.headroom_v(t, [a, b], 1.8, 0, 1) == pytest.approx(0.3, abs=1e-3)
    assert bsm.headroom_v(t, [b, a], 1.8, 0, 1) == pytest.approx(0.3, abs=1e-3)
    c = 1.6 + 0 * t  # 0.2 from the top rail only
    assert bsm.headroom_v(t, [a, c], 1.8, 0, 1) == pytest.approx(0.2, abs=1e-9)


# a held record: the step at t = 0 in a phase whose normal end is T_END; the record runs to T_REC
T_END = 237e-9
T_REC = 1e-6


def held(tau=10e-9, step=0.45, tail=0.0, tau_tail=1e-6, t_rec=T_REC, dt=0.01e-9):
    """A step at t = 0, first order with time constant tau, plus a slow tail: `tail` of the step
    still to come with time constant tau_tail; the final value is `step`."""
    t = np.arange(0.0, t_rec + dt / 2, dt)
    return t, step * (1 - (1 - tail) * np.exp(-t / tau) - tail * np.exp(-t / tau_tail))


def old_settle_time(t, v, t0, t_end, tol, tail=10e-9):
    """The measure before W10 (design review): the final value taken at phi2's normal end t_end, and
    settled if v moved by at most half the band over its last 10 ns."""
    keep = (t >= t0) & (t <= t_end)
    tw, vw = t[keep], v[keep]
    vf = float(np.interp(t_end, t, v))
    band = tol * abs(vf - float(np.interp(t0, t, v)))
    if np.ptp(vw[tw >= t_end - tail]) > band / 2:
        return t_end - t0
    k = np.nonzero(np.abs(vw - vf) > band)[0][-1]
    e0, e1 = abs(vw[k] - vf), abs(vw[k + 1] - vf)
    return float(tw[k] + (e0 - band) / (e0 - e1) * (tw[k + 1] - tw[k]) - t0)


def test_settle_first_order():
    tau = 10e-9
    t, v = held(tau)
    ts, err = st.settle_to_final(t, v, 0.0, T_END, 1e-3)
    assert ts == pytest.approx(tau * math.log(1000), rel=0.01)  # 69 ns
    assert abs(err) < 1e-9  # settled long before the phase's normal end
    # a falling step settles the same
    ts2, err2 = st.settle_to_final(t, -v, 0.0, T_END, 1e-3)
    assert ts2 == pytest.approx(ts, rel=1e-6) and err2 == pytest.approx(err, abs=1e-12)
    # 40 ns of time constant: still 0.27 % short at the normal end, 276 ns into the band
    t, v = held(40e-9)
    ts, err = st.settle_to_final(t, v, 0.0, T_END, 1e-3)
    assert ts == pytest.approx(40e-9 * math.log(1000), rel=0.01)
    assert err == pytest.approx(math.exp(-T_END / 40e-9), rel=0.01)


def test_settle_slow_tail_fails_that_the_old_measure_passed():
    # 10 ns of main settling and 0.5 % of the step still to come with 1 us: at the normal end of the
    # phase y1 is 0.40 % short, and over its last 10 ns it moves 0.002 % (the old rule's band/2: 0.05 %)
    t, v = held(10e-9, tail=0.005, tau_tail=1e-6)
    old = old_settle_time(t, v, 0.0, T_END, 1e-3)
    assert old < 100e-9  # passed the 200 ns row
    ts, err = st.settle_to_final(t, v, 0.0, T_END, 1e-3)
    assert ts > 200e-9  # fails it: still moving at the record's end, the whole record
    assert ts == pytest.approx(T_REC, rel=1e-6)
    assert err == pytest.approx(0.005 * (math.exp(-T_END / 1e-6) - math.exp(-T_REC / 1e-6)), rel=0.01)
    # a falling step, the same
    assert st.settle_to_final(t, -v, 0.0, T_END, 1e-3)[0] == pytest.approx(T_REC, rel=1e-6)
    # the same tail with 150 ns: it has died out by the record's end, and leaves the 0.1 % band at
    # 150 ns x ln 5 = 241 ns (the main step's part is below the band's width by then)
    t, v = held(10e-9, tail=0.005, tau_tail=150e-9)
    assert old_settle_time(t, v, 0.0, T_END, 1e-3) < 200e-9
    ts, _ = st.settle_to_final(t, v, 0.0, T_END, 1e-3)
    assert ts == pytest.approx(150e-9 * math.log(5), rel=0.02)


def test_settle_to_final_refuses_bad_windows():
    t, v = held()
    for t0, t_end in ((-1e-9, T_END), (0.0, T_REC), (0.0, 2 * T_REC), (T_END, 0.0)):
        with pytest.raises(ValueError):
            st.settle_to_final(t, v, t0, t_end, 1e-3)
    with pytest.raises(ValueError):
        st.settle_to_final(t, 0 * v, 0.0, T_END, 1e-3)  # no step


def write(tmp_path, text):
    p = tmp_path / "w.dat"
    p.write_text(text)
    return str(p)


def test_read_table_good_and_garbled(tmp_path):
    good = "time v(a) v(b)\n0 0 1\n1e-9 0.5 1\n2e-9 1 1\n3e-9 1.5 1\n"
    tab = read_table(write(tmp_path, good), need=["v(a)"])
    assert tab["v(a)"][2] == 1.0
    assert list(crossings(tab["time"], tab["v(a)"], 0.75)) == pytest.approx([1.5e-9])
    with pytest.raises(WaveError):
        read_table(str(tmp_path / "missing.dat"))
    with pytest.raises(WaveError):
        read_table(write(tmp_path, good.replace("0.5", "x.5")))
    with pytest.raises(WaveError):
        read_table(write(tmp_path, good), need=["v(c)"])
    with pytest.raises(WaveError):
        read_table(write(tmp_path, good.replace("3e-9", "1e-10")))
    with pytest.raises(WaveError):
        read_table(write(tmp_path, "time v(a)\n0 1\n"))
    with pytest.raises(WaveError):
        read_table(write(tmp_path, good.replace("1.5 1", "1.5")))


def synthetic_record(bits, u, T=500e-9, dt=2e-9, vdd=1.8, t_rdy=2e-6, d_late=0.0):
    """A whole-macro record as conv.sp writes it: phi1 in the first half of each cycle, phi2 in the
    second; d changes 60 ns into phi1 (or d_late later); BS = d after RDY."""
    n = len(bits)
    t = np.arange(0, t_rdy + (n + 2) * T, dt)
    ph = t % T
    p1 = np.where((ph > 5e-9) & (ph < 245e-9), vdd, 0.0)
    p2 = np.where((ph > 255e-9) & (ph < 495e-9), vdd, 0.0)
    k = np.floor((t - t_rdy) / T).astype(int)
    dec = (t - t_rdy - k * T) > 60e-9 + d_late
    idx = np.where(dec, k, k - 1)
    valid = (t >= t_rdy) & (idx >= 0) & (idx < n)
    dval = np.zeros_like(t)
    dval[valid] = np.where(np.asarray(bits)[idx[valid]] > 0, vdd, 0.0)
    uu = np.interp(t, t_rdy + np.arange(n) * T + 245e-9, u)
    tab = {"time": t, "v(bs)": dval, "v(rdy)": np.where(t > t_rdy - 100e-9, vdd, 0.0),
           "v(vdd)": np.full_like(t, vdd), "v(inp_s)": 0.85 + uu / 2, "v(inn_s)": 0.85 - uu / 2,
           "v(xdut.p1)": p1, "v(xdut.p2)": p2, "v(xdut.d)": dval,
           "v(xdut.dp2)": np.where(dval > 0.9, p2, 0.0), "v(xdut.np2)": np.where(dval > 0.9, 0.0, p2)}
    for nm in ("y1p", "y1n", "y2p", "y2n"):
        tab[f"v(xdut.{nm})"] = np.full_like(t, 0.85)
    return tab


def test_read_run_recovers_bits_and_input():
    n = 64
    u = 0.45 * np.sin(2 * np.pi * np.arange(n) / 64)
    bits = ideal_modulator(u)
    run = bsm.read_run(synthetic_record(bits, u), n)
    assert list(run["bits"]) == list(bits)
    assert run["u"] == pytest.approx(u, abs=2e-3)
    assert run["dac_moves"] == 0
    assert run["headroom_v"] == pytest.approx(0.85)
    # d that changes 250 ns late lands inside phi2: every change is counted
    late = bsm.read_run(synthetic_record(bits, u, d_late=250e-9), n - 2)
    assert late["dac_moves"] > 5
    tab = synthetic_record(bits, u)
    tab["v(rdy)"] = np.zeros_like(tab["time"])
    with pytest.raises(WaveError):
        bsm.read_run(tab, n)


def test_wake_settle_picks_the_last_exit():
    from meas import wake
    ts = np.arange(24) * 500e-9
    flat = np.full(24, 0.85)
    late = flat.copy()
    late[:15] = 0.85 + 0.02  # out of the 10 mV band until sample 14
    early = flat.copy()
    early[:3] = 0.5
    s1 = wake.settle_after(ts, {"cm1": late, "cm2": early, "vbp": np.full(24, 1.2)}, 0.0)
    s2 = wake.settle_after(ts, {"cm1": early, "cm2": late, "vbp": np.full(24, 1.2)}, 0.0)
    assert s1 == pytest.approx(15 * 500e-9) and s2 == pytest.approx(15 * 500e-9)
    # 0.2 mV on VBP is inside its 0.3 mV band; 0.5 mV is not
    vbp = np.full(24, 1.2)
    vbp[:6] += 0.2e-3
    assert wake.settle_after(ts, {"vbp": vbp}, 0.0) == 0.0
    vbp[:6] += 0.3e-3
    assert wake.settle_after(ts, {"vbp": vbp}, 0.0) == pytest.approx(6 * 500e-9)
    # still moving at the end: not settled
    drift = flat.copy()
    drift[-2] = 0.9
    assert wake.settle_after(ts, {"cm1": drift}, 0.0) is None






def test_settle_step_taken_before_a_kick():
    tau = 10e-9
    t = np.arange(-50e-9, T_REC, 0.01e-9)
    v = np.where(t < 0, 0.0, 0.45 * (1 - np.exp(-t / tau)) - 0.5 * np.exp(-t / 2e-9))
    # the kick at t = 0 makes v(0) = -0.5; the step is still 0.45 from the value before it
    ts, _ = st.settle_to_final(t, v, 0.0, T_END, 1e-3, before=2e-9)
    assert ts == pytest.approx(tau * math.log(1000), rel=0.02)


def quiet_wake_record():
    """A wake record with everything settled: PD high throughout, RDY low, CLK rising at 0.25 + 0.5 k us."""
    t = np.arange(0, 14e-6, 2e-9)
    flat = {"v(vdd)": 1.8, "v(pd)": 1.8, "v(rdy)": 0.0, "v(xdut.vbp)": 1.2, "v(xdut.y1p)": 0.85,
            "v(xdut.y1n)": 0.85, "v(xdut.y2p)": 0.85, "v(xdut.y2n)": 0.85}
    tab = {k: v + 0 * t for k, v in flat.items()}
    tab.update(time=t, **{"v(clk)": np.where((t % 500e-9) > 250e-9, 1.8, 0.0)})
    return t, tab


def test_wake_refuses_a_record_without_a_release(tmp_path):
    from meas import wake
    t, tab = quiet_wake_record()
    with pytest.raises(WaveError):
        wake.analyse(tab)  # PD never falls
    tab["v(pd)"] = np.where(t < 1e-6, 1.8, 0.0)
    with pytest.raises(WaveError):
        wake.analyse(tab)  # RDY never rises
    tab["v(rdy)"] = np.where(t > 9e-6, 1.8, 0.0)
    s, r = wake.analyse(tab)
    assert s == pytest.approx(0.0, abs=600e-9) and r == pytest.approx(8e-6, abs=10e-9)


def test_wake_refuses_a_wrong_count():
    from meas import wake
    t, tab = quiet_wake_record()
    tab["v(pd)"] = np.where(t < 1e-6, 1.8, 0.0)
    # the 16th edge after PD's fall at 1 us is at 8.75 us: RDY 2 ns later is right
    tab["v(rdy)"] = np.where(t > 8.752e-6, 1.8, 0.0)
    s, r = wake.analyse(tab)
    assert r == pytest.approx(7.752e-6, abs=3e-9)
    # the 4th edge (as a counter that lost its reset) and the 17th are refused
    for t_rdy in (2.252e-6, 9.252e-6):
        tab["v(rdy)"] = np.where(t > t_rdy, 1.8, 0.0)
        with pytest.raises(WaveError):
            wake.analyse(tab)
    # RDY that falls again while PD is low is refused
    tab["v(rdy)"] = np.where((t > 8.752e-6) & (t < 10e-6), 1.8, 0.0)
    with pytest.raises(WaveError):
        wake.analyse(tab)
