# ==========================================================================
# opmargin.py: post script of benches/opmargin.sp
# ==========================================================================
from .runfile import record_path, run_main
from .wave import WaveError, emit

_OTA = ["xmt1", "xmt2", "xm1", "xm2", "xm3a", "xm3b", "xm4a", "xm4b", "xm7a", "xm7b", "xm7ca", "xm7cb",
        "xmqa", "xmqb", "xm6a", "xm6b", "xm6ca", "xm6cb", "xmrp1", "xmrp2", "xmqr", "xm6r1", "xm6r2",
        "xm6rc", "xmcs1", "xmcs2", "xmcd"]
# ota1's trim reference and DAC; bits and sign cascodes judged only where the code turns them on
_TRIM = ["xmtr1", "xmtr2", "xmrc", "xmr", "xmcb1", "xmcb2", "xmcb"]
_BITS = [f"xmb{k}" for k in range(7)]
JUDGED = ([f"xo1.{d}" for d in _OTA + _TRIM + _BITS + ["xmcp", "xmcn"]]
          + [f"xo2.{d}" for d in _OTA]
          + [f"xbias.{d}" for d in ("xmn1", "xmn2", "xmn3", "xmp1", "xmp1c", "xmp3")])
CODES = (0, 127, -127)
VOUTS_MV = (0.0, 700.0, -700.0)
SERVO_MV = 1.0  # the servo holds each output within 1 mV of its target, or the point is not the one named


def is_on(device, code):
    """Whether a trim DAC device carries current at this code: bit k where |code| has it, the sign
    cascode MCP for codes above 0 (TS = 0) and MCN below; every other judged device always."""
    name = device.split(".")[-1]
    if name in _BITS:
        return (abs(code) >> _BITS.index(name)) & 1 == 1
    if name == "xmcp":
        return code > 0
    if name == "xmcn":
        return code < 0
    return True


def read_points(path):
    """[(device, code, vout_mv, margin_mv, id_na)] of every judged device at every point; the servo's
    error checked; each point complete."""
    try:
        with open(path) as f:
            lines = [ln.split() for ln in f if ln.strip()]
    except OSError as e:
        raise WaveError(f"no operating-point record: {e}")
    seen, servo, out = set(), set(), []
    for parts in lines:
        if len(parts) != 6:
            raise WaveError(f"unreadable line in {path}: {' '.join(parts)!r}")
        try:
            vals = [float(x) for x in parts[1:]]
        except ValueError:
            raise WaveError(f"unreadable line in {path}: {' '.join(parts)!r}")
        code, vout = int(round(vals[0])), vals[1]
        point = (code, round(vout))
        if parts[0] == "servo":
            if max(abs(vals[2]), abs(vals[3])) > SERVO_MV:
                raise WaveError(f"servo off its target by {vals[2]:.3g} / {vals[3]:.3g} mV at code {code}, "
                                f"{vout:.0f} mV")
            servo.add(point)
            continue
        key = (parts[0], point)
        if key in seen:
            raise WaveError(f"{parts[0]} appears twice at code {code}, {vout:.0f} mV in {path}")
        seen.add(key)
        vds, vdsat, id_na = vals[2], vals[3], vals[4]
        out.append((parts[0], code, vout, abs(vds) - abs(vdsat), abs(id_na)))
    for code in CODES:
        for vout in VOUTS_MV:
            point = (code, round(vout))
            if point not in servo:
                raise WaveError(f"no servo line at code {code}, {vout:.0f} mV in {path}")
            missing = [d for d in JUDGED if (d, point) not in seen]
            if missing:
                raise WaveError(f"devices missing at code {code}, {vout:.0f} mV: {missing}")
    return out


def least(points):
    """(margin_mv, device, code, vout_mv) of the least margin over judged devices that are on."""
    judged = [p for p in points if p[0] in JUDGED and is_on(p[0], p[1])]
    if not judged:
        raise WaveError("no judged device in the record")
    d, code, vout, margin, _ = min(judged, key=lambda p: p[3])
    return margin, d, code, vout


def main():
    margin, d, code, vout = least(read_points(record_path("opmargin.txt")))
    print(f"opmargin: least |Vds| - |Vdsat| {margin:.1f} mV at {d}, code {code}, output {vout:.0f} mV")
    emit("margin_mv", margin)


if __name__ == "__main__":
    run_main(main)
