#!/usr/bin/env python3
# ==========================================================================
# runtimes.py: run-time table of README.md from a signoff run
# ==========================================================================
import os
import sys

# python3 doc/runtimes.py [build/signoff/saccade]
# wall time: from run.sp (a deck) or command.log.cmd (a command) to the last file written, under
# the run's load;
# seconds per clock cycle from the conv record's last time point
TCLK = 500e-9  # the benches' clock period (benches/macro.inc, tclk)


def run_seconds(folder):
    first = [f for f in ("run.sp", "command.log.cmd") if os.path.isfile(os.path.join(folder, f))]
    if not first:
        raise ValueError(f"{folder}: neither a deck (run.sp) nor a command (command.log.cmd)")
    start = os.path.getmtime(os.path.join(folder, first[0]))
    end = max(os.path.getmtime(os.path.join(folder, f)) for f in os.listdir(folder))
    if end <= start:
        raise ValueError(f"{folder}: no file written after its deck")
    return end - start


def last_time(record):
    with open(record, "rb") as f:
        f.seek(0, os.SEEK_END)
        f.seek(max(0, f.tell() - 4096))
        lines = f.read().decode().strip().splitlines()
    return float(lines[-1].split()[0])


def table(root):
    spec = os.path.join(root, "spec")
    if not os.path.isdir(spec):
        raise SystemExit(f"{spec} does not exist: run signoff first")
    rows = []
    for bench in sorted(os.listdir(spec)):
        if not os.path.isdir(os.path.join(spec, bench)):
            continue  # table.md, values.csv
        runs = sorted(os.listdir(os.path.join(spec, bench)))
        secs = [run_seconds(os.path.join(spec, bench, r)) for r in runs]
        if not secs:
            raise SystemExit(f"{bench}: no runs")
        worst = max(range(len(secs)), key=lambda i: secs[i])
        rows.append((bench, len(secs), secs[worst], runs[worst], sum(secs)))
    out = ["| bench | runs | longest run | at | all runs together |", "|---|---|---|---|---|"]
    for bench, n, w, at, tot in rows:
        out.append(f"| {bench} | {n} | {w / 60:.1f} min | {at} | {tot / 60:.1f} min |")
    conv = os.path.join(spec, "conv", "tt")
    if os.path.isdir(conv):
        cycles = last_time(os.path.join(conv, "conv.dat")) / TCLK
        s = run_seconds(conv)
        out.append("")
        out.append(f"Whole macro on transistors (conv at tt): {cycles:.0f} clock cycles in {s / 60:.1f} min, "
                   f"{s / cycles:.2f} s per clock cycle of wall time under the run's load.")
    return "\n".join(out)


if __name__ == "__main__":
    print(table(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/saccade"))
