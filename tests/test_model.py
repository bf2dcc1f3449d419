# ==========================================================================
# tests/test_model.py: known answers of the loop, its noise and its readers
# ==========================================================================
import math
import os

import numpy as np
import pytest

from model import blocks, loop, netlist
from meas.wave import WaveError, emit
from model.bench import run_model
from model.params import Params

CASE = os.path.join(os.path.dirname(__file__), "cases", "model_scnet.spice")
K    = 1.380649e-23


# ---- the ideal loop ----
def test_nominal_is_the_designed_loop():
    p = Params.nominal()
    assert (p.a1, p.b1, p.a2, p.b2) == (0.25, 0.25, 0.5, 0.25)
    assert p.ideal() and not p.ktc


@pytest.mark.parametrize("u", [0.45, -0.45, 0.2])
def test_dc_mean_tracks_input(u):
    b = loop.simulate(np.full(320, u), Params.nominal())
    assert b.dtype == np.int8 and set(np.unique(b)) <= {0, 1}
    assert np.mean(2.0 * b - 1.0) == pytest.approx(u / 0.9, abs=0.02)


def test_first_bit_is_d0():
    assert loop.simulate(np.full(8, 0.45))[0] == 0


def test_refuses_garbled_input():
    with pytest.raises(ValueError):
        loop.simulate(np.array([0.1, np.nan]))
    with pytest.raises(ValueError):
        loop.simulate(np.zeros((2, 2)))
    with pytest.raises(ValueError):
        loop.simulate(np.array([]))


def test_ideal_sine_sndr():
    res, y1, y2 = run_model(Params.nominal())
    assert res["sig_dbfs"] == pytest.approx(-6.02, abs=0.05)
    assert 82.0 < res["sndr_db"] < 89.0
    assert 0.5 < y1 < 0.72 and 0.3 < y2 < 0.6


def test_quiet_drops_noise_only():
    p = Params.nominal().replace(ktc=True, vn_th_1=1e-8, vn_kf_2=1e-12, a0_1=1e3).quiet()
    assert not p.ktc and p.vn_th_1 == 0.0 and p.vn_kf_2 == 0.0 and p.a0_1 == 1e3


# ---- finite gain: the first step against the charge balance ----
def test_finite_gain_step():
    p = Params.nominal().replace(a0_1=100.0)
    tr = {}
    loop.simulate(np.full(3, 0.1), p, trace=tr)
    assert tr["y1"][1] == pytest.approx((0.25 * 0.1 + 0.25 * 0.9) / (1 + 1.25 / 100), rel=1e-12)


def test_output_clips_at_swing():
    tr = {}
    loop.simulate(np.full(40, 0.85), Params.nominal().replace(swing_1=0.3, swing_2=0.2), trace=tr)
    assert np.max(np.abs(tr["y1"])) == pytest.approx(0.3) and np.max(np.abs(tr["y2"])) <= 0.2


def test_swing_picks_smaller_rail_in_both_orders():
    t, d = ramp_record(8e6, 5e6)
    assert blocks.swing(np.where(d > 0, d, 0.8 * d)) == pytest.approx(0.96)
    assert blocks.swing(np.where(d > 0, 0.8 * d, d)) == pytest.approx(0.96)
    with pytest.raises(blocks.BlockError):
        blocks.swing(np.minimum(d, 0.5))


# ---- settling: linear, slew then linear, slew to the end ----
def test_settle_linear():
    assert loop.settle_error(0.1, 10e-9, math.inf, 50e-9) == pytest.approx(0.1 * math.exp(-5), rel=1e-12)
    assert loop.settle_error(-0.1, 10e-9, math.inf, 50e-9) == pytest.approx(-0.1 * math.exp(-5), rel=1e-12)


def test_settle_slew_then_linear():
    # 0.5 V at 10 V/us, tau 10 ns: slews 40 ns, 0.1 V left, then 60 ns of exponential
    e = loop.settle_error(0.5, 10e-9, 10e6, 100e-9)
    assert e == pytest.approx(0.1 * math.exp(-6), rel=1e-9)
    assert loop.settle_error(-0.5, 10e-9, 10e6, 100e-9) == pytest.approx(-e, rel=1e-12)


