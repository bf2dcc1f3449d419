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
    assert half == pytest.approx(full * math.sqrt((3905 - 10) / (7800 - 10)), rel=0.02)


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


def test_main_exits_nonzero_without_a_record(tmp_path):
    r = subprocess.run([sys.executable, "-m", "meas.noise", str(tmp_path / "none.raw")],
                       capture_output=True, text=True)
    assert r.returncode != 0 and "=" not in r.stdout
    ok = write_raw(tmp_path / "ok.raw", record(F, 10.0, 1e-12, 1e-16))
    r = subprocess.run([sys.executable, "-m", "meas.noise", str(ok)], capture_output=True, text=True)
    assert r.returncode == 0 and "vn_uv = " in r.stdout
