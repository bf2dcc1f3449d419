# ==========================================================================
# tests/test_plot_trim.py: reading the trim bench's points
# ==========================================================================
import pytest

from meas.plot_trim import NPOINTS, trim_points
from meas.wave import WaveError

CODES = [0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 127, -127, -16]


def log(codes=CODES, lsb=0.00018):
    return "\n".join(["noise line"] + [f"trim point: code {c} vos_mv {c * lsb:.6g} vcm_err_mv 0.001"
                                       for c in codes])


def test_known_answer():
    pts = trim_points(log())
    assert len(pts) == NPOINTS
    assert pts[0] == (-127, pytest.approx(-22.86))          # volts in the log, mV out
    assert pts[-1] == (127, pytest.approx(22.86))
    assert [c for c, _ in pts] == sorted(CODES)


@pytest.mark.parametrize("text", [
    log(CODES[:-1]),                                          # a point missing
    log().replace("vos_mv 0.00018", "vos_mv x"),              # garbled value
    log().replace("code 1 ", "code one "),                    # garbled code
    "",                                                       # empty log
])
def test_refused(text):
    with pytest.raises(WaveError):
        trim_points(text)
