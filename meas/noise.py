# ==========================================================================
# noise.py: in-band input noise from benches/noise.sp
# ==========================================================================
import math
import os

import numpy as np

from .runfile import record_folder, run_main
from .wave import WaveError, emit

# records: ngspice noise1 plots, ascii rawfiles noise-TAG.raw, one a trim code, every one required
# generator: a vector with no children; 1/f ends in .1overf, every other one thermal
# densities at the output over a gain (the record's onoise/inoise, or a fixed one), squares
# integrated (trapezoid)
# benches/noise.sp: output ota1's outputs y1 in phase 2; .noise's input VREFP's bench source. ota1's
# generators are referred to its input through the ideal noise gain 1 + Cs1/Ci1, so that the summing
# nodes' parasitics and the pair's own input capacitance in the feedback factor count against ota1
# (design review W4); the record's own gain (y1 per VREFP, a1) only shows the loop is closed.
TOL = 0.02                # generators against the output spectrum, sum of squares
A1 = 0.25                 # a1 = Cs1/Ci1 (spice/integ1.spice; scnet1's unit counts 2 and 8)
NOISE_GAIN = 1 + A1       # 1 + Cs1/Ci1
GAIN_TOL = 0.10           # the record's gain against A1: within 10 % while ota1's loop is closed
CODES = (("0", 0), ("p127", 127), ("m127", -127))
BAND = (10.0, 7.8e3)      # Hz: the row's band (fs/(2 OSR) = 2 MHz/256 = 7.81 kHz); the record runs to 10 kHz
BLOCKS = ("xo1", "xbias")  # ota1 (with its trim reference) and the bias that feeds it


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


def owner(name):
    """The top-level instance that holds a generator: 'xo1' for onoise.m.xo1.xm1.msky130_..., the
    device itself for a top-level one (onoise.rrp: 'rrp')."""
    parts = name[len("onoise."):].split(".")
    if len(parts) > 1 and parts[0] in ("m", "r", "d", "q", "j", "b", "v", "i", "c") and parts[1].startswith("x"):
        return parts[1]
    return parts[0]


def generators(names):
    """The names with no children (no other name starts with NAME + '.'), in their order."""
    parents = set()
    for m in names:
        parts = m.split(".")
        parents.update(".".join(parts[:k]) for k in range(1, len(parts)))
    return [n for n in names if n not in parents]


def band(f, fmin=None, fmax=None):
    """(frequencies, take) of the band [fmin, fmax] (default: the record's span): the record's points
    inside it and its two edges; take(y2) puts a squared density onto them (linear in log f, so an
    edge between two points is interpolated, not dropped). The record must span the band."""
    lo = f[0] if fmin is None else float(fmin)
    hi = f[-1] if fmax is None else float(fmax)
    if not lo < hi:
        raise WaveError(f"an empty band, {lo:g} to {hi:g} Hz")
    if lo < f[0] * (1 - 1e-9) or hi > f[-1] * (1 + 1e-9):
        raise WaveError(f"the record spans {f[0]:g} to {f[-1]:g} Hz, not the band {lo:g} to {hi:g} Hz")
    lo, hi = max(lo, f[0]), min(hi, f[-1])
    inside = (f > lo * (1 + 1e-9)) & (f < hi * (1 - 1e-9))
    if inside.sum() < 1:
        raise WaveError("fewer than 3 points inside the band")
    fb = np.concatenate(([lo], f[inside], [hi]))
    return fb, lambda y2: np.interp(np.log(fb), np.log(f), y2)


