# ==========================================================================
# model/bench.py: the model bench: block runs, then SNDR of a -6 dBFS sine
# ==========================================================================
import dataclasses
import json
import math
import os
import resource
import sys
import time

import numpy as np

from meas.wave import emit

from .blocks import corner_params
from .loop import simulate
from .params import FS, OSR
from .spectrum import analyse_bits

N_CYCLES  = 1 << 16
TONE_BIN  = 33            # coherent: 33 fs / 2^16 = 1007.1 Hz, the 1 kHz test tone
AMPLITUDE = 0.45          # V differential: -6.02 dBFS of the 0.9 V full scale
SEED      = 1


def sine(n=N_CYCLES, k=TONE_BIN, amp=AMPLITUDE):
    return amp * np.sin(2.0 * np.pi * k * np.arange(n) / n)


def run_model(p, seed=SEED, n=N_CYCLES, k=TONE_BIN, amp=AMPLITUDE):
    """The model on the test sine: (spectrum figures, peak |y1|, peak |y2|)."""
    tr = {}
    bits = simulate(sine(n, k, amp), p, np.random.default_rng(seed), trace=tr)
    res = analyse_bits(bits, f0=k * FS / n)
    return res, float(np.max(np.abs(tr["y1"]))), float(np.max(np.abs(tr["y2"])))


def main():
    t0 = time.process_time()
    seed = int(os.environ.get("SIGNOFF_SEED") or SEED)
    p = corner_params()
    for name, val in (("a1", p.a1), ("a2", p.a2), ("b2", p.b2), ("cs1_pf", p.cs1 * 1e12),
                      ("ota1_a0_db", 20 * math.log10(p.a0_1)), ("ota1_gbw_mhz", p.gbw_1 / 1e6),
                      ("ota1_sr_v_us", p.sr_1 / 1e6), ("ota1_swing_v", p.swing_1),
                      ("ota2_a0_db", 20 * math.log10(p.a0_2)),
                      ("ota2_gbw_mhz", p.gbw_2 / 1e6), ("ota2_sr_v_us", p.sr_2 / 1e6),
                      ("ota2_swing_v", p.swing_2),
                      ("ota1_vn_white_nv", p.vn_th_1 * 1e9),
                      ("ota1_vn_1k_nv", math.sqrt(p.vn_kf_1 / 1e3) * 1e9),
                      ("ota2_vn_white_nv", p.vn_th_2 * 1e9),
                      ("ota2_vn_1k_nv", math.sqrt(p.vn_kf_2 / 1e3) * 1e9),
                      ("cmp_offset_mv", p.cmp_vos * 1e3), ("cmp_hyst_mv", p.cmp_hyst * 1e3),
                      ("ota1_vos_mv", p.vos1 * 1e3), ("temp_c", p.temp_c)):
        emit(name, val)
    print("model: OTA noise is an estimate from .noise (ngspice has no periodic noise analysis), "
          "injected as seeded noise shaped to its white and 1/f densities; ota1's offset is the "
          "offset_trimmed row's bound, the comparator's mismatch offset the comparator_offset row's")
    # the corner's parameters beside the run, for the plots and sweeps outside CI (make sndr)
    with open(os.path.join(os.environ["SIGNOFF_DIR"], "params.json"), "w") as f:
        json.dump({"corner": os.environ.get("SIGNOFF_CORNER"), "seed": seed,
                   "params": dataclasses.asdict(p)}, f, indent=1)
    res, y1pk, y2pk = run_model(p, seed)
    print(f"model: {N_CYCLES} cycles, tone {res['f0_hz']:.1f} Hz at {res['sig_dbfs']:.2f} dBFS, "
          f"OSR {OSR}, seed {seed}")
    emit("sndr_db", res["sndr_db"])
    emit("snr_db", res["snr_db"])
    emit("thd_db", res["thd_db"])
    emit("noise_db", res["noise_db"])
    emit("sig_dbfs", res["sig_dbfs"])
    emit("y1_peak_v", y1pk)
    emit("y2_peak_v", y2pk)
    ch = resource.getrusage(resource.RUSAGE_CHILDREN)
    emit("cpu_ngspice_s", ch.ru_utime + ch.ru_stime)
    emit("cpu_python_s", time.process_time() - t0)


if __name__ == "__main__":
    try:
        main()
    except Exception as e:  # a block run or a figure that fails is never a pass
        print(f"model: error: {type(e).__name__}: {e}", file=sys.stderr)
        sys.exit(1)