def test_settle_slew_unfinished():
    assert loop.settle_error(0.5, 10e-9, 1e6, 100e-9) == pytest.approx(0.4, rel=1e-12)


# ---- kT/C: in band 4kT/(Cs1 OSR), here far above the quantization noise ----
def test_ktc_in_band():
    cs1 = 20e-15
    p = Params.nominal().replace(ktc=True, cs1=cs1, temp_c=85.0)
    res, _, _ = run_model(p, seed=2)
    expect = 4 * K * 358.15 / cs1 / 128
    assert res["pn"] == pytest.approx(expect, rel=0.25)


# ---- 1/f noise: its PSD at 1 kHz ----
def test_flicker_psd():
    kf = 1e-11
    x = loop.flicker(1 << 18, kf, 2e6, np.random.default_rng(8))
    from scipy.signal import welch
    f, s = welch(x, fs=2e6, nperseg=1 << 14)
    sel = (f > 500) & (f < 2000)
    assert np.median(s[sel] * f[sel]) == pytest.approx(kf, rel=0.25)


def test_white_noise_needs_gbw():
    with pytest.raises(ValueError):
        loop.ota_noise(16, 1e-8, 0.0, 0.8, math.inf, 2e6, np.random.default_rng(0))


# ---- capacitors from the netlist ----
def test_loop_caps_from_netlist():
    c = netlist.loop_caps(open(CASE).read())
    assert c["cs1"][0] / c["ci1"][0] == pytest.approx(0.25, rel=1e-12)
    assert c["cs2"][0] / c["ci2"][0] == pytest.approx(0.5, rel=1e-12)
    assert c["cd2"][0] / c["ci2"][0] == pytest.approx(0.25, rel=1e-12)
    assert c["cs1"][0] == pytest.approx(2.0e-12, rel=0.01)
    assert c["cd2"][1] == pytest.approx(0.028 / 11.005, rel=1e-3)


def test_sigma_picks_larger_side_in_both_orders(tmp_path):
    text = open(CASE).read()
    for a, b in (("XCD2P", "XCD2N"), ("XCD2N", "XCD2P")):
        t = text.replace(f"{a} TP DP" if a == "XCD2P" else f"{a} TN DN",
                         (f"{a} TP DP" if a == "XCD2P" else f"{a} TN DN") + " sky130_fd_pr__cap_mim_m3_1 w=5.025 l=11.03 mf=1 m=1 *", 1)
        t = "\n".join(ln.split(" *")[0] if ln.startswith(a) else ln for ln in t.splitlines())
        c = netlist.mim_caps(t, "scnet2")
        assert c[a.lower()[1:]][1] > c[b.lower()[1:]][1]
        assert netlist.loop_caps(t)["cd2"][1] == pytest.approx(0.028 / math.sqrt(5.0 * 11.005), rel=1e-3)


def test_netlist_refusals():
    text = open(CASE).read()
    with pytest.raises(netlist.NetlistError):
        netlist.loop_caps(text.replace("XCD2N TN DN", "XCDXN TN DN"))
    with pytest.raises(netlist.NetlistError):
        netlist.loop_caps(text.replace("w=11.03 l=11.03 mf=1 m=1", "l=11.03 mf=1 m=1"))
    with pytest.raises(netlist.NetlistError):
        netlist.loop_caps(text.replace("mf=4 m=4", "mf=4 m=2"))
    with pytest.raises(netlist.NetlistError):
        netlist.loop_caps(text.replace(".subckt scnet2", ".subckt scnetx"))
    with pytest.raises(netlist.NetlistError):
        netlist.loop_caps(text, cap="nokit")


# ---- block-run readers ----
def single_pole(a0, fp, sign=1.0):
    f = np.logspace(0, 9, 181)
    h = sign * a0 / (1 + 1j * f / fp)
    return f, np.abs(h), np.degrees(np.angle(h))


def test_gain_gbw_known():
    a0, ugf = blocks.gain_gbw(*single_pole(1000.0, 1e4))
    assert a0 == pytest.approx(1000.0, rel=1e-3)
    assert ugf == pytest.approx(1e7, rel=0.01)


