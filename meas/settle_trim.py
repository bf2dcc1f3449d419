# ==========================================================================
# settle_trim.py: post script of benches/settle_trim.sp
# ==========================================================================
import os

from .runfile import record_folder, run_main
from .settle import analyse
from .wave import emit, read_table

# the bench clocks from t = 0: cycles count from 0 (no RDY); step in the second phi2, held
COLUMNS = ("v(vdd)", "v(p1)", "v(p1e)", "v(p2)", "v(p2e)", "v(op1)", "v(on1)")
TAGS = ("p127", "m127")


def main(argv=None):
    d = record_folder(argv)
    # both records read and judged before any figure is printed: a bad one prints none
    figs = [(tag, analyse(read_table(os.path.join(d, f"settle-{tag}.dat"), need=COLUMNS), prefix="",
                          y1=("v(op1)", "v(on1)"), t_from=0.0)) for tag in TAGS]
    for tag, (step, ts, err) in figs:
        emit(f"step_{tag}_v", step)
        emit(f"settle_{tag}_ns", ts * 1e9)
        emit(f"p2end_err_{tag}_ppm", err * 1e6)
    emit("settle_trim_ns", max(ts for _, (_, ts, _) in figs) * 1e9)


if __name__ == "__main__":
    run_main(main)
