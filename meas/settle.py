"""Post script of benches/settle.sp: the first integrator's full-scale step settling time."""
import numpy as np

from .phases import windows
from .runfile import record_path, run_main
from .settling import settle_time
from .wave import WaveError, emit, read_table

COLUMNS = ("v(rdy)", "v(vdd)", "v(xdut.p1)", "v(xdut.p1e)", "v(xdut.p2)", "v(xdut.p2e)",
           "v(xdut.y1p)", "v(xdut.y1n)")
STEP_V = -0.45  # a1·(-FS - Vref) = 0.25·(-1.8 V), in the second phi2 after RDY
BEFORE = 2e-9


def main():
    tab = read_table(record_path("settle.dat"), need=COLUMNS)
    vdd = float(np.median(tab["v(vdd)"]))
    _, win = windows(tab, vdd, 2)
    t0, t_end = win["phi2"][1]
    y1 = tab["v(xdut.y1p)"] - tab["v(xdut.y1n)"]
    # the switches kick y1 at phi2's rise itself: the step starts from y1 just before it
    step = float(np.interp(t_end, tab["time"], y1) - np.interp(t0 - BEFORE, tab["time"], y1))
    if abs(step - STEP_V) > 0.1 * abs(STEP_V):
        raise WaveError(f"the step of the second phi2 after RDY is {step:.4f} V, not {STEP_V} V")
    emit("step_v", step)
    emit("settle_ns", settle_time(tab["time"], y1, t0, t_end, 1e-3, before=BEFORE) * 1e9)


if __name__ == "__main__":
    run_main(main)
