# ==========================================================================
# wave.py: reading ngspice wrdata tables, crossings, figures
# ==========================================================================
import math
import os

import numpy as np


# ngspice wrdata tables (wr_singlescale, wr_vecnames): one header line, then rows
class WaveError(Exception):
    """The record cannot be read as a waveform table."""


def read_table(path, need=(), min_rows=3):
    """Return {name: numpy array} for every column of a wrdata table; names are lower case."""
    if not os.path.isfile(path):
        raise WaveError(f"{path}: no such file")
    with open(path) as f:
        lines = [ln for ln in f.read().splitlines() if ln.strip()]
    if len(lines) < 1 + min_rows:
        raise WaveError(f"{path}: {max(len(lines) - 1, 0)} rows, need at least {min_rows}")
    names = [n.lower() for n in lines[0].split()]
    if len(set(names)) != len(names):
        raise WaveError(f"{path}: repeated column names {names}")
    rows = []
    for k, ln in enumerate(lines[1:], start=2):
        cells = ln.split()
        if len(cells) != len(names):
            raise WaveError(f"{path}:{k}: {len(cells)} cells, header has {len(names)}")
        try:
            vals = [float(c) for c in cells]
        except ValueError:
            raise WaveError(f"{path}:{k}: not a number in {ln!r}") from None
        if not all(math.isfinite(v) for v in vals):
            raise WaveError(f"{path}:{k}: not finite in {ln!r}")
        rows.append(vals)
    data = np.array(rows)
    table = {n: data[:, i] for i, n in enumerate(names)}
    t = data[:, 0]
    if np.any(np.diff(t) < 0):
        raise WaveError(f"{path}: the time column goes backwards")
    table["time"] = t
    for n in need:
        if n.lower() not in table:
            raise WaveError(f"{path}: no column {n!r} (has {names})")
    return table


def crossings(t, v, level, rising=True):
    """Times where v crosses level (linear interpolation), rising or falling edges only."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    above = v > level
    if rising:
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(t, v, times):
    """Waveform values at the given times (linear interpolation); times must lie inside t."""
    t = np.asarray(t, float)
    times = np.asarray(times, float)
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise WaveError("a sampling time lies outside the record")
    return np.interp(times, t, np.asarray(v, float))


def emit(name, value, fmt="{:.6g}"):
    """Print one figure as the benches do: `name = number`."""
    if value is None or not math.isfinite(float(value)):
        raise WaveError(f"{name}: no finite value")
    print(f"{name} = " + fmt.format(float(value)))
