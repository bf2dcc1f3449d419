# ==========================================================================
# model/loop.py: the modulator's loop, cycle by cycle
# ==========================================================================
# Delaying (Boser-Wooley) integrators, Architecture and budgets, section Block diagram:
#   y1[n+1] = y1[n] + a1 (u[n] - v[n] Vref)
#   y2[n+1] = y2[n] + a2 y1[n] - b2 v[n] Vref
#   v[n+1]  = sign(y2[n+1]),  v[0] = -1 (d = 0 at RDY's rise)
# with each integrator's finite gain, its settling in phi2, its output's saturation, kT/C and OTA noise, the comparator's
# offset and hysteresis and the capacitors' mismatch.
import math

import numpy as np

from .params import Params

K_BOLTZ = 1.380649e-23


# ---- coefficients with mismatch ----
def coefficients(p, rng=None):
    """(a1, b1, a2, b2, cs2+cd2 over ci2) with each capacitor instance drawn from its sigma."""
    def side(c, sig):
        return c * (1.0 + sig * rng.standard_normal()) if rng is not None and sig > 0 else c

    def pair(c, sig):
        return 0.5 * (side(c, sig) + side(c, sig))

    cs1, ci1 = pair(p.cs1, p.sig_cs1), pair(p.ci1, p.sig_ci1)
    cs2, cd2, ci2 = pair(p.cs2, p.sig_cs2), pair(p.cd2, p.sig_cd2), pair(p.ci2, p.sig_ci2)
    k1 = (cs1 / ci1) / (p.cs1 / p.ci1)
    k2s = (cs2 / ci2) / (p.cs2 / p.ci2)
    k2d = (cd2 / ci2) / (p.cd2 / p.ci2)
    return p.a1 * k1, p.b1 * k1, p.a2 * k2s, p.b2 * k2d, (cs2 + cd2) / ci2


# ---- one phase of settling: linear with a slew-limited start ----
def settle_error(step, tau, sr, t):
    """What is left of an output step after t: slewing at sr until the slope of the exponential
    falls to sr, then the exponential with time constant tau."""
    if tau <= 0.0 and math.isinf(sr):
        return 0.0
    mag = abs(step)
    if mag <= sr * tau:
        return step * math.exp(-t / tau) if tau > 0.0 else 0.0
    t_slew = mag / sr - tau
    if t_slew >= t:
        return math.copysign(mag - sr * t, step)
    return math.copysign(sr * tau * math.exp(-(t - t_slew) / tau), step) if tau > 0.0 else 0.0


def tau_of(gbw, beta):
    return 0.0 if math.isinf(gbw) else 1.0 / (2.0 * math.pi * beta * gbw)


# ---- noise sequences ----
def flicker(n, kf, fs, rng):
    """n samples whose one-sided PSD is kf/f (V^2/Hz) from fs/(2n) to fs/2: seeded white noise
    shaped in frequency; no DC."""
    m = 1 << max(4, (2 * n - 1).bit_length())
    w = np.fft.rfft(rng.standard_normal(m))
    f = np.fft.rfftfreq(m, 1.0 / fs)
    shape = np.zeros_like(f)
    shape[1:] = np.sqrt(kf / f[1:] * fs / 2.0)
    return np.fft.irfft(w * shape, m)[:n]


def ota_noise(n, th, kf, beta, gbw, fs, rng):
    """Input-referred OTA noise as sampled at the end of phi2: the white part over the closed
    loop's noise bandwidth (pi/2 beta GBW, one pole), the 1/f part as it is."""
    v = np.zeros(n)
    if th > 0.0:
        if math.isinf(gbw):
            raise ValueError("OTA white noise needs a finite GBW (noise bandwidth)")
        v += th * math.sqrt(0.5 * math.pi * beta * gbw) * rng.standard_normal(n)
    if kf > 0.0:
        v += flicker(n, kf, fs, rng)
    return v


