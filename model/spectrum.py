# ==========================================================================
# model/spectrum.py: windowed spectrum of a bitstream, in-band SNDR
# ==========================================================================
import math

import numpy as np

from .params import FS, OSR, VREF

# ---- window: Hann, power over its main lobe ----
LOBE      = 3           # bins each side of a tone counted as the tone
DC_BINS   = 3           # bins 0..2: DC and the window's spread of it
HARMONICS = 9           # distortion: harmonics 2..9 that fall in band


class RecordError(ValueError):
    pass


def bits_to_volts(bits, vref=VREF):
    """A 0/1 record as the DAC's differential level, +/- vref."""
    b = np.asarray(bits)
    if b.ndim != 1:
        raise RecordError("a record is one-dimensional")
    if b.size == 0:
        raise RecordError("empty record")
    if b.dtype.kind not in "biu":
        if b.dtype.kind != "f" or not np.all(np.isfinite(b)) or np.any(b != np.round(b)):
            raise RecordError("a record holds 0 and 1 only")
    if np.any((b != 0) & (b != 1)):
        raise RecordError("a record holds 0 and 1 only")
    return vref * (2.0 * b.astype(float) - 1.0)


def check_length(n):
    if n < 1024 or n & (n - 1):
        raise RecordError(f"record of {n} samples: a power of 2 of at least 1024 is needed")


def power_spectrum(x):
    """One-sided power per bin of x (V^2), Hann-windowed and scaled so that a sine of amplitude A
    sums to A^2/2 over its lobe and white noise of variance s^2 sums to s^2 over all bins."""
    n = x.size
    check_length(n)
    w = np.hanning(n + 1)[:n]
    X = np.fft.rfft(x * w)
    p = np.abs(X) ** 2 / (n * np.sum(w ** 2))
    p[1:] *= 2.0
    if n % 2 == 0:
        p[-1] /= 2.0
    return p


def analyse(x, fs=FS, osr=OSR, f0=None, vref=VREF):
    """In-band figures of a record x (V): signal, noise and distortion powers, SNDR, SNR, THD (dB),
    the tone's level in dBFS (full scale: a sine of amplitude vref) and its bin. THD counts the
    harmonics' lobes with the noise under them (a bound); SNDR counts them less that noise."""
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or not np.all(np.isfinite(x)):
        raise RecordError("a record is one-dimensional and finite")
    n = x.size
    p = power_spectrum(x)
    band = int(math.floor(n / (2.0 * osr)))
    if f0 is None:
        k0 = DC_BINS + LOBE + int(np.argmax(p[DC_BINS + LOBE:band + 1]))
    else:
        k0 = int(round(f0 * n / fs))
    if k0 - LOBE < DC_BINS or k0 + LOBE > band:
        raise RecordError(f"tone at bin {k0} not inside the band (bins {DC_BINS}..{band})")
    used = np.zeros(band + 1, dtype=bool)
    used[:DC_BINS] = True
    sig_bins = slice(k0 - LOBE, k0 + LOBE + 1)
    ps = float(np.sum(p[sig_bins]))
    used[sig_bins] = True
    pd = 0.0
    for h in range(2, HARMONICS + 1):
        kh = h * k0
        if kh + LOBE > band:
            break
        sl = slice(kh - LOBE, kh + LOBE + 1)
        pd += float(np.sum(p[sl][~used[sl]]))
        used[sl] = True
    free = ~used[DC_BINS:]
    nfree = int(np.sum(free))
    if nfree == 0:
        raise RecordError("no band bins left for the noise")
    density = float(np.sum(p[DC_BINS:band + 1][free])) / nfree
    nharm = int(np.sum(used[DC_BINS:])) - (2 * LOBE + 1)
    # noise: every band bin but DC at the free bins' mean; distortion: the harmonics' lobes less it
    pn = density * (band + 1 - DC_BINS)
    pd_only = max(pd - density * nharm, 0.0)
    if ps <= 0.0 or pn <= 0.0:
        raise RecordError("no signal or no noise in band")
    db = lambda r: 10.0 * math.log10(r)
    return {
        "bin":       k0,
        "f0_hz":     k0 * fs / n,
        "sig_dbfs":  db(ps / (vref ** 2 / 2.0)),
        "ps":        ps,
        "pn":        pn,
        "pd":        pd_only,
        "sndr_db":   db(ps / (pn + pd_only)),
        "snr_db":    db(ps / pn),
        "thd_db":    db(pd / ps),
        "noise_db":  db(pn / (vref ** 2 / 2.0)),
    }


def analyse_bits(bits, **kw):
    b = bits_to_volts(bits, kw.get("vref", VREF))
    check_length(b.size)
    return analyse(b, **kw)
