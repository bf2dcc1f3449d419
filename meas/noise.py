# ==========================================================================
# noise.py: in-band input noise from benches/noise.sp
# ==========================================================================
import math
import os

import numpy as np

from .runfile import record_path, run_main
from .wave import WaveError, emit

# record: ngspice noise1 plot, ascii rawfile (`write noise.raw`)
# generator: a vector with no children; 1/f ends in .1overf, every other one thermal
# densities at the output over the gain onoise/inoise, squares integrated (trapezoid)
TOL = 0.02  # generators against the output spectrum, sum of squares


def read_raw(path):
    """{name: numpy array} of one plot of an ngspice ascii rawfile (real values only)."""
    if not os.path.isfile(path):
        raise WaveError(f"{path}: no such file")
    lines = open(path).read().splitlines()
    head = {}
    k = 0
    while k < len(lines) and lines[k] != "Variables:":
        if ":" in lines[k]:
            key, val = lines[k].split(":", 1)
            head[key.strip()] = val.strip()
        k += 1
    try:
        nv = int(head["No. Variables"])
        npt = int(head["No. Points"])
    except (KeyError, ValueError):
        raise WaveError(f"{path}: no variable or point count in the header") from None
    if head.get("Flags", "").split()[:1] != ["real"]:
        raise WaveError(f"{path}: not a real plot (flags {head.get('Flags')!r})")
    if k + 1 + nv >= len(lines) or lines[k + 1 + nv] != "Values:":
        raise WaveError(f"{path}: {nv} variables announced, list does not match")
    names = []
    for ln in lines[k + 1:k + 1 + nv]:
        cells = ln.split()
        if len(cells) < 3 or cells[0] != str(len(names)):
            raise WaveError(f"{path}: garbled variable line {ln!r}")
        names.append(cells[1].lower())
    if len(set(names)) != nv:
        raise WaveError(f"{path}: repeated variable names")
    cells = []
    for ln in lines[k + 2 + nv:]:
        c = ln.split()
        if c:
            cells.append(c[-1])
    if len(cells) != nv * npt:
        raise WaveError(f"{path}: {len(cells)} values, expected {nv} x {npt}")
    try:
        vals = np.array([float(c) for c in cells])
    except ValueError:
        raise WaveError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(vals)):
        raise WaveError(f"{path}: a value is not finite")
    data = vals.reshape(npt, nv)
    return {n: data[:, i] for i, n in enumerate(names)}


def integrate(f, y):
    """Trapezoid of y over f (f increasing)."""
    f = np.asarray(f, float)
    y = np.asarray(y, float)
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(f)))


def split(raw, fmin=None, fmax=None):
    """(total, flicker, thermal) input-referred rms in V over [fmin, fmax] (default: the record's span),
    and the devices sorted by their input-referred rms, largest first."""
    for need in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if need not in raw:
            raise WaveError(f"no vector {need!r} in the noise record")
    f = raw["frequency"]
    if len(f) < 3 or np.any(np.diff(f) <= 0):
        raise WaveError("the frequency vector has fewer than 3 points or does not increase")
    sel = np.ones(len(f), bool)
    if fmin is not None:
        sel &= f >= fmin * (1 - 1e-9)
    if fmax is not None:
        sel &= f <= fmax * (1 + 1e-9)
    if sel.sum() < 3:
        raise WaveError("fewer than 3 points inside the band")
    f = f[sel]
    vin = raw["inoise_spectrum"][sel]
    vout = raw["onoise_spectrum"][sel]
    if np.any(vin <= 0) or np.any(vout <= 0):
        raise WaveError("a spectrum is zero or negative")
    g2 = (vout / vin) ** 2
    names = [n for n in raw if n.startswith("onoise.")]
    leaves = [n for n in names if not any(m.startswith(n + ".") for m in names)]
    if not leaves:
        raise WaveError("no noise generators in the record")
    fl = sum(raw[n][sel] ** 2 for n in leaves if n.endswith(".1overf"))
    th = sum(raw[n][sel] ** 2 for n in leaves if not n.endswith(".1overf"))
    if isinstance(fl, int) or isinstance(th, int):
        raise WaveError("no 1/f or no thermal generator in the record")
    err = np.max(np.abs((fl + th) / vout ** 2 - 1))
    if err > TOL:
        raise WaveError(f"the generators add up to the output spectrum only within {err:.1%}")
    total = math.sqrt(integrate(f, vin ** 2))
    flick = math.sqrt(integrate(f, fl / g2))
    therm = math.sqrt(integrate(f, th / g2))
    devs = [n for n in names if n not in leaves]
    ranked = sorted(((math.sqrt(integrate(f, raw[n][sel] ** 2 / g2)), n[len("onoise."):]) for n in devs),
                    reverse=True)
    return total, flick, therm, ranked


def main():
    raw = read_raw(record_path("noise.raw"))
    total, flick, therm, ranked = split(raw)
    for v, n in ranked[:6]:
        print(f"noise: device {n}: {v * 1e6:.3f} uV rms input-referred")
    emit("vn_uv", total * 1e6)
    emit("vn_flicker_uv", flick * 1e6)
    emit("vn_thermal_uv", therm * 1e6)


if __name__ == "__main__":
    run_main(main)
