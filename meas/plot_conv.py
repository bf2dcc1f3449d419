# ==========================================================================
# plot_conv.py: plot of the conv bench
# ==========================================================================
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .bitstream import RUN_COLUMNS, read_run, sinc_filter, track_error_pct  # noqa: E402
from .conv import NCYCLES  # noqa: E402
from .runfile import run_main  # noqa: E402
from .wave import read_table  # noqa: E402

N, ORDER = 32, 3


# python3 -m meas.plot_conv RECORD.dat OUT.png (RECORD from benches/conv.sp)
def main():
    record, out = sys.argv[1], sys.argv[2]
    run = read_run(read_table(record, need=RUN_COLUMNS), NCYCLES)
    err, lag = track_error_pct(run["bits"], run["u"], n=N, order=ORDER)
    fb = sinc_filter(run["bits"][lag:] * 0.9, N, ORDER)
    fu = sinc_filter(run["u"][:run["u"].size - lag], N, ORDER)
    k = np.arange(fb.size)
    fig, ax = plt.subplots(figsize=(6, 3), dpi=100)
    ax.plot(k, fu, label="input u, sinc3(32)", lw=2, color="0.7")
    ax.plot(k, fb, label="bitstream x 0.9 V, sinc3(32)", lw=1, color="C0")
    ax.set_xlabel(f"cycle after RDY (+{lag} cycles of delay removed)")
    ax.set_ylabel("differential (V)")
    ax.set_title(f"conv, tt, ota1 extracted: rms error {err:.3f} % of 1.8 V", fontsize=9)
    ax.legend(fontsize=7, loc="lower left")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    run_main(main)
