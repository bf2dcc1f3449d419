# ==========================================================================
# merge.py: ota1's extraction with its parallel fingers merged, in one canonical order
# ==========================================================================
import math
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
# either netlist; dummies and ambiguous groups are named XU1, XU2, ... in the canonical order (merge)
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


# the other devices (MIM capacitors) take their schematic instance's name too: same model and nodes
# in order, W and L within 1 %
def schematic_others(text):
    """{(model, nodes): [({param: value}, instance), ...]} of the schematic's other X instances."""
    seen = {}
    for line in logical_lines(text):
        tok = line.split()
        if not tok or tok[0][:1] not in ("X", "x") or (len(tok) >= 6 and "fet" in tok[5]):
            continue
        k = next((i for i, t in enumerate(tok) if "=" in t), len(tok))
        if k < 3:
            continue
        p = {}
        for t in tok[k:]:
            key, v = t.split("=", 1)
            try:
                p[key.lower()] = spice_float(v)
            except ValueError:
                pass
        seen.setdefault((tok[k - 1], tuple(tok[1:k - 1])), []).append((p, tok[0]))
    return seen


def other_name(others_names, model, nodes, params):
    """The one instance of that model on those nodes whose W and L are within 1 % of the device's."""
    def near(a, b):
        return a is not None and b is not None and abs(a - b) <= 0.01 * abs(b)
    hits = [n for p, n in others_names.get((model, tuple(nodes)), [])
            if all(near(params.get(k), p.get(k)) for k in ("w", "l"))]
    return hits[0] if len(hits) == 1 else None


# Magic names a node without a label by a layer and a corner ("a_n1460_1100#"), a node inside a
# subcell by its path ("xm1/a_0_0#"): both are internal nets
def is_internal(net, ports):
    return net not in ports and ("#" in net or "/" in net)


def parse_other(line):
    """X line of any other device (the MIM capacitors): (name, nodes, model, [(key, value text)])."""
    tok = line.split()
    k = next((i for i, t in enumerate(tok) if "=" in t), len(tok))
    if k < 3 or any("=" not in t for t in tok[k:]):
        raise MergeError(f"unreadable device line: {line}")
    params = []
    for t in tok[k:]:
        key, v = t.split("=", 1)
        try:
            spice_float(v)
        except ValueError:
            raise MergeError(f"non-numeric {key} in: {line}") from None
        params.append((key.lower(), v))
    return tok[0], tuple(tok[1:k - 1]), tok[k - 1], params


def parse_cap(line):
    """C line: (name, node, node, value text); a garbled or negative value fails."""
    tok = line.split()
    if len(tok) != 4:
        raise MergeError(f"capacitor line without two nodes and one value: {line}")
    try:
        v = spice_float(tok[3])
    except ValueError:
        raise MergeError(f"non-numeric capacitor value in: {line}") from None
    if not v >= 0 or v == float("inf"):
        raise MergeError(f"capacitor value out of range in: {line}")
    return tok[0], tok[1], tok[2], tok[3]


def parse(text):
    """The one flat subcircuit: (.subckt tokens, MOS devices, other devices, capacitors); comments
    dropped, any other line fails."""
    header, mos, others, caps, ended = None, [], [], [], False
    for line in logical_lines(text):
        line = line.split(" $", 1)[0]  # an inline comment (Magic's "$ **FLOATING")
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        key = tok[0].lower()
        if ended:
            raise MergeError(f"line after .ends: {line}")
        if key == ".subckt":
            if header is not None:
                raise MergeError("more than one .subckt: the extraction is not flat")
            header = tok
        elif header is None:
            raise MergeError(f"line before .subckt: {line}")
        elif key == ".ends":
            ended = True
        elif key[0] == "x":
            dev = parse_mos(line)
            mos.append(dev) if dev else others.append(parse_other(line))
        elif key[0] == "c":
            caps.append(parse_cap(line))
        else:
            raise MergeError(f"unexpected line in the extraction: {line}")
    if header is None:
        raise MergeError("no .subckt in the extraction")
    if not ended:
        raise MergeError("no .ends in the extraction")
    return header, mos, others, caps


# internal nets: named n1#, n2#, ... in the order of their connection signature (each terminal's
# device, model, role, size and its other nodes, internal ones masked), ties by Magic's flat name
def internal_names(ports, mos, others, caps):
    """{Magic's name: canonical name} of the internal nets."""
    nets = {n for dev in mos for n in dev[1:5]} | {n for o in others for n in o[1]} \
        | {n for c in caps for n in c[1:3]}
    internal = {n for n in nets if is_internal(n, ports)}
    if not internal:
        return {}
    def m(n):
        return "?" if n in internal else n
    sig = {n: [] for n in internal}
    for _, d, g, s, b, model, p in mos:
        size = (round(p["w"], 6), round(p["l"], 6))
        dev = (model, tuple(sorted((m(d), m(s)))), m(g), m(b), size)
        for role, n in (("sd", d), ("g", g), ("sd", s), ("b", b)):
            if n in sig:
                sig[n].append(("mos", role) + dev)
    for _, nodes, model, params in others:
        for i, n in enumerate(nodes):
            if n in sig:
                sig[n].append(("dev", model, i, tuple(m(x) for x in nodes), tuple(params)))
    for _, a, b, v in caps:
        for n, o in ((a, b), (b, a)):
            if n in sig:
                sig[n].append(("cap", m(o), spice_float(v)))
    order = sorted(internal, key=lambda n: (sorted(sig[n]), n))
    names = {n: f"n{i}#" for i, n in enumerate(order, 1)}
    if set(names.values()) & nets:
        raise MergeError("a labelled net takes the name of an internal one (n<k>#)")
    return names


