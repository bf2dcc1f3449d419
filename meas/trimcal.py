# ==========================================================================
# trimcal.py: post script of benches/trimcal.sp: the production trim from each start state
# ==========================================================================
import os

from tb import reader_session, trimcal
from tb.trim_procedure import calibrate

from .runfile import record_folder, run_main
from .trimdac import read_points
from .wave import WaveError, emit

START_STATES = 9       # each a seed of the tester's waits (tb/trimcal.py): seeds 0 to 8
CM_MAX       = 10e-3   # alive (R7): each point's output CM within 10 mV of VCM, V


def read_table(path):
    """{code: Vos in V} from trimcal.txt: the trim DAC bench's table, with code 0 among its codes
    and every point alive."""
    return read_points(path, need=(0,), cm_max=CM_MAX)


def worst(results):
    """The calibration with the largest |offset| after trim: results are (state, code, Vos in V,
    reads); on a tie, the first."""
    if not results:
        raise WaveError("no calibration ran")
    return max(results, key=lambda r: abs(r[2]))


def run(vos, work, states=START_STATES):
    """[(state, code, Vos after trim in V, reads)], one calibration from each start state, in
    one Icarus session."""
    vvp = reader_session.build(work)
    out = []
    with reader_session.ReaderSession(vvp) as s:
        for seed in range(states):
            t = trimcal.Tester(vos, s, seed)
            code = calibrate(t)
            if code not in vos:
                raise WaveError(f"start state {seed}: the procedure kept code {code}, not in the table")
            out.append((seed, code, vos[code], len(t.reads)))
    return out


def main():
    work = record_folder()
    vos = read_table(os.path.join(work, "trimcal.txt"))
    results = run(vos, work)
    for seed, code, v, n in results:
        print(f"trimcal: start state {seed}: code {code:+d}, {v * 1e3:+.4f} mV after trim, {n} reads")
    seed, code, v, _ = worst(results)
    emit("resid_mv", abs(v) * 1e3)
    emit("code_worst", code)
    emit("state_worst", seed)
    emit("best_mv", min(abs(x) for x in vos.values()) * 1e3)
    emit("reads_max", max(r[3] for r in results))


if __name__ == "__main__":
    run_main(main)