def split(raw, fmin=None, fmax=None, blocks=None, gain=None):
    """(total, flicker, thermal) input-referred rms in V over [fmin, fmax] (default: the record's span)
    of the generators in the instances `blocks` (default: every generator), and those devices sorted
    by their input-referred rms, largest first. Referred through `gain` (default: the record's own,
    onoise/inoise at each frequency). Every generator together must make the output spectrum."""
    for need in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if need not in raw:
            raise WaveError(f"no vector {need!r} in the noise record")
    f = raw["frequency"]
    if len(f) < 3 or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise WaveError("the frequency vector has fewer than 3 points, does not increase or starts at 0")
    fb, take = band(f, fmin, fmax)
    vin2 = raw["inoise_spectrum"] ** 2
    vout2 = raw["onoise_spectrum"] ** 2
    if np.any(vin2 <= 0) or np.any(vout2 <= 0):
        raise WaveError("a spectrum is zero or negative")
    if gain is None:
        g2 = take(vout2) / take(vin2)
    elif not (math.isfinite(gain) and gain > 0):
        raise WaveError(f"a gain of {gain} refers nothing")
    else:
        g2 = gain ** 2
    names = [n for n in raw if n.startswith("onoise.")]
    leaves = generators(names)
    if not leaves:
        raise WaveError("no noise generators in the record")
    err = np.max(np.abs(sum(raw[n] ** 2 for n in leaves) / vout2 - 1))
    if err > TOL:
        raise WaveError(f"the generators add up to the output spectrum only within {err:.1%}")
    if blocks is not None:
        missing = [b for b in blocks if not any(owner(n) == b for n in leaves)]
        if missing:
            raise WaveError(f"no noise generator of {', '.join(missing)} in the record")
        names = [n for n in names if owner(n) in blocks]
        leaves = [n for n in leaves if owner(n) in blocks]
    fl = [n for n in leaves if n.endswith(".1overf")]
    th = [n for n in leaves if not n.endswith(".1overf")]
    if not fl or not th:
        raise WaveError("no 1/f or no thermal generator in the record")
    flick = math.sqrt(integrate(fb, take(sum(raw[n] ** 2 for n in fl)) / g2))
    therm = math.sqrt(integrate(fb, take(sum(raw[n] ** 2 for n in th)) / g2))
    total = math.hypot(flick, therm)
    devs = [n for n in names if n not in leaves]
    ranked = sorted(((math.sqrt(integrate(fb, take(raw[n] ** 2) / g2)), n[len("onoise."):]) for n in devs),
                    reverse=True)
    return total, flick, therm, ranked


def ref_gain(raw):
    """Median of |output / input source| over the record (onoise over inoise)."""
    for need in ("inoise_spectrum", "onoise_spectrum"):
        if need not in raw:
            raise WaveError(f"no vector {need!r} in the noise record")
    if np.any(raw["inoise_spectrum"] <= 0):
        raise WaveError("the input-referred spectrum is zero or negative")
    return float(np.median(raw["onoise_spectrum"] / raw["inoise_spectrum"]))


def code_figures(raw, code):
    """Figures of one trim code's record: (ota1's total, 1/f, thermal rms in V referred through
    NOISE_GAIN, the record's own gain (y1 per VREFP), the rest's rms, the largest devices)."""
    g = ref_gain(raw)
    if abs(g / A1 - 1) > GAIN_TOL:
        raise WaveError(f"code {code}: y1 follows VREFP with gain {g:.4f}, not a1 = {A1} within "
                        f"{GAIN_TOL:.0%}: ota1's loop is not its integrator's")
    total, flick, therm, ranked = split(raw, *BAND, blocks=BLOCKS, gain=NOISE_GAIN)
    everything = split(raw, *BAND, gain=NOISE_GAIN)[0]
    rest = math.sqrt(max(everything ** 2 - total ** 2, 0.0))
    return total, flick, therm, g, rest, ranked


def main(argv=None):
    d = record_folder(argv)
    # every record read and judged before any figure is printed: a bad one prints none
    figs = [(tag, code, code_figures(read_raw(os.path.join(d, f"noise-{tag}.raw")), code))
            for tag, code in CODES]
    for tag, code, (total, flick, therm, g, rest, ranked) in figs:
        for v, n in ranked[:4]:
            print(f"noise: code {code}: device {n}: {v * 1e6:.3f} uV rms input-referred")
        print(f"noise: code {code}: the rest (scnet1, integ2, the comparator) {rest * 1e6:.3f} uV rms "
              "input-referred, not in the figure")
        emit(f"vn_{tag}_uv", total * 1e6)
        emit(f"vn_flicker_{tag}_uv", flick * 1e6)
        emit(f"vn_thermal_{tag}_uv", therm * 1e6)
    tag, code, (total, flick, therm, *_) = max(figs, key=lambda x: x[2][0])
    print(f"noise: the worst trim code is {code}")
    emit("vn_uv", total * 1e6)
    emit("vn_flicker_uv", flick * 1e6)
    emit("vn_thermal_uv", therm * 1e6)


if __name__ == "__main__":
    run_main(main)
