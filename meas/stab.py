"""Post script of benches/stab.sp: phase margins estimated from each loop's ringing."""
import numpy as np

from .phases import windows
from .runfile import record_path, run_main
from .settling import pm_from_response
from .wave import WaveError, emit, read_table

COLUMNS = ("v(rdy)", "v(vdd)", "v(xdut.p1)", "v(xdut.p1e)", "v(xdut.p2)", "v(xdut.p2e)",
           "v(xdut.y1p)", "v(xdut.y1n)", "v(xdut.y2p)", "v(xdut.y2n)")
MIN_EXCURSION = 50e-6  # a response smaller than this is no measurement
CYCLE = 3  # the cycle after RDY whose phases are read: the release from wake has died out by then
EDGE = 10e-9  # each window ends this long before its early phase falls: the comparator's reset and the
# early phase's own edge kick y2 from 3.5 ns before P1E's mid-swing at ss, 85 C (stab bench)


def margin(t, v, window, name):
    t0, t1 = window[0], window[1] - EDGE
    keep = (t >= t0) & (t <= t1)
    e = v[keep] - np.interp(t1, t, v)
    if np.max(np.abs(e)) < MIN_EXCURSION:
        raise WaveError(f"{name}: the response is under {MIN_EXCURSION * 1e6:.0f} uV, no margin read")
    pm = pm_from_response(t, v, t0, t1)
    emit(name, pm)
    return pm


def worst(values):
    """The least of the margins (the worst loop)."""
    if not values:
        raise WaveError("no margin measured")
    return min(values)


def main():
    tab = read_table(record_path("stab.dat"), need=COLUMNS)
    t = tab["time"]
    vdd = float(np.median(tab["v(vdd)"]))
    _, win = windows(tab, vdd, CYCLE + 1)
    dm1 = tab["v(xdut.y1p)"] - tab["v(xdut.y1n)"]
    dm2 = tab["v(xdut.y2p)"] - tab["v(xdut.y2n)"]
    cm1 = (tab["v(xdut.y1p)"] + tab["v(xdut.y1n)"]) / 2
    cm2 = (tab["v(xdut.y2p)"] + tab["v(xdut.y2n)"]) / 2
    k = CYCLE
    dm = [margin(t, dm1, win["phi2"][k], "pm_dm_int1_phi2"),
          margin(t, dm1, win["phi1"][k], "pm_dm_int1_phi1"),
          margin(t, dm2, win["phi2"][k], "pm_dm_int2_phi2"),
          margin(t, dm2, win["phi1"][k], "pm_dm_int2_phi1")]
    cm = [margin(t, cm1, win["phi2"][k], "pm_cm_int1_phi2"),
          margin(t, cm2, win["phi2"][k], "pm_cm_int2_phi2")]
    emit("pm_dm_deg", worst(dm))
    emit("pm_cm_deg", worst(cm))


if __name__ == "__main__":
    run_main(main)
