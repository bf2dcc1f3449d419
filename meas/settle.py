# ==========================================================================
# settle.py: post script of benches/settle.sp
# ==========================================================================
import numpy as np

from .phases import windows
from .runfile import record_path, run_main
from .settling import settle_time
from .wave import WaveError, emit, read_table

COLUMNS = ("v(rdy)", "v(vdd)", "v(xdut.p1)", "v(xdut.p1e)", "v(xdut.p2)", "v(xdut.p2e)",
           "v(xdut.y1p)", "v(xdut.y1n)")
STEP_V = -0.45  # a1·(-FS - Vref) = 0.25·(-1.8 V), in the second phi2 after RDY
BEFORE = 2e-9
STEP_CYCLE = 2  # the second phi2 after RDY (windows() counts from 1)


def analyse(tab, prefix="xdut.", y1=("v(xdut.y1p)", "v(xdut.y1n)"), t_from=None):
    """(step in V, settling time in s) of y1 in phi2 number STEP_CYCLE after RDY (or after t_from,
    for a record with no RDY; see phases.windows)."""
    vdd = float(np.median(tab["v(vdd)"]))
    _, win = windows(tab, vdd, STEP_CYCLE, prefix=prefix, t_from=t_from)
    t0, t_end = win["phi2"][STEP_CYCLE - 1]
    y1 = tab[y1[0]] - tab[y1[1]]
    # the switches kick y1 at phi2's rise itself: the step starts from y1 just before it
    step = float(np.interp(t_end, tab["time"], y1) - np.interp(t0 - BEFORE, tab["time"], y1))
    if abs(step - STEP_V) > 0.1 * abs(STEP_V):
        raise WaveError(f"the step of phi2 number {STEP_CYCLE} is {step:.4f} V, not {STEP_V} V")
    return step, settle_time(tab["time"], y1, t0, t_end, 1e-3, before=BEFORE)


def main():
    step, ts = analyse(read_table(record_path("settle.dat"), need=COLUMNS))
    emit("step_v", step)
    emit("settle_ns", ts * 1e9)


if __name__ == "__main__":
    run_main(main)
