# ==========================================================================
# tb/run_logic.py: the logic bench: bitstreams, then both Icarus benches
# ==========================================================================
import os
import re
import subprocess
import sys

from . import bitstreams

# ---- sources ----
RTL      = "rtl/offset_reader.sv"
STREAM   = "tb/offset_reader_tb.sv"
RESET    = "tb/offset_reader_reset_tb.sv"
LIMIT_S  = 600           # each tool run; a run that takes longer fails

RE_FIGURE = re.compile(r"^(\w+) = (\d+)$")


class BenchError(Exception):
    pass


def figures_of(text, names):
    """The named integer figures of a bench's output, each printed once."""
    found = {}
    for line in text.splitlines():
        m = RE_FIGURE.match(line.strip())
        if m and m.group(1) in names:
            if m.group(1) in found:
                raise BenchError(f"{m.group(1)} printed twice")
            found[m.group(1)] = int(m.group(2))
    missing = [n for n in names if n not in found]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in the bench's output")
    return found


def run(cmd, log):
    try:
        p = subprocess.run(cmd, capture_output=True, text=True, timeout=LIMIT_S)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise BenchError(f"{cmd[0]}: {e}") from None
    with open(log, "w") as f:
        f.write(p.stdout + p.stderr)
    if p.returncode != 0:
        raise BenchError(f"{' '.join(cmd)} exited {p.returncode} ({log})")
    return p.stdout


def bench(work):
    os.makedirs(work, exist_ok=True)
    stream = os.path.join(work, "logic_stream.txt")
    edges, misses = bitstreams.write(stream)
    for m in misses:
        print("miss:", m)
    out = {}
    for name, tb, args, want in (
            ("stream", STREAM, [f"+stream={stream}"], ("edges", "failures")),
            ("reset", RESET, [], ("checks", "unknown_outputs", "failures"))):
        vvp = os.path.join(work, f"{name}.vvp")
        run(["iverilog", "-g2012", "-o", vvp, RTL, tb], os.path.join(work, f"{name}_build.log"))
        out[name] = figures_of(run(["vvp", "-n", vvp] + args, os.path.join(work, f"{name}.log")), want)
    if out["stream"]["edges"] != edges:
        raise BenchError(f"the stream bench ran {out['stream']['edges']} of {edges} edges")
    failures = out["stream"]["failures"] + out["reset"]["failures"] + len(misses)
    return [("failures", failures), ("unknown_outputs", out["reset"]["unknown_outputs"]),
            ("edges", edges), ("reset_checks", out["reset"]["checks"])]


def main():
    work = os.environ.get("SIGNOFF_DIR") or os.path.join("build", "logic")
    try:
        for name, value in bench(work):
            print(f"{name} = {value}")
    except (BenchError, ValueError, OSError, ImportError) as e:
        print(f"logic bench: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
