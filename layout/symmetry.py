# ==========================================================================
# symmetry.py: mirrored nets of ota1's merged extraction, junction area and capacitance
# ==========================================================================
import argparse
import math
import os
import sys
from collections import defaultdict

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from merge import logical_lines, spice_float  # noqa: E402

# mirrored nets of cells/ota1.sch, side A first (its X1 side): input pair and its drains, second-stage
# sources and outputs, PMOS stack midpoints, Miller nulling nodes, CMFB refresh capacitors' plates, trim
# DAC sign steering gates; the same on the schematic that adds IREF and TRS1..TRS3 (not mirrored)
PAIRS = [("INP", "INN"), ("X1", "X2"), ("YA", "YB"), ("OUTP", "OUTN"), ("S7A", "S7B"), ("ZA", "ZB"),
         ("RTP", "RTN"), ("RBP", "RBN"), ("GCP", "GCN")]
# mirrored only as the other net of a coupling: the sign bit and its inverse drive GCP and GCN crosswise
# (MGP1/MGN1, MGP2/MGN2); their own loads differ (a port, an inverter's output)
PARTNERS = [("TS", "TSB")]
REL = 0.02      # junction area, total capacitance, coupling: at most 2 % apart
ABS_F = 1e-15   # coupling: or at most 1 fF apart


class SymmetryError(Exception):
    pass


def read(text):
    """(nets, junction area in um2 a net, wiring capacitance in F a net, {frozenset((a, b)): F}) of a
    merged extraction. Junction area: ad and as of each MOS terminal, times m. Capacitance: the C lines
    (wires and the MIM plates' parasitics); the MIM capacitors' own values are the design's, left out."""
    junction, total, coupling = defaultdict(float), defaultdict(float), defaultdict(float)
    seen, subckt, ended = set(), False, False
    for line in logical_lines(text):
        line = line.split(" $", 1)[0]
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        key = tok[0].lower()
        if ended:
            raise SymmetryError(f"line after .ends: {line}")
        if key == ".subckt":
            if subckt:
                raise SymmetryError("more than one .subckt")
            subckt = True
            continue
        if not subckt:
            raise SymmetryError(f"line before .subckt: {line}")
        if key == ".ends":
            ended = True
        elif key[0] == "c":
            if len(tok) != 4:
                raise SymmetryError(f"capacitor line without two nodes and one value: {line}")
            try:
                v = spice_float(tok[3])
            except ValueError:
                raise SymmetryError(f"non-numeric capacitor value: {line}") from None
            if not 0 <= v < 1e-9:
                raise SymmetryError(f"capacitor value out of range: {line}")
            a, b = tok[1], tok[2]
            seen.update((a, b))
            if a != b:
                total[a] += v
                total[b] += v
                coupling[frozenset((a, b))] += v
        elif key[0] == "x":
            k = next((i for i, t in enumerate(tok) if "=" in t), len(tok))
            if k < 3 or any("=" not in t for t in tok[k:]):
                raise SymmetryError(f"unreadable device line: {line}")
            nodes, model = tok[1:k - 1], tok[k - 1]
            seen.update(nodes)
            if "cap_mim" in model and len(nodes) == 2:
                continue
            if "fet" not in model or len(nodes) != 4:
                raise SymmetryError(f"device neither MOS nor MIM capacitor: {line}")
            p = {}
            for t in tok[k:]:
                n, v = t.split("=", 1)
                try:
                    p[n.lower()] = spice_float(v)
                except ValueError:
                    raise SymmetryError(f"non-numeric {n} in: {line}") from None
            m = p.get("m", 1.0)
            if p.get("mult", m) != m or m < 1 or m != int(m):
                raise SymmetryError(f"device with unreadable multiplier: {line}")
            if "ad" not in p or "as" not in p:
                raise SymmetryError(f"device without ad or as: {line}")
            if not (0 <= p["ad"] < math.inf and 0 <= p["as"] < math.inf):
                raise SymmetryError(f"junction area out of range: {line}")
            d, _, s, _ = nodes
            junction[d] += m * p["ad"]
            junction[s] += m * p["as"]
        else:
            raise SymmetryError(f"unexpected line: {line}")
    if not subckt or not ended:
        raise SymmetryError("no .subckt ... .ends")
    return seen, junction, total, coupling


def mirrors(pairs, partners):
    """{net: its mirrored net} of pairs and partners; a net in two pairs or paired with itself fails."""
    mirror = {}
    for a, b in list(pairs) + list(partners):
        if a == b or a in mirror or b in mirror:
            raise SymmetryError(f"pair {a}/{b}: a net paired with itself or in two pairs")
        mirror[a], mirror[b] = b, a
    return mirror


def apart(a, b):
    """Relative difference |a - b| / max(|a|, |b|); 0 when both are 0."""
    big = max(abs(a), abs(b))
    return abs(a - b) / big if big > 0 else 0.0


