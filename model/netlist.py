# ==========================================================================
# model/netlist.py: the loop's capacitors, read from the netlist
# ==========================================================================
import math
import re

# ---- cap_mim_m3_1 (kit: libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_mim_m3_1.model.spice) ----
# C = camimc wc lc + cpmimc 2 (wc + lc), wc = w + m3_dw; tol_m3 (at most 0.065 um) left out.
# Mismatch, the czero line: sigma(dC/C) = 0.01 * 2.8 / sqrt(wc lc mf), one draw per instance.
M3_DW    = -0.025        # um, sky130_fd_pr__model__r+c.model.spice
MIM_PELGROM = 0.028      # relative sigma times sqrt(um^2)
MIM = {                  # libs.tech/ngspice/r+c/res_*__cap_*__lin.spice: camimc F/um^2, cpmimc F/um
    "typ":  (2.00e-15,  0.19e-15),
    "high": (2.231e-15, 0.35e-15),
    "low":  (1.778e-15, 0.03e-15),
}

LOOP_CAPS = {
    "scnet1": ("cs1p", "cs1n", "ci1p", "ci1n"),
    "scnet2": ("cs2p", "cs2n", "cd2p", "cd2n", "ci2p", "ci2n"),
}


class NetlistError(ValueError):
    pass


def subckt_lines(text, name):
    lines = []
    inside = False
    for raw in text.splitlines():
        ln = raw.strip()
        low = ln.lower()
        if low.startswith(".subckt "):
            inside = low.split()[1] == name
            continue
        if low.startswith(".ends"):
            if inside:
                return lines
            continue
        if inside:
            if ln.startswith("+") and lines:
                lines[-1] += " " + ln[1:]
            else:
                lines.append(ln)
    raise NetlistError(f"no complete .subckt {name} in the netlist")


def mim_caps(text, cell, cap="typ"):
    """{instance (lower case, no X): (C in F, relative sigma)} of the cap_mim_m3_1 in one cell."""
    if cap not in MIM:
        raise NetlistError(f"capacitor corner {cap!r} is none of {sorted(MIM)}")
    camimc, cpmimc = MIM[cap]
    out = {}
    for ln in subckt_lines(text, cell):
        tok = ln.split()
        if not tok or not tok[0].lower().startswith("x"):
            continue
        if not any(t.lower() == "sky130_fd_pr__cap_mim_m3_1" for t in tok):
            continue
        kv = dict(re.findall(r"(\w+)\s*=\s*([^\s]+)", ln.lower()))
        try:
            w, l = float(kv["w"]), float(kv["l"])
            mf = float(kv.get("mf", kv.get("m", "1")))
            m = float(kv.get("m", kv.get("mf", "1")))
        except (KeyError, ValueError):
            raise NetlistError(f"{cell}: capacitor line without numeric w, l, mf: {ln!r}") from None
        if m != mf:
            raise NetlistError(f"{cell}: m {m:g} and mf {mf:g} differ on {ln!r}")
        if w <= 0 or l <= 0 or m <= 0:
            raise NetlistError(f"{cell}: capacitor of zero or negative size: {ln!r}")
        wc, lc = w + M3_DW, l + M3_DW
        c = m * (camimc * wc * lc + cpmimc * 2.0 * (wc + lc))
        out[tok[0].lower()[1:]] = (c, MIM_PELGROM / math.sqrt(wc * lc * mf))
    return out


def loop_caps(text, cap="typ"):
    """Each loop capacitor (cs1, ci1, cs2, cd2, ci2): the mean of its two sides (F) and one side's
    relative sigma (the larger)."""
    found = {}
    for cell, names in LOOP_CAPS.items():
        caps = mim_caps(text, cell, cap)
        for n in names:
            if n not in caps:
                raise NetlistError(f"{cell}: no capacitor X{n.upper()}")
            found[n] = caps[n]
    out = {}
    for base in ("cs1", "ci1", "cs2", "cd2", "ci2"):
        (cp, sp), (cn, sn) = found[base + "p"], found[base + "n"]
        out[base] = (0.5 * (cp + cn), max(sp, sn))
    return out
