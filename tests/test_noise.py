# ==========================================================================
# test_noise.py: known-answer tests of meas/noise.py
# ==========================================================================
import math
import subprocess
import sys

import numpy as np
import pytest

from meas import noise
from meas.wave import WaveError


def write_raw(path, vecs, npts=None, flags="real"):
    """An ngspice ascii rawfile of one plot, as `write` makes it (filetype=ascii)."""
    names = list(vecs)
    npts = len(vecs[names[0]]) if npts is None else npts
    out = ["Title: test", "Date: today", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
           f"No. Variables: {len(names)}", f"No. Points: {npts}", "Variables:"]
    for k, n in enumerate(names):
        out.append(f"\t{k}\t{n}\t{'frequency' if k == 0 else 'voltage-density'}")
    out.append("Values:")
    for i in range(npts):
        for k, n in enumerate(names):
            out.append((f" {i}" if k == 0 else "") + f"\t{vecs[n][i]:.15e}")
    path.write_text("\n".join(out) + "\n")
    return path


def record(f, gain, s_fl_in, s_th_in, dev_a_share=1.0):
    """Densities of a two-device amplifier with input-referred 1/f PSD s_fl_in/f and white s_th_in."""
    fl_out = np.sqrt(s_fl_in / f) * gain
    th_out = np.sqrt(np.full_like(f, s_th_in)) * gain
    out = np.sqrt(fl_out ** 2 + th_out ** 2)
    a_fl = fl_out * math.sqrt(dev_a_share)
    b_fl = fl_out * math.sqrt(1 - dev_a_share)
    return {
        "frequency": f,
        "inoise_spectrum": out / gain,
        "onoise.m.a": np.sqrt(a_fl ** 2 + th_out ** 2),
        "onoise.m.a.1overf": a_fl,
        "onoise.m.a.id": th_out,
        "onoise.m.b": b_fl,
        "onoise.m.b.1overf": b_fl,
        "onoise_spectrum": out,
    }


F = np.logspace(1, math.log10(7.8e3), 400)


def test_known_band_integrals(tmp_path):
    # 1/f: S = 1e-12/f V^2/Hz -> 1e-12 ln(780); white 4e-16 V^2/Hz -> 4e-16 (7790 Hz)
    raw = noise.read_raw(write_raw(tmp_path / "n.raw", record(F, 1000.0, 1e-12, 4e-16, 0.75)))
    total, fl, th, ranked = noise.split(raw)
    fl_ref = math.sqrt(1e-12 * math.log(780))
    th_ref = math.sqrt(4e-16 * (7.8e3 - 10))
    assert fl == pytest.approx(fl_ref, rel=0.01)
    assert th == pytest.approx(th_ref, rel=0.01)
    assert total == pytest.approx(math.hypot(fl_ref, th_ref), rel=0.01)
    # device a holds 3/4 of the 1/f power and all the thermal: ranked first
    assert [n for _, n in ranked] == ["m.a", "m.b"]


def test_gain_is_divided_out_and_kinds_not_swapped(tmp_path):
    # the same input-referred noise at 10x the gain reads the same; 1/f and thermal unequal both ways
    r1 = noise.split(noise.read_raw(write_raw(tmp_path / "a.raw", record(F, 100.0, 4e-12, 1e-16))))
    r2 = noise.split(noise.read_raw(write_raw(tmp_path / "b.raw", record(F, 1000.0, 4e-12, 1e-16))))
    assert r1[0] == pytest.approx(r2[0], rel=1e-6)
    assert r1[1] > 3 * r1[2]
    r3 = noise.split(noise.read_raw(write_raw(tmp_path / "c.raw", record(F, 100.0, 1e-15, 1e-14))))
    assert r3[2] > 3 * r3[1]


def test_ranking_both_orders(tmp_path):
    _, _, _, ra = noise.split(noise.read_raw(write_raw(tmp_path / "a.raw", record(F, 10.0, 1e-12, 1e-20, 0.9))))
    _, _, _, rb = noise.split(noise.read_raw(write_raw(tmp_path / "b.raw", record(F, 10.0, 1e-12, 1e-20, 0.1))))
    assert ra[0][1] == "m.a" and rb[0][1] == "m.b"


