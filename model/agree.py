# ==========================================================================
# model/agree.py: the model against the transistors, DC at +FS/2
# ==========================================================================
import os
import subprocess

import numpy as np

from meas.bitstream import RUN_COLUMNS, read_run
from meas.runfile import run_main
from meas.wave import WaveError, emit, read_table

from .blocks import CMP_VOS_MM, corner_params
from .loop import simulate

# ---- window (Architecture and budgets, section Modes) ----
NCYCLES = 320                 # from RDY's rise
VREF    = 0.9                 # V, full scale
SPAN    = 1.8                 # V, full-scale span
SEED    = 1                   # the model's noise and mismatch draw
DECK    = "benches/dc.sp"     # the dc row's deck: the same bench around the same macro


def diff_pct(bits_t, bits_m, vref=VREF, span=SPAN):
    """|mean(bits_t) - mean(bits_m)|·vref in % of span; bits +1/-1, equal lengths."""
    a = np.asarray(bits_t, float)
    b = np.asarray(bits_m, float)
    if a.size == 0 or a.size != b.size:
        raise ValueError(f"records of {a.size} and {b.size} bits")
    if not (np.all(np.isin(a, (-1.0, 1.0))) and np.all(np.isin(b, (-1.0, 1.0)))):
        raise ValueError("bits must be +1 or -1")
    return abs(a.mean() - b.mean()) * vref / span * 100.0


def transistor_deck(root, header, netlist):
    """The dc row's deck, with the corner's header and the listed cells (ota1 extracted)."""
    with open(os.path.join(root, DECK)) as f:
        body = f.read().replace("$ROOT", root)
    return (f"* agree: whole macro on transistors, DC at +FS/2, {NCYCLES} cycles from RDY\n"
            f".include {header}\n.include {netlist}\n" + body)


def run_transistors(workdir):
    root = os.getcwd()
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    deck = os.path.join(workdir, "agree.sp")
    record = os.path.join(workdir, "dc.dat")
    if os.path.exists(record):
        os.remove(record)                 # a stale record is never read
    with open(deck, "w") as f:
        f.write(transistor_deck(root, header, netlist))
    with open(os.path.join(workdir, "agree.log"), "w") as log:
        rc = subprocess.run(["ngspice", "-b", deck], cwd=workdir, stdout=log,
                            stderr=subprocess.STDOUT).returncode
    if rc != 0:
        raise WaveError(f"ngspice exited {rc} (agree.log)")
    return read_run(read_table(record, need=RUN_COLUMNS), NCYCLES)


def main():
    workdir = os.environ.get("SIGNOFF_DIR")
    if not workdir:
        raise WaveError("SIGNOFF_DIR is not set")
    # the model as the transistors run: devices silent in a transient, no mismatch (capacitors, ota1's
    # trimmed offset, the comparator's offset), so no kT/C, OTA noise or mismatch terms
    p = corner_params(workdir)
    p = p.quiet().replace(sig_cs1=0.0, sig_ci1=0.0, sig_cs2=0.0, sig_cd2=0.0, sig_ci2=0.0,
                          vos1=0.0, cmp_vos=p.cmp_vos - CMP_VOS_MM)
    run = run_transistors(workdir)
    u = float(np.mean(run["u"]))
    bits_m = 2.0 * simulate(np.full(NCYCLES, u), p, np.random.default_rng(SEED)) - 1.0
    emit("diff_pct", diff_pct(run["bits"], bits_m))
    emit("mean_transistors", float(np.mean(run["bits"])))
    emit("mean_model", float(np.mean(bits_m)))
    emit("u_v", u)


if __name__ == "__main__":
    run_main(main)
