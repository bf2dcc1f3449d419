# ==========================================================================
# settle.py: post script of benches/settle.sp
# ==========================================================================
import numpy as np

from .phases import windows
from .runfile import record_path, run_main
from .settling import settle_to_final
from .wave import WaveError, crossings, emit, read_table

COLUMNS = ("v(rdy)", "v(vdd)", "v(xdut.p1)", "v(xdut.p1e)", "v(xdut.p2)", "v(xdut.p2e)",
           "v(xdut.y1p)", "v(xdut.y1n)")
STEP_V = -0.45  # a1·(-FS - Vref) = 0.25·(-1.8 V), in the second phi2 after RDY (the ideal charge transfer)
BEFORE = 2e-9
STEP_CYCLE = 2  # the second phi2 after RDY (windows() counts from 1)
TOL = 1e-3      # the 0.1 % band
HOLD_MIN = 500e-9  # the step's phi2 held at least this long past its normal end (W10)


def analyse(tab, prefix="xdut.", y1=("v(xdut.y1p)", "v(xdut.y1n)"), t_from=None):
    """(step in V, settling time in s, error at the normal end of phi2 as a part of the step) of y1
    in phi2 number STEP_CYCLE after RDY (or after t_from, for a record with no RDY; see
    phases.windows). The deck stops the clock in that phi2 and holds it to the record's end: the
    final value. Its normal end is its rise plus the length of the phi2 before it (rise to P2E's
    fall)."""
    t = tab["time"]
    vdd = float(np.median(tab["v(vdd)"]))
    t_rdy, win = windows(tab, vdd, STEP_CYCLE - 1, prefix=prefix, t_from=t_from)
    r_prev, f_prev = win["phi2"][STEP_CYCLE - 2]
    rises = crossings(t, tab[f"v({prefix}p2)"], vdd / 2, True)
    rises = rises[rises > t_rdy]
    if rises.size < STEP_CYCLE:
        raise WaveError(f"fewer than {STEP_CYCLE} phi2 pulses after RDY")
    t0 = float(rises[STEP_CYCLE - 1])
    for col, rising in (("p2", False), ("p2e", False), ("p1", True)):
        if np.any(crossings(t, tab[f"v({prefix}{col})"], vdd / 2, rising) > t0):
            raise WaveError(f"{col} {'rises' if rising else 'falls'} after the step's phi2 rises at "
                            f"{t0:.4e} s: the clock was not held in that phase, so the record has no "
                            "final value")
    t_end = t0 + (f_prev - r_prev)
    if t[-1] - t_end < HOLD_MIN:
        raise WaveError(f"the step's phi2 is held {(t[-1] - t_end) * 1e9:.0f} ns past its normal "
                        f"end, not {HOLD_MIN * 1e9:.0f} ns: no final value")
    y = tab[y1[0]] - tab[y1[1]]
    # the switches kick y1 at phi2's rise itself: the step starts from y1 just before it
    step = float(y[-1] - np.interp(t0 - BEFORE, t, y))
    if abs(step - STEP_V) > 0.1 * abs(STEP_V):
        raise WaveError(f"the step of phi2 number {STEP_CYCLE} is {step:.4f} V, not {STEP_V} V")
    ts, err = settle_to_final(t, y, t0, t_end, TOL, before=BEFORE)
    if ts >= t[-1] - t0:
        print(f"settle: y1 still moves at the record's end ({t[-1] * 1e9:.0f} ns): no final value, "
              "the whole held phase is the figure")
    return step, ts, err


def main():
    step, ts, err = analyse(read_table(record_path("settle.dat"), need=COLUMNS))
    emit("step_v", step)
    emit("settle_ns", ts * 1e9)
    emit("p2end_err_ppm", err * 1e6)


if __name__ == "__main__":
    run_main(main)