def test_band_limits(tmp_path):
    raw = noise.read_raw(write_raw(tmp_path / "n.raw", record(F, 10.0, 0.0 + 1e-30, 1e-16)))
    full = noise.split(raw)[0]
    half = noise.split(raw, fmin=10, fmax=3905)[0]
    assert half == pytest.approx(full * math.sqrt((3905 - 10) / (7800 - 10)), rel=1e-3)
    # a band edge between two points is interpolated, not dropped (20 points a decade)
    f = np.logspace(1, 4, 61)
    raw = noise.read_raw(write_raw(tmp_path / "w.raw", record(f, 10.0, 1e-30, 1e-16)))
    assert noise.split(raw, 10, 7.8e3)[2] == pytest.approx(math.sqrt(1e-16 * (7.8e3 - 10)), rel=1e-4)
    # a record that stops short of the band, or starts after it, is refused
    for lo, hi in ((10, 2e4), (5, 7.8e3), (100, 100)):
        with pytest.raises(WaveError):
            noise.split(raw, lo, hi)


def test_refuses_missing_and_garbled(tmp_path):
    with pytest.raises(WaveError):
        noise.read_raw(tmp_path / "none.raw")
    good = record(F, 10.0, 1e-12, 1e-16)
    p = write_raw(tmp_path / "short.raw", good)
    p.write_text("\n".join(p.read_text().splitlines()[:-5]) + "\n")  # values cut short
    with pytest.raises(WaveError):
        noise.read_raw(p)
    p = write_raw(tmp_path / "text.raw", good)
    head, vals = p.read_text().split("Values:\n")
    p.write_text(head + "Values:\n" + vals.replace("e-", "x-", 1))  # a value that is no number
    with pytest.raises(WaveError):
        noise.read_raw(p)
    with pytest.raises(WaveError):
        noise.read_raw(write_raw(tmp_path / "cplx.raw", good, flags="complex"))
    # generators that do not add up to the output spectrum (a generator lost)
    bad = dict(good)
    del bad["onoise.m.a.id"]
    with pytest.raises(WaveError):
        noise.split(noise.read_raw(write_raw(tmp_path / "lost.raw", bad)))
    # no output spectrum at all
    bad = dict(good)
    del bad["onoise_spectrum"]
    with pytest.raises(WaveError):
        noise.split(noise.read_raw(write_raw(tmp_path / "noout.raw", bad)))


# ---- the bench's records: ota1 in its integrator, three trim codes ----
FB = np.logspace(1, 4, 121)  # as benches/noise.sp: dec 40 10 10k
BAND_HZ = 7.8e3 - 10.0
BAND_LN = math.log(7.8e3 / 10.0)


def bench_record(fl_ota, th_bias, th_rest=1e-14, ref_gain=0.2506, refer=noise.NOISE_GAIN):
    """A record of benches/noise.sp: ota1's pair with 1/f PSD fl_ota/f and the bias with white
    th_bias (V^2/Hz at ota1's input, referred through `refer`), the switches of scnet1 white th_rest
    (not ota1's); the output spectrum is their sum, and .noise's input (VREFP) reaches the output
    with ref_gain (inoise = onoise/ref_gain; a1 = 0.25 in the integrator)."""
    a = np.sqrt(fl_ota / FB) * refer
    b = np.sqrt(np.full_like(FB, th_bias)) * refer
    c = np.sqrt(np.full_like(FB, th_rest)) * refer
    out = np.sqrt(a ** 2 + b ** 2 + c ** 2)
    m1 = "onoise.m.xo1.xm1.msky130_fd_pr__pfet_01v8_lvt"
    mb = "onoise.m.xbias.xmi1.msky130_fd_pr__pfet_01v8"
    ms = "onoise.m.xs1.xmt2p.msky130_fd_pr__nfet_01v8"
    return {"frequency": FB, "inoise_spectrum": out / ref_gain,
            m1: a, m1 + ".1overf": a, mb: b, mb + ".id": b, ms: c, ms + ".id": c,
            "onoise_spectrum": out}


def known(fl_ota, th_bias):
    return math.sqrt(fl_ota * BAND_LN + th_bias * BAND_HZ)


def write_codes(folder, recs):
    for tag, rec in zip(("0", "p127", "m127"), recs):
        write_raw(folder / f"noise-{tag}.raw", rec)


def figures(r):
    return {k: float(v) for k, v in (ln.split(" = ") for ln in r.stdout.splitlines() if " = " in ln)}


def run_noise(folder):
    return subprocess.run([sys.executable, "-m", "meas.noise", str(folder)], capture_output=True, text=True)


