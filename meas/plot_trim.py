# ==========================================================================
# plot_trim.py: the trim DAC's transfer curve, from the trim bench's logs
# ==========================================================================
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .runfile import run_main  # noqa: E402
from .wave import WaveError  # noqa: E402

# benches/trim.sp echoes one line a code: the offset in volts under the label vos_mv
POINT = re.compile(r"^trim point: code (\S+) vos_mv (\S+) vcm_err_mv (\S+)\s*$")
NPOINTS = 16                  # codes 0, each carry, +/-127, -16


def trim_points(text):
    """[(code, offset in mV)] from a trim run's log, sorted by code; a short or garbled log raises."""
    pts = []
    for ln in text.splitlines():
        if not ln.startswith("trim point:"):
            continue
        m = POINT.match(ln)
        if not m:
            raise WaveError(f"unparsed trim point: {ln!r}")
        try:
            code, vos = int(m.group(1)), float(m.group(2))
        except ValueError:
            raise WaveError(f"unparsed trim point: {ln!r}") from None
        pts.append((code, vos * 1e3))
    if len(pts) != NPOINTS:
        raise WaveError(f"{len(pts)} trim points, need {NPOINTS}")
    return sorted(set(pts))


def main():
    out, logs = sys.argv[1], sys.argv[2:]
    if not logs:
        raise WaveError("no trim run logs given")
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    for path in logs:
        with open(path) as f:
            pts = np.array(trim_points(f.read()))
        temp = re.search(r"temp_(-?\d+)", path)
        label = f"{temp.group(1)} C" if temp else path
        ax.plot(pts[:, 0], pts[:, 1], "o-", ms=3, lw=1, label=label)
    ax.set_xlabel("signed trim code (TRIM_S, TRIM[6:0])")
    ax.set_ylabel("offset, input-referred (mV)")
    ax.set_title("trim bench, tt, 1.8 V, ota1 extracted", fontsize=9)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    run_main(main)
