# ==========================================================================
# tests/test_spectrum.py: known answers of the windowed spectrum and SNDR
# ==========================================================================
import math

import numpy as np
import pytest

from model import spectrum
from model.spectrum import RecordError, analyse, analyse_bits

N    = 1 << 16
FS   = 2e6
BIN  = 33
AMP  = 0.45


def tone(k=BIN, amp=AMP, n=N):
    return amp * np.sin(2 * np.pi * k * np.arange(n) / n + 0.3)


# ---- level and window scaling ----
def test_minus6_dbfs_level():
    r = analyse(tone() + 1e-6 * np.random.default_rng(3).standard_normal(N), f0=BIN * FS / N)
    assert r["sig_dbfs"] == pytest.approx(-6.02, abs=0.05)
    assert r["bin"] == BIN


def test_double_amplitude_is_6db_up():
    r = analyse(tone(amp=2 * AMP) + 1e-6 * np.random.default_rng(3).standard_normal(N))
    assert r["sig_dbfs"] == pytest.approx(0.0, abs=0.05)


def test_sine_between_bins():
    r = analyse(tone(k=BIN + 0.5) + 1e-6 * np.random.default_rng(4).standard_normal(N))
    assert r["sig_dbfs"] == pytest.approx(-6.02, abs=0.1)


# ---- noise: white noise of known variance, in band = sigma^2 (band bins) / (N/2) ----
@pytest.mark.parametrize("sigma", [1e-4, 2e-4])
def test_snr_of_white_noise(sigma):
    x = tone() + sigma * np.random.default_rng(5).standard_normal(N)
    r = analyse(x, f0=BIN * FS / N)
    band = N // (2 * 128)
    expect = 10 * math.log10((AMP ** 2 / 2) / (sigma ** 2 * (band + 1 - spectrum.DC_BINS) / (N / 2)))
    assert r["sndr_db"] == pytest.approx(expect, abs=0.6)
    assert r["snr_db"] == pytest.approx(expect, abs=0.6)


# ---- distortion: a third harmonic at -80 dBc over a lower noise floor ----
def test_third_harmonic():
    x = tone() + AMP * 1e-4 * np.sin(2 * np.pi * 3 * BIN * np.arange(N) / N)
    x += 1e-7 * np.random.default_rng(6).standard_normal(N)
    r = analyse(x, f0=BIN * FS / N)
    assert r["thd_db"] == pytest.approx(-80.0, abs=0.3)
    assert r["sndr_db"] == pytest.approx(80.0, abs=0.5)


# ---- records refused ----
def test_wrong_length_refused():
    with pytest.raises(RecordError):
        analyse_bits(np.ones(N - 1, dtype=np.int8))
    with pytest.raises(RecordError):
        analyse_bits(np.ones(512, dtype=np.int8))


def test_non_binary_refused():
    b = (np.random.default_rng(7).random(N) > 0.5).astype(np.int8)
    b[100] = 2
    with pytest.raises(RecordError):
        analyse_bits(b)
    with pytest.raises(RecordError):
        analyse_bits(b.astype(float) * 0.5)


def test_garbled_refused():
    x = tone()
    x[10] = np.nan
    with pytest.raises(RecordError):
        analyse(x)
    with pytest.raises(RecordError):
        analyse_bits(np.array([], dtype=np.int8))
    with pytest.raises(RecordError):
        analyse_bits(np.zeros((2, N // 2), dtype=np.int8))


def test_tone_out_of_band_refused():
    with pytest.raises(RecordError):
        analyse(tone(k=400), f0=400 * FS / N)


def test_bits_map_to_plus_minus_vref():
    v = spectrum.bits_to_volts(np.array([0, 1, 1], dtype=np.int8))
    assert list(v) == [-0.9, 0.9, 0.9]
