# ==========================================================================
# dc.py: post script of benches/dc.sp
# ==========================================================================
import numpy as np

from .bitstream import RUN_COLUMNS, mean_error_pct, read_run
from .runfile import record_path, run_main
from .wave import emit, read_table

NCYCLES = 320


def main():
    run = read_run(read_table(record_path("dc.dat"), need=RUN_COLUMNS), NCYCLES)
    u_dc = float(np.mean(run["u"]))
    emit("mean_err_pct", mean_error_pct(run["bits"], u_dc))
    emit("bs_mean", float(np.mean(run["bits"])))
    emit("dac_moves", run["dac_moves"], "{:.0f}")
    emit("headroom_v", run["headroom_v"])
    emit("rdy_us", run["t_rdy"] * 1e6)


if __name__ == "__main__":
    run_main(main)