# a coupling of A to net q is compared with B's coupling to q's mirror (q itself where it has none, as
# a supply or an unlabelled net); the pair's coupling to each other is one element and not compared
def check(text, pairs=PAIRS, partners=PARTNERS):
    """[((A, B), rows, ok)] a pair; rows: (what, value of A, value of B, relative difference, ok) with
    what "junction", "total" or the net q of a coupling, A-q against B-mirror(q)."""
    mirror = mirrors(pairs, partners)
    seen, junction, total, coupling = read(text)
    for a, b in pairs:
        for n in (a, b):
            if n not in seen:
                raise SymmetryError(f"net {n} is not in the extraction")
    near = defaultdict(dict)
    for ab, v in coupling.items():
        x, y = tuple(ab)
        near[x][y] = v
        near[y][x] = v
    out = []
    for a, b in pairs:
        rows = []
        for what, va, vb in (("junction", junction[a], junction[b]), ("total", total[a], total[b])):
            rows.append((what, va, vb, apart(va, vb), apart(va, vb) <= REL))
        others = {q for q in near[a] if q not in (a, b)} | {mirror.get(q, q) for q in near[b] if q not in (a, b)}
        for q in sorted(others):
            ca, cb = near[a].get(q, 0.0), near[b].get(mirror.get(q, q), 0.0)
            rows.append((q, ca, cb, apart(ca, cb), abs(ca - cb) <= ABS_F or apart(ca, cb) <= REL))
        out.append(((a, b), rows, all(r[4] for r in rows)))
    return out


def coupling_text(a, b, q, va, vb, mirror):
    return f"{a}-{q} {va * 1e15:.2f} fF against {b}-{mirror.get(q, q)} {vb * 1e15:.2f} fF"


def report(results, partners=PARTNERS):
    """Lines: one a pair (junction area, total capacitance, couplings within limits and the one furthest
    apart), each coupling that misses, the worst of each figure over all pairs, the verdict."""
    mirror = mirrors([p for p, _, _ in results], partners)
    lines, worst = [], {}
    for (a, b), rows, ok in results:
        (_, ja, jb, dj, okj), (_, ta, tb, dt, okt) = rows[0], rows[1]
        cp = rows[2:]
        miss = [r for r in cp if not r[4]]
        far = max(cp, key=lambda r: (abs(r[1] - r[2]), r[0]), default=None)
        line = (f"{a + '/' + b:<10} {'pass' if ok else 'MISS'}  junction {ja:.3f}/{jb:.3f} um2 "
                f"({dj * 100:.1f} %{'' if okj else ' MISS'})  total {ta * 1e15:.2f}/{tb * 1e15:.2f} fF "
                f"({dt * 100:.1f} %{'' if okt else ' MISS'})  couplings {len(cp) - len(miss)} of {len(cp)} "
                f"within 2 % or 1 fF")
        if far:
            line += f", furthest apart {coupling_text(a, b, *far[:3], mirror)}"
        lines.append(line)
        for q, va, vb, d, _ in miss:
            lines.append(f"    MISS {coupling_text(a, b, q, va, vb, mirror)} ({d * 100:.1f} %)")
        for what, key, cand in (("junction", dj, (a, b, ja, jb, dj)), ("total", dt, (a, b, ta, tb, dt))):
            if what not in worst or key > worst[what][0]:
                worst[what] = (key, cand)
        if far and ("coupling" not in worst or abs(far[1] - far[2]) > worst["coupling"][0]):
            worst["coupling"] = (abs(far[1] - far[2]), (a, b) + far[:4])
    if "junction" in worst:
        a, b, va, vb, d = worst["junction"][1]
        lines.append(f"worst junction area: {a}/{b} {va:.3f}/{vb:.3f} um2 ({d * 100:.1f} %, limit 2 %)")
        a, b, va, vb, d = worst["total"][1]
        lines.append(f"worst total capacitance: {a}/{b} {va * 1e15:.2f}/{vb * 1e15:.2f} fF "
                     f"({d * 100:.1f} %, limit 2 %)")
    if "coupling" in worst:
        a, b, q, va, vb, d = worst["coupling"][1]
        lines.append(f"worst coupling: {coupling_text(a, b, q, va, vb, mirror)} "
                     f"({abs(va - vb) * 1e15:.2f} fF, {d * 100:.1f} %; limit 1 fF or 2 %)")
    n = sum(1 for r in results if r[2])
    lines.append(f"symmetry: {n} of {len(results)} mirrored pairs pass")
    return lines


def pair_list(text):
    """"A/B,C/D" as [(A, B), (C, D)]."""
    out = []
    for item in text.split(","):
        p = item.strip().split("/")
        if len(p) != 2 or not all(p):
            raise argparse.ArgumentTypeError(f"not a pair A/B: {item!r}")
        out.append((p[0], p[1]))
    return out


# exit status: 0 every pair within its limits, 1 a pair misses, 2 no verdict (a file unread, a line
# garbled, a net missing)
def main(argv):
    ap = argparse.ArgumentParser(prog="symmetry.py", description="mirrored nets of a merged extraction")
    ap.add_argument("netlist")
    ap.add_argument("--pairs", type=pair_list, default=PAIRS, help="A/B,C/D (default: ota1's)")
    ap.add_argument("--partners", type=pair_list, default=PARTNERS,
                    help="nets mirrored only as a coupling's other net (default: ota1's)")
    args = ap.parse_args(argv[1:])
    try:
        with open(args.netlist) as f:
            results = check(f.read(), args.pairs, args.partners)
        lines = report(results, args.partners)
    except (OSError, SymmetryError) as e:
        print(f"symmetry.py: {e}", file=sys.stderr)
        sys.exit(2)
    for line in lines:
        print(line)
    sys.exit(0 if all(r[2] for r in results) else 1)


if __name__ == "__main__":
    main(sys.argv)