# parallel fingers (same model, gate, bulk, W, L; drain and source either way): one device, mult = m = k;
# the kit scales mismatch by 1/sqrt(l*w*mult): one draw spreads as the k fingers together;
# junctions: the fingers' means (m multiplies them back), summed exactly (fsum), in any order.
# Output in one canonical order, independent of Magic's order and names: the .subckt line; MOS devices
# sorted by model, nodes and sizes; the other devices sorted likewise; capacitors with their nodes in
# name order, sorted by nodes and value, named C1, C2, ...; devices without one schematic instance named
# XU1, XU2, ... in their sorted order
def merge(text, names=None, others_names=None):
    """The merged netlist and (devices in, devices out); names (schematic_names) and others_names
    (schematic_others) rename the groups that match one schematic instance."""
    names = names or {}
    others_names = others_names or {}
    header, mos, others, caps = parse(text)
    ports = set(t for t in header[2:] if "=" not in t)
    ren = internal_names(ports, mos, others, caps)
    def r(n):
        return ren.get(n, n)
    groups = {}
    for name, d, g, s, b, model, p in mos:
        d, g, s, b = r(d), r(g), r(s), r(b)
        if s < d:  # one orientation: drain is the lower name; the junctions follow their terminals
            d, s = s, d
            p["ad"], p["as"] = p.get("as", 0.0), p.get("ad", 0.0)
            p["pd"], p["ps"] = p.get("ps", 0.0), p.get("pd", 0.0)
        rest = tuple(sorted((k, v) for k, v in p.items() if k not in JUNCTION))
        groups.setdefault((model, d, g, s, b, rest), []).append(p)
    rows = []
    for key, plist in groups.items():
        k = len(plist)
        junc = tuple(math.fsum(p.get(j, 0.0) for p in plist) / k for j in JUNCTION)
        rows.append((key, junc, k))
    rows.sort()
    every = {n for v in names.values() for _, n in v} | {n for v in others_names.values() for _, n in v}
    used, text_out, unnamed = set(), [], 0
    def fresh():
        nonlocal unnamed
        unnamed += 1
        n = f"XU{unnamed}"
        if n in every:
            raise MergeError(f"a schematic instance is named {n}, the name of an unmatched device")
        return n
    mos_out = []
    for (model, d, g, s, b, rest), junc, k in rows:
        rd = dict(rest)
        sname = schematic_name(names, (model, tuple(sorted((d, s))), g, b, round(rd["l"], 4)), rd["w"])
        if sname and sname not in used:
            used.add(sname)
        else:
            sname = None
        fields = [sname, d, g, s, b, model]
        fields += [f"{j}={fmt(v)}" for j, v in zip(JUNCTION, junc)]
        fields += [f"{kk}={fmt(v)}" for kk, v in rest]
        if k > 1:
            fields += [f"mult={k}", f"m={k}"]
        mos_out.append(fields)
    for fields in mos_out:
        fields[0] = fields[0] or fresh()
        text_out.append(" ".join(fields))
    okeys = sorted((model, tuple(r(n) for n in nodes), tuple(params)) for _, nodes, model, params in others)
    for model, nodes, params in okeys:
        pd = {k: spice_float(v) for k, v in params}
        sname = other_name(others_names, model, nodes, pd)
        if not sname or sname in used:
            sname = fresh()
        used.add(sname)
        text_out.append(" ".join([sname, *nodes, model] + [f"{k}={v}" for k, v in params]))
    ckeys = sorted((*sorted((r(a), r(b))), spice_float(v), v) for _, a, b, v in caps)
    for i, (a, b, _, v) in enumerate(ckeys, 1):
        text_out.append(f"C{i} {a} {b} {v}")
    head = ["* written by layout/merge.py from Magic's flat extraction: fingers merged, canonical order",
            " ".join(header)]
    return "\n".join(head + text_out + [".ends"]) + "\n", (len(mos), len(groups))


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
        names, others, want = {}, {}, None
        if len(argv) == 4:
            with open(argv[3]) as f:
                sch = f.read()
            names, others, want = schematic_names(sch), schematic_others(sch), subckt_ports(sch)
        merged, (n_in, n_out) = merge(text, names, others)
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
    every = {n for v in names.values() for _, n in v} | {n for v in others.values() for _, n in v}
    named = sum(1 for l in merged.splitlines() if l.split()[:1] and l.split()[0] in every)
    print(f"merge.py: {n_in} extracted devices -> {n_out} in {argv[2]}, {named} named after the schematic")


if __name__ == "__main__":
    main(sys.argv)