def test_bench_refers_ota1_alone_through_the_ideal_noise_gain(tmp_path):
    raw = noise.read_raw(write_raw(tmp_path / "n.raw", bench_record(1e-11, 4e-16)))
    tot, fl, th, g, rest, ranked = noise.code_figures(raw, 0)
    # ota1 and its bias only, referred through 1.25, over 10 Hz-7.8 kHz
    assert fl == pytest.approx(math.sqrt(1e-11 * BAND_LN), rel=1e-3)
    assert th == pytest.approx(math.sqrt(4e-16 * BAND_HZ), rel=1e-3)
    assert tot == pytest.approx(known(1e-11, 4e-16), rel=1e-3)
    assert g == pytest.approx(0.2506, rel=1e-9)
    assert rest == pytest.approx(math.sqrt(1e-14 * BAND_HZ), rel=1e-3)
    assert [n.split(".")[1] for _, n in ranked] == ["xo1", "xbias"]
    # the same ota1 in a network with more parasitic capacitance reads more: a 5 % larger noise
    # gain for the same input-referred densities is 5 % more against the ideal 1.25
    raw = noise.read_raw(write_raw(tmp_path / "m.raw", bench_record(1e-11, 4e-16, refer=1.3125)))
    assert noise.code_figures(raw, 0)[0] == pytest.approx(1.05 * tot, rel=1e-6)


def test_bench_worst_of_three_codes_in_each_order(tmp_path):
    lo = bench_record(1e-11, 4e-16)
    hi = bench_record(1e-11, 2e-15)  # the trim reference's thermal noise at one code
    for k in range(3):
        recs = [lo, lo, lo]
        recs[k] = hi
        write_codes(tmp_path, recs)
        r = run_noise(tmp_path)
        assert r.returncode == 0, r.stderr
        fig = figures(r)
        # (the trapezoid over 40 points a decade reads 1/f noise 0.03 % high)
        assert fig["vn_uv"] == pytest.approx(known(1e-11, 2e-15) * 1e6, rel=1e-3)
        assert fig["vn_thermal_uv"] == pytest.approx(math.sqrt(2e-15 * BAND_HZ) * 1e6, rel=1e-4)
        for j, tag in enumerate(("0", "p127", "m127")):
            want = known(1e-11, 2e-15 if j == k else 4e-16) * 1e6
            assert fig[f"vn_{tag}_uv"] == pytest.approx(want, rel=1e-3)
        assert f"worst trim code is {(0, 127, -127)[k]}" in r.stdout


def test_bench_refuses_bad_records_and_prints_nothing(tmp_path):
    good = bench_record(1e-11, 4e-16)
    cases = {
        "a record of the noise gain, not of a1": bench_record(1e-11, 4e-16, ref_gain=1.25),
        "an open loop": bench_record(1e-11, 4e-16, ref_gain=300.0),
        "a dead path": bench_record(1e-11, 4e-16, ref_gain=0.01),
        "no bias generator": {k: v for k, v in good.items() if "xbias" not in k},
    }
    short = dict(good)
    for k in short:
        short[k] = short[k][FB <= 7.5e3]  # stops at 7.5 kHz, short of the band
    cases["a record short of the band"] = short
    for why, bad in cases.items():
        if why == "no bias generator":
            bad["onoise_spectrum"] = np.sqrt(sum(v ** 2 for k, v in bad.items()
                                                 if k.startswith("onoise.") and k.count(".") > 4))
        for k in range(3):
            recs = [good, good, good]
            recs[k] = bad
            write_codes(tmp_path, recs)
            r = run_noise(tmp_path)
            assert r.returncode != 0 and " = " not in r.stdout, why
    # a code's record missing, or garbled
    write_codes(tmp_path, [good, good, good])
    assert run_noise(tmp_path).returncode == 0
    (tmp_path / "noise-m127.raw").unlink()
    r = run_noise(tmp_path)
    assert r.returncode != 0 and " = " not in r.stdout
    write_codes(tmp_path, [good, good, good])
    p = tmp_path / "noise-p127.raw"
    head, vals = p.read_text().split("Values:\n")
    p.write_text(head + "Values:\n" + vals.replace("e-", "x-", 1))  # a value that is no number
    r = run_noise(tmp_path)
    assert r.returncode != 0 and " = " not in r.stdout


def test_main_exits_nonzero_without_a_record(tmp_path):
    env = {k: v for k, v in __import__("os").environ.items() if k != "SIGNOFF_DIR"}
    r = subprocess.run([sys.executable, "-m", "meas.noise"], capture_output=True, text=True, env=env,
                       cwd=str(tmp_path))
    assert r.returncode != 0 and " = " not in r.stdout
    r = run_noise(tmp_path / "none")
    assert r.returncode != 0 and " = " not in r.stdout
