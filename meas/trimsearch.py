# ==========================================================================
# trimsearch.py: post script of benches/trimsearch.sp
# ==========================================================================
from .runfile import record_path, run_main
from .wave import WaveError, emit

# the held points' order in the deck: (temperature, supply)
HELD = (("m40", "1v7"), ("m40", "1v9"), ("27", "1v7"), ("27", "1v9"), ("85", "1v7"), ("85", "1v9"))
FIELDS = {"native": 3, "carry": 5, "held": 6}


def read_record(path):
    """{'native': [code, Vos(0) uV, residual uV], 'carry': [code, Vos(0) uV, residual uV, added uV,
    LSB uV], 'held': [six offsets uV]} from trimsearch.txt; each line once, every field a number."""
    try:
        with open(path) as f:
            lines = [ln.split() for ln in f if ln.strip()]
    except OSError as e:
        raise WaveError(f"no trim search record: {e}")
    rec = {}
    for parts in lines:
        key = parts[0]
        if key not in FIELDS or len(parts) != FIELDS[key] + 1:
            raise WaveError(f"unreadable line in {path}: {' '.join(parts)!r}")
        if key in rec:
            raise WaveError(f"line {key!r} appears twice in {path}")
        try:
            rec[key] = [float(x) for x in parts[1:]]
        except ValueError:
            raise WaveError(f"unreadable line in {path}: {' '.join(parts)!r}")
    missing = [k for k in FIELDS if k not in rec]
    if missing:
        raise WaveError(f"lines missing from {path}: {missing}")
    return rec


def figures(rec):
    """The row figures in mV: the residual is the worse of the two searches; held, the largest
    held offset in magnitude."""
    native, carry, held = rec["native"], rec["carry"], rec["held"]
    out = {
        "correction_mv": native[1] / 1e3,
        "resid_native_mv": native[2] / 1e3,
        "correction_carry_mv": carry[1] / 1e3,
        "resid_carry_mv": carry[2] / 1e3,
        "lsb_mv": carry[4] / 1e3,
    }
    if native[2] < 0 or carry[2] < 0:
        raise WaveError("a residual magnitude is negative: the record is not the deck's")
    out["resid_mv"] = max(out["resid_native_mv"], out["resid_carry_mv"])
    for (t, v), h in zip(HELD, held):
        out[f"pt_{t}_{v}_mv"] = h / 1e3
    out["held_mv"] = max(abs(h) for h in held) / 1e3
    return out


def main():
    for name, value in figures(read_record(record_path("trimsearch.txt"))).items():
        emit(name, value)


if __name__ == "__main__":
    run_main(main)
