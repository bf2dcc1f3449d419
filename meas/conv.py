# ==========================================================================
# conv.py: post script of benches/conv.sp
# ==========================================================================
from .bitstream import RUN_COLUMNS, read_run, track_error_pct
from .runfile import record_path, run_main
from .wave import emit, read_table

NCYCLES = 256  # one period of the fs/256 sine of benches/conv.sp


def main():
    run = read_run(read_table(record_path("conv.dat"), need=RUN_COLUMNS), NCYCLES)
    err, lag = track_error_pct(run["bits"], run["u"])
    emit("track_err_pct", err)
    emit("track_lag_cycles", lag, "{:.0f}")
    emit("headroom_v", run["headroom_v"])
    emit("dac_moves", run["dac_moves"], "{:.0f}")
    emit("rdy_us", run["t_rdy"] * 1e6)


if __name__ == "__main__":
    run_main(main)
