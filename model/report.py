# ==========================================================================
# model/report.py: SNDR per corner, level sweep and spectra, outside CI
# ==========================================================================
import glob
import json
import math
import os
import sys

import numpy as np

from .bench import AMPLITUDE, N_CYCLES, TONE_BIN, run_model, sine
from .loop import simulate
from .params import FS, OSR, VREF, Params
from .spectrum import analyse_bits, bits_to_volts, power_spectrum

LEVELS_DBFS = (-100, -90, -80, -70, -60, -50, -40, -30, -20, -12, -9, -6, -4, -3, -2, -1)


# ---- the runs of `signoff sim ... model` ----
def load_runs(out_dirs):
    runs = []
    for d in out_dirs:
        found = sorted(glob.glob(os.path.join(d, "spec", "model", "*", "params.json")))
        if not found:
            raise FileNotFoundError(f"{d}: no model run (spec/model/*/params.json)")
        for path in found:
            with open(path) as f:
                rec = json.load(f)
            p = Params(**rec["params"])
            runs.append((os.path.basename(os.path.dirname(path)), p, int(rec["seed"])))
    return runs


def plt_small():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def spectrum_db(bits):
    x = bits_to_volts(bits)
    p = power_spectrum(x)
    f = np.arange(p.size) * FS / x.size
    return f, 10 * np.log10(np.maximum(p, 1e-30) / (VREF ** 2 / 2))


# ---- make sndr: every corner and temperature, one plot ----
def corners(out_dirs, png):
    runs = load_runs(out_dirs)
    plt = plt_small()
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=90)
    worst = None
    print(f"{'run':18s} {'sndr_db':>8s} {'snr_db':>8s} {'thd_db':>8s} {'y1_pk_v':>8s} {'y2_pk_v':>8s}")
    for name, p, seed in runs:
        res, y1, y2 = run_model(p, seed)
        print(f"{name:18s} {res['sndr_db']:8.2f} {res['snr_db']:8.2f} {res['thd_db']:8.2f} {y1:8.3f} {y2:8.3f}")
        if worst is None or res["sndr_db"] < worst[1]:
            worst = (name, res["sndr_db"])
        bits = simulate(sine(), p, np.random.default_rng(seed))
        f, s = spectrum_db(bits)
        ax.semilogx(f[1:], s[1:], lw=0.5, label=f"{name}: {res['sndr_db']:.1f} dB")
    print(f"worst: {worst[0]} {worst[1]:.2f} dB (model)")
    ax.axvline(FS / (2 * OSR), color="k", lw=0.6, ls="--")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("dBFS per bin")
    ax.set_title("model: -6 dBFS 1 kHz, 2^16 cycles, Hann; block runs per corner", fontsize=8)
    ax.legend(fontsize=5, ncol=3, loc="upper left")
    ax.set_ylim(-180, 5)
    fig.tight_layout()
    fig.savefig(png)
    print(f"wrote {png}")


# ---- make sndr-sweep: SNDR against the input level ----
def sweep(out_dirs):
    for name, p, seed in load_runs(out_dirs):
        print(f"{name}: {'level_dbfs':>10s} {'sndr_db':>8s} {'y1_pk_v':>8s} {'y2_pk_v':>8s}")
        for lv in LEVELS_DBFS:
            amp = VREF * 10 ** (lv / 20)
            try:
                res, y1, y2 = run_model(p, seed, amp=amp)
                print(f"{name}: {lv:10d} {res['sndr_db']:8.2f} {y1:8.3f} {y2:8.3f}")
            except ValueError as e:
                print(f"{name}: {lv:10d} failed: {e}")


# ---- make spectrum64k: one 2^16-point spectrum, and what each noise adds ----
def spectrum64k(out_dirs, png):
    name, p, seed = load_runs(out_dirs)[0]
    cases = (("ideal loop", Params.nominal()),
             ("kT/C only", Params.nominal().replace(ktc=True, cs1=p.cs1, cs2=p.cs2, cd2=p.cd2, temp_c=p.temp_c)),
             ("OTA noise only", Params.nominal().replace(vn_th_1=p.vn_th_1, vn_kf_1=p.vn_kf_1, gbw_1=p.gbw_1,
                                                         vn_th_2=p.vn_th_2, vn_kf_2=p.vn_kf_2, gbw_2=p.gbw_2)),
             ("settling and gain only", Params.nominal().replace(a0_1=p.a0_1, gbw_1=p.gbw_1, sr_1=p.sr_1,
                                                                 a0_2=p.a0_2, gbw_2=p.gbw_2, sr_2=p.sr_2)),
             (f"all ({name})", p))
    for label, q in cases:
        res, _, _ = run_model(q, seed)
        print(f"{label:26s} sndr_db {res['sndr_db']:7.2f}  noise {res['pn']:.3e} V^2  distortion {res['pd']:.3e} V^2")
    plt = plt_small()
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=90)
    bits = simulate(sine(), p, np.random.default_rng(seed))
    f, s = spectrum_db(bits)
    ax.semilogx(f[1:], s[1:], lw=0.5)
    ax.axvline(FS / (2 * OSR), color="k", lw=0.6, ls="--")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("dBFS per bin")
    ax.set_title(f"model, {name}: 2^16 cycles, -6 dBFS at {TONE_BIN * FS / N_CYCLES:.0f} Hz", fontsize=8)
    ax.set_ylim(-180, 5)
    fig.tight_layout()
    fig.savefig(png)
    print(f"wrote {png}")


def main(argv):
    if len(argv) < 2 or argv[0] not in ("corners", "sweep", "spectrum64k"):
        raise SystemExit("usage: python3 -m model.report corners|sweep|spectrum64k [PNG] OUT_DIR...")
    if argv[0] == "corners":
        corners(argv[2:], argv[1])
    elif argv[0] == "spectrum64k":
        spectrum64k(argv[2:], argv[1])
    else:
        sweep(argv[1:])


if __name__ == "__main__":
    main(sys.argv[1:])
