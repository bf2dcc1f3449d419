# ==========================================================================
# settle_trim.py: post script of benches/settle_trim.sp
# ==========================================================================
import os

from .runfile import record_folder, run_main
from .settle import analyse
from .wave import emit, read_table

# the bench clocks from t = 0: cycles count from 0 (no RDY); step in the second phi2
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