# ---- the loop ----
def simulate(u, p=None, rng=None, trace=None, state=None):
    """Bits (0/1, int8) of the modulator for the differential input u (V, one value a cycle),
    from y1 = y2 = 0 and d = 0. trace, a dict, receives y1 and y2 (V) if given. state, a dict,
    carries the loop from one call to the next: the run starts from its y1, y2 and v (V, V, +/-1)
    where it holds them, and leaves them there as the run ends (the noise sequences start anew in
    each call)."""
    p = Params.nominal() if p is None else p
    u = np.asarray(u, dtype=float)
    if u.ndim != 1 or u.size == 0 or not np.all(np.isfinite(u)):
        raise ValueError("u must be a non-empty one-dimensional finite record")
    n = u.size
    random = p.ktc or p.vn_th_1 > 0 or p.vn_kf_1 > 0 or p.vn_th_2 > 0 or p.vn_kf_2 > 0 or any(
        s > 0 for s in (p.sig_cs1, p.sig_ci1, p.sig_cs2, p.sig_cd2, p.sig_ci2))
    if random and rng is None:
        rng = np.random.default_rng(1)
    a1, b1, a2, b2, c2sum = coefficients(p, rng)
    vref = p.vref

    # ---- finite gain: leak and gain error (charge balance at the summing node) ----
    g1 = 1.0 / p.a0_1
    g2 = 1.0 / p.a0_2
    d1 = 1.0 + (1.0 + a1) * g1
    d2 = 1.0 + (1.0 + c2sum) * g2
    beta1 = 1.0 / (1.0 + a1)
    beta2 = 1.0 / (1.0 + c2sum)
    tau1, tau2 = tau_of(p.gbw_1, beta1), tau_of(p.gbw_2, beta2)
    sr1, sr2, tp = p.sr_1, p.sr_2, p.t_phase
    settle1 = tau1 > 0.0 or not math.isinf(sr1)
    settle2 = tau2 > 0.0 or not math.isinf(sr2)

    # ---- noise, input-referred to each integrator ----
    kt = K_BOLTZ * (p.temp_c + 273.15)
    x1 = u + p.vos1
    e2 = np.zeros(n)
    if p.ktc:
        x1 = x1 + math.sqrt(4.0 * kt / p.cs1) * rng.standard_normal(n)
        e2 += a2 * math.sqrt(4.0 * kt / p.cs2) * rng.standard_normal(n)
        e2 += b2 * math.sqrt(4.0 * kt / p.cd2) * rng.standard_normal(n)
    vn1 = ota_noise(n, p.vn_th_1, p.vn_kf_1, beta1, p.gbw_1, p.fs, rng) if random else np.zeros(n)
    vn2 = ota_noise(n, p.vn_th_2, p.vn_kf_2, beta2, p.gbw_2, p.fs, rng) if random else np.zeros(n)
    # the OTA's noise at the end of phi2 stays on Cs and Ci: (1 + Cs/Ci) vn[n] - vn[n-1] at y
    o1 = (1.0 + a1) * vn1 - np.concatenate(([0.0], vn1[:-1]))
    o2 = (1.0 + c2sum) * vn2 - np.concatenate(([0.0], vn2[:-1])) + e2
    x1 = x1.tolist()
    o1 = o1.tolist()
    o2 = o2.tolist()

    lim1, lim2 = p.swing_1, p.swing_2
    thr0 = p.cmp_vos
    hh = 0.5 * p.cmp_hyst
    y1 = y2 = 0.0
    v = -1.0
    if state is not None and state:
        y1, y2, v = float(state["y1"]), float(state["y2"]), float(state["v"])
        if not (math.isfinite(y1) and math.isfinite(y2)) or v not in (1.0, -1.0):
            raise ValueError(f"state must hold finite y1, y2 and v = +/-1, not {state}")
    bits = np.zeros(n, dtype=np.int8)
    t1 = np.zeros(n) if trace is not None else None
    t2 = np.zeros(n) if trace is not None else None
    for k in range(n):
        bits[k] = 1 if v > 0 else 0
        if t1 is not None:
            t1[k] = y1
            t2[k] = y2
        y1n = ((1.0 + g1) * y1 + a1 * x1[k] - b1 * v * vref) / d1 + o1[k]
        y2n = ((1.0 + g2) * y2 + a2 * y1 - b2 * v * vref) / d2 + o2[k]
        if settle1:
            y1n -= settle_error(y1n - y1, tau1, sr1, tp)
        if settle2:
            y2n -= settle_error(y2n - y2, tau2, sr2, tp)
        y1 = min(max(y1n, -lim1), lim1)
        y2 = min(max(y2n, -lim2), lim2)
        v = 1.0 if y2 > thr0 - hh * v else -1.0
    if trace is not None:
        trace["y1"] = t1
        trace["y2"] = t2
    if state is not None:
        state.update(y1=y1, y2=y2, v=v)
    return bits
