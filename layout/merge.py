# ==========================================================================
# merge.py: ota1's extraction with its parallel fingers merged
# ==========================================================================
import sys

JUNCTION = ("ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def logical_lines(text):
    """SPICE lines with their '+' continuations joined."""
    out = []
    for raw in text.splitlines():
        if raw.startswith("+") and out:
            out[-1] += " " + raw[1:].strip()
        else:
            out.append(raw.rstrip())
    return out


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_float(v):
    """A SPICE number, with its scale suffix (1.0281k, 2.5meg, 0.3u); ValueError on anything else."""
    t = v.strip().lower()
    for suf in sorted(SCALE, key=len, reverse=True):
        if t.endswith(suf):
            return float(t[: -len(suf)]) * SCALE[suf]
    return float(t)


def parse_mos(line):
    """X line of a MOS device: (name, d, g, s, b, model, params) or None for any other line."""
    tok = line.split()
    if len(tok) < 6 or not tok[0][:1] in ("X", "x") or "fet" not in tok[5]:
        return None
    params = {}
    for t in tok[6:]:
        if "=" not in t:
            raise MergeError(f"unreadable parameter {t!r} in: {line}")
        k, v = t.split("=", 1)
        try:
            params[k.lower()] = spice_float(v)
        except ValueError:
            raise MergeError(f"non-numeric {k} in: {line}") from None
    if "w" not in params or "l" not in params:
        raise MergeError(f"device without w or l: {line}")
    if "m" in params or "mult" in params:
        raise MergeError(f"device already multiplied: {line}")
    return tok[0], tok[1], tok[2], tok[3], tok[4], tok[5], params


def fmt(v):
    return f"{v:.9g}"


# a merged device takes its schematic instance's name, so a probe (@m.xo1.xmt1...) reads it on
# either netlist; dummies and ambiguous groups keep Magic's names
def schematic_names(text):
    """{(model, drain and source, gate, bulk, L): [(W a finger, instance), ...]} of the schematic's
    MOS instances."""
    seen = {}
    for line in logical_lines(text):
        tok = line.split()
        if len(tok) < 6 or not tok[0][:1] in ("X", "x") or "fet" not in tok[5]:
            continue
        p = {}
        for t in tok[6:]:
            if "=" in t:
                k, v = t.split("=", 1)
                p[k.lower()] = v
        try:
            w, l, nf = spice_float(p["w"]), spice_float(p["l"]), spice_float(p.get("nf", "1"))
        except (KeyError, ValueError):
            raise MergeError(f"schematic device without a numeric W, L or nf: {line}") from None
        key = (tok[5], tuple(sorted((tok[1], tok[3]))), tok[2], tok[4], round(l, 4))
        seen.setdefault(key, []).append((w / nf, tok[0]))
    return seen


def schematic_name(names, key, w):
    """The one instance under key whose W a finger is within 1 % of w (the layout's grid), or None."""
    hits = [n for wf, n in names.get(key, []) if abs(w - wf) <= 0.01 * wf]
    return hits[0] if len(hits) == 1 else None


# parallel fingers (same model, gate, bulk, W, L; drain and source either way): one device, mult = m = k;
# the kit scales mismatch by 1/sqrt(l*w*mult): one draw spreads as the k fingers together;
# junctions: the fingers' means (m multiplies them back); every other line copied unchanged
def merge(text, names=None):
    """The merged netlist and (devices in, devices out); names (schematic_names) renames the groups
    that match one schematic instance."""
    names = names or {}
    lines = logical_lines(text)
    if not any(l.lower().startswith(".subckt") for l in lines):
        raise MergeError("no .subckt in the extraction")
    groups, order, out = {}, [], []
    n_in = 0
    for line in lines:
        dev = parse_mos(line)
        if dev is None:
            out.append(("line", line))
            continue
        n_in += 1
        name, d, g, s, b, model, p = dev
        if s < d:  # one orientation: drain is the lower name; the junctions follow their terminals
            d, s = s, d
            p["ad"], p["as"] = p.get("as", 0.0), p.get("ad", 0.0)
            p["pd"], p["ps"] = p.get("ps", 0.0), p.get("pd", 0.0)
        rest = tuple(sorted((k, v) for k, v in p.items() if k not in JUNCTION))
        key = (model, d, g, s, b, rest)
        if key not in groups:
            groups[key] = [name, []]
            out.append(("dev", key))
        groups[key][1].append(p)
    text_out, used = [], set()
    for kind, item in out:
        if kind == "line":
            text_out.append(item)
            continue
        model, d, g, s, b, rest = item
        name, plist = groups[item]
        r = dict(rest)
        sname = schematic_name(names, (model, tuple(sorted((d, s))), g, b, round(r["l"], 4)), r["w"])
        if sname and sname not in used:
            name = sname
            used.add(sname)
        k = len(plist)
        fields = [name, d, g, s, b, model]
        for j in JUNCTION:
            fields.append(f"{j}={fmt(sum(p.get(j, 0.0) for p in plist) / k)}")
        fields += [f"{kk}={fmt(v)}" for kk, v in rest]
        if k > 1:
            fields += [f"mult={k}", f"m={k}"]
        text_out.append(" ".join(fields))
    return "\n".join(text_out) + "\n", (n_in, len(groups))


def subckt_ports(text):
    """The ports of the first .subckt, in order."""
    for line in logical_lines(text):
        tok = line.split()
        if tok and tok[0].lower() == ".subckt":
            return [t for t in tok[2:] if "=" not in t]
    raise MergeError("no .subckt")


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit("usage: merge.py EXTRACTED.spice OUT.spice [SCHEMATIC.spice]")
    try:
        with open(argv[1]) as f:
            text = f.read()
        names, want = {}, None
        if len(argv) == 4:
            with open(argv[3]) as f:
                sch = f.read()
            names, want = schematic_names(sch), subckt_ports(sch)
        merged, (n_in, n_out) = merge(text, names)
        if want is not None:
            got = subckt_ports(text)
            if got != want:
                raise MergeError(f"ports {' '.join(got)} differ from the schematic's {' '.join(want)}")
    except (OSError, MergeError) as e:
        sys.exit(f"merge.py: {e}")
    if n_in == 0:
        sys.exit(f"merge.py: no MOS device in {argv[1]}")
    with open(argv[2], "w") as f:
        f.write(merged)
    every = {n for v in names.values() for _, n in v}
    named = sum(1 for l in merged.splitlines() if l.split()[:1] and l.split()[0] in every)
    print(f"merge.py: {n_in} extracted devices -> {n_out} in {argv[2]}, {named} named after the schematic")


if __name__ == "__main__":
    main(sys.argv)