def test_gain_negative_and_no_crossing():
    a0, _ = blocks.gain_gbw(*single_pole(1000.0, 1e4, -1.0))
    assert a0 == pytest.approx(-1000.0, rel=1e-3)
    f, m, p = single_pole(1000.0, 1e9)
    with pytest.raises(blocks.BlockError):
        blocks.gain_gbw(f[:100], m[:100], p[:100])


def ramp_record(up_sr, dn_sr):
    t = np.linspace(0, 1.2e-6, 12001)
    d = np.where(t < 20e-9, 0.0, np.minimum((t - 20e-9) * up_sr, 1.2))
    after = t >= 300e-9
    d[after] = np.maximum(1.2 - (t[after] - 300e-9) * dn_sr, -1.2)
    return t, d


def test_slew_picks_slower_in_both_orders():
    assert blocks.slew(*ramp_record(8e6, 5e6)) == pytest.approx(5e6, rel=1e-3)
    assert blocks.slew(*ramp_record(5e6, 8e6)) == pytest.approx(5e6, rel=1e-3)


def test_slew_missing_edge_refused():
    t, d = ramp_record(8e6, 5e6)
    with pytest.raises(blocks.BlockError):
        blocks.slew(t, np.minimum(d, 0.3))


def test_noise_fit_known():
    f = np.logspace(1, math.log10(7.8e3), 40)
    g = 1e3
    th, kf = 20e-9, 4e-12
    raw = {"frequency": f, "inoise_spectrum": np.sqrt(th ** 2 + kf / f),
           "onoise_spectrum": g * np.sqrt(th ** 2 + kf / f),
           "onoise.m1": g * np.sqrt(th ** 2 + kf / f),
           "onoise.m1.id": g * th * np.ones_like(f), "onoise.m1.1overf": g * np.sqrt(kf / f)}
    a, b = blocks.noise_fit(raw)
    assert a == pytest.approx(th, rel=1e-6) and b == pytest.approx(kf, rel=1e-6)
    del raw["onoise.m1.1overf"]
    with pytest.raises(blocks.BlockError):
        blocks.noise_fit(raw)


def comparator_record(vos, hyst, span=2e-3, n=16):
    step = 2 * span / n
    up = (np.arange(n + 1) - n / 2 + 0.5) * step
    vals = np.concatenate((up, up[-2::-1]))
    t = np.arange(0, 300e-9 + len(vals) * 500e-9, 1e-9)
    k = np.clip(((t - 300e-9) // 500e-9).astype(int), 0, len(vals) - 1)
    dif = vals[k]
    d = np.zeros_like(t)
    state = 0
    for i in range(len(vals)):
        thr = vos - hyst / 2 if state else vos + hyst / 2
        state = 1 if vals[i] > thr else 0
        d[(t >= 300e-9 + i * 500e-9 + 5e-9) & (t < 300e-9 + (i + 1) * 500e-9 + 5e-9)] = 1.8 * state
    return t, dif, d, np.full_like(t, 1.8)


@pytest.mark.parametrize("vos", [0.6e-3, -0.6e-3])
def test_comparator_offset_and_hysteresis(vos):
    v, h = blocks.comparator_fig(*comparator_record(vos, 0.5e-3))
    assert v == pytest.approx(vos, abs=0.13e-3)
    assert h == pytest.approx(0.5e-3, abs=0.26e-3)


def test_comparator_stuck_refused():
    t, dif, d, vdd = comparator_record(0.0, 0.0)
    with pytest.raises(blocks.BlockError):
        blocks.comparator_fig(t, dif, np.zeros_like(d), vdd)


def test_corner_params_needs_signoff_env(monkeypatch):
    for k in list(os.environ):
        if k.startswith("SIGNOFF_"):
            monkeypatch.delenv(k)
    with pytest.raises(blocks.BlockError):
        blocks.corner_params("/tmp")


def test_emit_refuses_nan():
    with pytest.raises(WaveError):
        emit("x", float("nan"))
