# ==========================================================================
# wake.py: post script of benches/wake.sp
# ==========================================================================
import os

import numpy as np

from .runfile import record_folder, run_main
from .wave import WaveError, crossings, emit, read_table, value_at

# samples at each CLK rise after PD's last fall; settled value = mean of the last SETTLED;
# a start still out of band in its last SETTLED samples counts the whole record
STARTS = ("a0", "a127", "am127", "b", "c0", "c1")
COLUMNS = ("v(rdy)", "v(vdd)", "v(clk)", "v(pd)", "v(xdut.vbp)", "v(xdut.y1p)", "v(xdut.y1n)",
           "v(xdut.y2p)", "v(xdut.y2n)")
BANDS = {"vbp": 0.3e-3, "cm1": 10e-3, "cm2": 10e-3}
SETTLED = 4
# an early RDY would shorten the time: a wrong count gives no figure
WAKE_EDGES = 16  # "Architecture and budgets", section Modes (wake): RDY at the 16th clock after PD's release


def settle_after(t_samples, series, t0):
    """Seconds from t0 to the first sample after which every series stays in its band."""
    last_out = -1
    n = len(t_samples)
    for name, v in series.items():
        v = np.asarray(v, float)
        final = v[-SETTLED:].mean()
        out = np.nonzero(np.abs(v - final) > BANDS[name])[0]
        if out.size:
            last_out = max(last_out, int(out[-1]))
    if last_out >= n - SETTLED:
        return None
    return float(t_samples[last_out + 1] - t0)


def analyse(tab):
    t = tab["time"]
    vdd = float(tab["v(vdd)"][-1])
    falls = crossings(t, tab["v(pd)"], vdd / 2, rising=False)
    if falls.size == 0:
        raise WaveError("PD never falls")
    t0 = float(falls[-1])
    edges = crossings(t, tab["v(clk)"], vdd / 2, rising=True)
    edges = edges[edges > t0]
    if edges.size < 2 * SETTLED + 4:
        raise WaveError(f"only {edges.size} clock edges after PD's fall")
    rdy = crossings(t, tab["v(rdy)"], vdd / 2, rising=True)
    rdy = rdy[rdy > t0]
    if rdy.size == 0:
        raise WaveError("RDY never rises after PD's fall")
    counted = int(np.count_nonzero(edges <= rdy[0]))
    if counted != WAKE_EDGES:
        raise WaveError(f"RDY rose after {counted} clock edges from PD's fall, not {WAKE_EDGES}")
    drop = crossings(t, tab["v(rdy)"], vdd / 2, rising=False)
    if np.any(drop > rdy[0]):
        raise WaveError("RDY fell again while PD was low")
    series = {
        "vbp": value_at(t, tab["v(xdut.vbp)"], edges),
        "cm1": value_at(t, (tab["v(xdut.y1p)"] + tab["v(xdut.y1n)"]) / 2, edges),
        "cm2": value_at(t, (tab["v(xdut.y2p)"] + tab["v(xdut.y2n)"]) / 2, edges),
    }
    s = settle_after(edges, series, t0)
    if s is None:
        s = float(t[-1] - t0)
    return s, float(rdy[0] - t0)


def main(argv=None):
    d = record_folder(argv)
    worst = None
    for name in STARTS:
        s, r = analyse(read_table(os.path.join(d, f"wake_{name}.dat"), need=COLUMNS))
        emit(f"settle_{name}_us", s * 1e6)
        emit(f"rdy_{name}_us", r * 1e6)
        worst = s if worst is None else max(worst, s)
    emit("settle_us", worst * 1e6)


if __name__ == "__main__":
    run_main(main)
