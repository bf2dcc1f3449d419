# ==========================================================================
# test_opmargin.py: least |Vds| - |Vdsat| of the operating-point bench (meas/opmargin.py)
# ==========================================================================
import random

import pytest

from meas import opmargin
from meas.wave import WaveError

ALL_OFF = [f"xo1.xmb{k}" for k in range(7)] + ["xo1.xmcp", "xo1.xmcn"]


def lines(margins=None, order=None, servo_err=0.0):
    """Every judged device at every point with 300 mV of Vds and 100 mV of Vdsat (PMOS negative, as
    ngspice prints them); margins: {(device, code, vout_mv): (vds_mv, vdsat_mv)} overrides."""
    margins = margins or {}
    out = []
    for code in opmargin.CODES:
        for vout in opmargin.VOUTS_MV:
            for d in opmargin.JUDGED:
                vds, vdsat = margins.get((d, code, vout), (300.0, 100.0))
                out.append(f"{d} {code} {vout:g} {vds:g} {vdsat:g} 2500")
            out.append(f"servo {code} {vout:g} {servo_err:g} 0.001 0")
    if order is not None:
        random.Random(order).shuffle(out)
    return out


def write(tmp_path, ls):
    p = tmp_path / "opmargin.txt"
    p.write_text("\n".join(ls) + "\n")
    return p


def test_known_margin_and_device(tmp_path):
    # the tail stack's lower device 37 mV above Vdsat at ss: Vds -187, Vdsat -150 (PMOS signs)
    ls = lines({("xo1.xmt1", 127, 700.0): (-187.0, -150.0)})
    m, d, code, vout = opmargin.least(opmargin.read_points(write(tmp_path, ls)))
    assert m == pytest.approx(37.0, abs=1e-9)
    assert (d, code, vout) == ("xo1.xmt1", 127, 700.0)


def test_worst_found_in_either_order(tmp_path):
    a = {("xo2.xm6cb", 0, 700.0): (180.0, 120.0), ("xbias.xmp3", -127, -700.0): (170.0, 120.0)}
    for order in (None, 1, 2, 3):
        m, d, _, _ = opmargin.least(opmargin.read_points(write(tmp_path, lines(a, order))))
        assert (m, d) == (pytest.approx(50.0), "xbias.xmp3")
    b = {("xo2.xm6cb", 0, 700.0): (170.0, 120.0), ("xbias.xmp3", -127, -700.0): (180.0, 120.0)}
    m, d, _, _ = opmargin.least(opmargin.read_points(write(tmp_path, lines(b, 4))))
    assert (m, d) == (pytest.approx(50.0), "xo2.xm6cb")


def test_off_trim_devices_not_judged_but_on_ones_are(tmp_path):
    # bit 6 and MCN collapse (no current) at code 0 and +127, where they are off: not judged
    off = {("xo1.xmb6", 0, 0.0): (1.0, 200.0), ("xo1.xmcn", 127, 0.0): (1.0, 200.0)}
    m, _, _, _ = opmargin.least(opmargin.read_points(write(tmp_path, lines(off))))
    assert m == pytest.approx(200.0)
    # at -127 both are on: judged
    on = {("xo1.xmb6", -127, 0.0): (60.0, 40.0), ("xo1.xmcn", -127, 700.0): (50.0, 40.0)}
    m, d, code, _ = opmargin.least(opmargin.read_points(write(tmp_path, lines(on))))
    assert (m, d, code) == (pytest.approx(10.0), "xo1.xmcn", -127)


def test_is_on_follows_the_code():
    assert opmargin.is_on("xo1.xmb0", 1) and not opmargin.is_on("xo1.xmb0", 2)
    assert opmargin.is_on("xo1.xmb6", -64) and not opmargin.is_on("xo1.xmb6", 63)
    assert opmargin.is_on("xo1.xmcp", 5) and not opmargin.is_on("xo1.xmcp", -5)
    assert opmargin.is_on("xo1.xmcn", -5) and not opmargin.is_on("xo1.xmcn", 0)
    assert all(not opmargin.is_on(d, 0) for d in ALL_OFF)
    assert opmargin.is_on("xo2.xmt1", 0)


def test_missing_device_fails(tmp_path):
    ls = [l for l in lines() if not l.startswith("xo1.xmr 127 0 ")]
    with pytest.raises(WaveError, match="missing"):
        opmargin.read_points(write(tmp_path, ls))


def test_missing_servo_line_fails(tmp_path):
    ls = [l for l in lines() if not l.startswith("servo -127 -700")]
    with pytest.raises(WaveError, match="servo"):
        opmargin.read_points(write(tmp_path, ls))


def test_servo_off_target_fails(tmp_path):
    with pytest.raises(WaveError, match="servo"):
        opmargin.read_points(write(tmp_path, lines(servo_err=-1.5)))


def test_garbled_and_absent_records_fail(tmp_path):
    ls = lines()
    ls[5] = ls[5].replace("300", "3oo")
    with pytest.raises(WaveError, match="unreadable"):
        opmargin.read_points(write(tmp_path, ls))
    with pytest.raises(WaveError, match="unreadable"):
        opmargin.read_points(write(tmp_path, lines() + ["xo1.xmt1 0 0 300"]))
    with pytest.raises(WaveError, match="twice"):
        opmargin.read_points(write(tmp_path, lines() + [lines()[0]]))
    with pytest.raises(WaveError, match="no operating-point record"):
        opmargin.read_points(tmp_path / "absent.txt")
