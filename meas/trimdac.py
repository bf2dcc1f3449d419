# ==========================================================================
# trimdac.py: post script of benches/trimdac.sp
# ==========================================================================
import math

from .runfile import record_path, run_main
from .wave import WaveError, emit

# the carries 2^k - 1 -> 2^k of the seven bits
CARRIES = tuple((2**k - 1, 2**k) for k in range(7))
CODES = sorted({0} | {s * c for lo, hi in CARRIES for c in (lo, hi) for s in (1, -1)})


def read_points(path, need=CODES, cm_max=None):
    """{code: Vos in V} from a DC offset table (code, Vos in uV, CM error in uV a line: trimdac.txt,
    trimcal.txt); every code once, an integer in -127..127, every code of need among them; with
    cm_max (V), every output CM error within it."""
    try:
        with open(path) as f:
            lines = [ln.split() for ln in f if ln.strip()]
    except OSError as e:
        raise WaveError(f"no offset table: {e}")
    vos = {}
    for parts in lines:
        try:
            if len(parts) != 3:
                raise ValueError
            code, v_uv, cm_uv = float(parts[0]), float(parts[1]), float(parts[2])
            if code != int(code) or abs(code) > 127 or not math.isfinite(v_uv):
                raise ValueError
        except ValueError:
            raise WaveError(f"unreadable line in {path}: {' '.join(parts)!r}") from None
        if int(code) in vos:
            raise WaveError(f"code {int(code)} appears twice in {path}")
        if cm_max is not None and not abs(cm_uv) * 1e-6 <= cm_max:
            raise WaveError(f"output CM error {cm_uv:.0f} uV at code {int(code)} in {path}: OTA not alive")
        vos[int(code)] = v_uv * 1e-6
    missing = [c for c in need if c not in vos]
    if missing:
        raise WaveError(f"codes missing from {path}: {missing}")
    return vos


def steps(vos):
    """[(label, step in V)]: each carry's step in the direction its sign moves Vos (positive codes
    move Vos up, negative codes down), so a monotonic DAC gives every step > 0."""
    out = []
    for lo, hi in CARRIES:
        out.append((f"{lo}->{hi}", vos[hi] - vos[lo]))
    for lo, hi in CARRIES:
        out.append((f"{-lo}->{-hi}", vos[-lo] - vos[-hi]))
    return out


def main():
    st = steps(read_points(record_path("trimdac.txt")))
    lo = min(st, key=lambda s: s[1])
    hi = max(st, key=lambda s: s[1])
    print(f"trimdac: least step {lo[1] * 1e3:.4f} mV at {lo[0]}, largest {hi[1] * 1e3:.4f} mV at {hi[0]}")
    emit("step_min_mv", lo[1] * 1e3)
    emit("step_max_mv", hi[1] * 1e3)


if __name__ == "__main__":
    run_main(main)
