# ==========================================================================
# flow/report.py: routing violations and corner slacks from the flow's reports
# ==========================================================================
import os
import re
import sys

# ---- where the stock flow writes ----
PLATFORM = "sky130hd"
DESIGN   = "offset_reader"
VARIANT  = "base"

ROUTE_LOG   = ("logs", "5_2_route.log")
ROUTE_DRC   = ("reports", "5_route_drc.rpt")
CORNER_RPT  = ("reports", "6_corner_slack.rpt")

# ---- sections of 6_corner_slack.rpt (flow/corners.tcl) ----
SECTIONS = {("setup", "slow"): "max", ("hold", "fast"): "min",
            ("setup", "fast"): "max", ("hold", "slow"): "min"}

RE_DRT_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
RE_DRT_DONE  = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.\s*$")
RE_ANT_NETS  = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$")
RE_SECTION   = re.compile(r"^==== (\S+) (\S+)\s*$")
RE_SLACK     = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
RE_PATH_TYPE = re.compile(r"^Path Type: (\S+)\s*$")
RE_CORNER    = re.compile(r"^Corner: (\S+)\s*$")


class ReportError(Exception):
    pass


def path_of(work, kind, name):
    return os.path.join(work, kind, PLATFORM, DESIGN, VARIANT, name)


def read_text(path):
    if not os.path.isfile(path):
        raise ReportError(f"missing report {path}")
    with open(path, encoding="utf-8", errors="strict") as f:
        return f.read()


# ---- routing ----
def route_violations(log_text, drc_text):
    """Detailed router's last count plus the antenna checker's last net count."""
    lines = log_text.splitlines()
    done = [i for i, s in enumerate(lines) if RE_DRT_DONE.match(s)]
    if not done:
        raise ReportError("the route log has no 'Complete detail routing'")
    counts = [int(m.group(1)) for s in lines[:done[-1]] if (m := RE_DRT_COUNT.match(s))]
    if not counts:
        raise ReportError("the route log has no violation count before the end of detailed routing")
    ant = [int(m.group(1)) for s in lines if (m := RE_ANT_NETS.match(s))]
    if not ant:
        raise ReportError("the route log has no antenna net count")
    drc = counts[-1]
    listed = sum(1 for s in drc_text.splitlines() if s.strip().startswith("violation type"))
    if drc > 0 and listed == 0:
        raise ReportError(f"the route log counts {drc} violations and the DRC report lists none")
    if drc == 0 and listed > 0:
        raise ReportError(f"the route log counts no violation and the DRC report lists {listed}")
    return drc + ant[-1]


# ---- slack ----
def corner_slacks(text):
    """Worst slack in ns of each (check, corner) section, over its path groups."""
    found = {}
    key = None
    path = None
    for n, line in enumerate(text.splitlines(), 1):
        m = RE_SECTION.match(line)
        if m:
            if path is not None:
                raise ReportError(f"line {n}: the path from line {path['start']} has no slack line")
            key = (m.group(1), m.group(2))
            if key not in SECTIONS:
                raise ReportError(f"line {n}: unknown section {line.strip()!r}")
            if key in found:
                raise ReportError(f"line {n}: section {line.strip()!r} twice")
            found[key] = []
            continue
        if key is None:
            if line.strip() and not line.startswith("#"):
                raise ReportError(f"line {n}: text before the first section")
            continue
        if line.startswith("Startpoint:"):
            if path is not None:
                raise ReportError(f"line {n}: the path from line {path['start']} has no slack line")
            path = {"start": n, "type": None, "corner": None}
            continue
        m = RE_PATH_TYPE.match(line) or RE_CORNER.match(line)
        if m:
            if path is None:
                raise ReportError(f"line {n}: {line.strip()!r} outside a path")
            path["type" if line.startswith("Path Type") else "corner"] = m.group(1)
            continue
        m = RE_SLACK.match(line)
        if m:
            if path is None:
                raise ReportError(f"line {n}: a slack line outside a path")
            try:
                slack = float(m.group(1))
            except ValueError:
                raise ReportError(f"line {n}: slack {m.group(1)!r} is no number") from None
            if path["type"] != SECTIONS[key] or path["corner"] != key[1]:
                raise ReportError(f"line {n}: a path of type {path['type']} at corner "
                                  f"{path['corner']} in section {key}")
            if (slack < 0) != (m.group(2) == "VIOLATED"):
                raise ReportError(f"line {n}: slack {slack} marked {m.group(2)}")
            found[key].append(slack)
            path = None
    if path is not None:
        raise ReportError(f"the path from line {path['start']} has no slack line")
    for k in SECTIONS:
        if k not in found:
            raise ReportError(f"no section {k[0]} {k[1]}")
        if not found[k]:
            raise ReportError(f"section {k[0]} {k[1]} holds no path")
    return {k: min(v) for k, v in found.items()}


# ---- figures ----
def figures(work):
    log = read_text(path_of(work, *ROUTE_LOG))
    drc = read_text(path_of(work, *ROUTE_DRC))
    slack = corner_slacks(read_text(path_of(work, *CORNER_RPT)))
    return [("route_violations", route_violations(log, drc)),
            ("setup_slack_ns", slack[("setup", "slow")]),
            ("hold_slack_ns", slack[("hold", "fast")]),
            ("setup_fast_slack_ns", slack[("setup", "fast")]),
            ("hold_slow_slack_ns", slack[("hold", "slow")])]


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m flow.report WORK_HOME", file=sys.stderr)
        return 2
    try:
        for name, value in figures(argv[1]):
            print(f"{name} = {value}")
    except (ReportError, OSError, UnicodeDecodeError) as e:
        print(f"flow report: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
