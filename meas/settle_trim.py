# ==========================================================================
# settle_trim.py: post script of benches/settle_trim.sp
# ==========================================================================
"""The first integrator's full-scale step at trim codes +127 and -127 (V5), on the short deck.

Records settle-p127.dat and settle-m127.dat (in $SIGNOFF_DIR or the folder given): the bench clocks
the blocks from t = 0, so cycles count from 0 (no RDY); the step is in the second phi2, as in the
whole-macro settle bench. Figures: step_p127_v, settle_p127_ns, the same for m127, and
settle_trim_ns, the later of the two."""
import os

from .runfile import record_folder, run_main
from .settle import analyse
from .wave import emit, read_table

COLUMNS = ("v(vdd)", "v(p1)", "v(p1e)", "v(p2)", "v(p2e)", "v(op1)", "v(on1)")
TAGS = ("p127", "m127")


def main(argv=None):
    d = record_folder(argv)
    worst = None
    for tag in TAGS:
        tab = read_table(os.path.join(d, f"settle-{tag}.dat"), need=COLUMNS)
        step, ts = analyse(tab, prefix="", y1=("v(op1)", "v(on1)"), t_from=0.0)
        emit(f"step_{tag}_v", step)
        emit(f"settle_{tag}_ns", ts * 1e9)
        worst = ts if worst is None else max(worst, ts)
    emit("settle_trim_ns", worst * 1e9)


if __name__ == "__main__":
    run_main(main)
