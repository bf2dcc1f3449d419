# ==========================================================================
# stab.py: post script of benches/stab.sp
# ==========================================================================
import os

import numpy as np

from .loop import phase_margin, tian, two_node
from .runfile import record_folder, run_main
from .wave import WaveError, crossings, emit, read_table, value_at

# records: stab-dmK-TAG-phN-{v,i}.dat (Tian), stab-cmK-TAG-phN-{o,c}.dat (outputs, then CMC),
# stab-tran.dat (the kick); K ota, TAG trim code, N phase; every one required
AC_COLUMNS = ("vr", "vi", "ir", "ii")
TRAN_COLUMNS = ("v(op1)", "v(on1)", "v(op2)", "v(on2)", "v(vcm)", "v(p2e)", "v(vdd)")
TAGS = ("0", "p127", "m127")
OTAS = (1, 2)
PHASES = (1, 2)
T_KICK = 4.05e-6    # the kick's start in the deck: cycle 8's phi1 (8 x 500 ns + 50 ns)
KICK_MIN = 30e-3    # the kick must move the output common mode by at least this
KICK_BACK = 10      # the end of phi2 after the kick at which the common mode is judged
BAND = 10e-3        # ... within this of VCM: the offset benches' alive band (R7)


def read_ac(path):
    """(frequency, first complex column vr + j vi, second ir + j ii) of one .ac record."""
    tab = read_table(path, need=AC_COLUMNS)
    f = tab["time"]  # the first column, the sweep's scale
    return f, tab["vr"] + 1j * tab["vi"], tab["ir"] + 1j * tab["ii"]


def same_axis(fa, fb, path):
    if fa.size != fb.size or np.any(np.abs(fa - fb) > 1e-9 * fa):
        raise WaveError(f"{path}: its frequencies differ from its pair's")


def dm_margin(d, k, tag, n):
    pv = os.path.join(d, f"stab-dm{k}-{tag}-ph{n}-v.dat")
    pi = os.path.join(d, f"stab-dm{k}-{tag}-ph{n}-i.dat")
    f, v1, i1 = read_ac(pv)
    f2, v2, i2 = read_ac(pi)
    same_axis(f, f2, pi)
    return phase_margin(f, tian(v1, i1, v2, i2))


def cm_margin(d, k, tag, n):
    po = os.path.join(d, f"stab-cm{k}-{tag}-ph{n}-o.dat")
    pc = os.path.join(d, f"stab-cm{k}-{tag}-ph{n}-c.dat")
    f, va_o, vb_o = read_ac(po)
    f2, va_c, vb_c = read_ac(pc)
    same_axis(f, f2, pc)
    return phase_margin(f, two_node(va_o, vb_o, va_c, vb_c))


def kick(t, cm, vcm, p2e, vdd, t_kick=T_KICK):
    """(largest |cm - cm(t_kick)| in the cycle after the kick, |cm - vcm| at the end of the
    KICK_BACK-th phi2 after it)."""
    ends = crossings(t, p2e, vdd / 2, rising=False)
    ends = ends[ends > t_kick]
    if ends.size < KICK_BACK:
        raise WaveError(f"only {ends.size} phi2 ends after the kick")
    w = (t >= t_kick) & (t <= t_kick + 500e-9)
    if np.count_nonzero(w) < 3:
        raise WaveError("too few samples in the cycle after the kick")
    before = float(value_at(t, cm, [t_kick])[0])
    seen = float(np.max(np.abs(cm[w] - before)))
    back = float(abs(value_at(t, cm - vcm, [ends[KICK_BACK - 1]])[0]))
    return seen, back


def main(argv=None):
    d = record_folder(argv)
    worst = {}
    for k in OTAS:
        for tag in TAGS:
            for n in PHASES:
                for kind, fn in (("dm", dm_margin), ("cm", cm_margin)):
                    pm, fc = fn(d, k, tag, n)
                    emit(f"pm_{kind}_int{k}_{tag}_ph{n}", pm)
                    emit(f"fc_{kind}_int{k}_{tag}_ph{n}_mhz", fc / 1e6)
                    key = (kind, tag == "0")
                    worst[key] = pm if key not in worst else min(worst[key], pm)
    tab = read_table(os.path.join(d, "stab-tran.dat"), need=TRAN_COLUMNS)
    t = tab["time"]
    vdd = float(np.median(tab["v(vdd)"]))
    failed = []
    for k in OTAS:
        cm = (tab[f"v(op{k})"] + tab[f"v(on{k})"]) / 2
        seen, back = kick(t, cm, tab["v(vcm)"], tab["v(p2e)"], vdd)
        emit(f"cm_kick_int{k}_mv", seen * 1e3)
        emit(f"cm_back_int{k}_mv", back * 1e3)
        if seen < KICK_MIN:
            failed.append(f"int{k}: the kick moved the common mode by {seen * 1e3:.1f} mV only")
        if back > BAND:
            failed.append(f"int{k}: {back * 1e3:.2f} mV from VCM {KICK_BACK} cycles after the kick")
    if failed:
        raise WaveError("; ".join(failed))
    emit("pm_dm_deg", worst[("dm", True)])
    emit("pm_cm_deg", worst[("cm", True)])
    emit("pm_dm_trim_deg", worst[("dm", False)])
    emit("pm_cm_trim_deg", worst[("cm", False)])


if __name__ == "__main__":
    run_main(main)
