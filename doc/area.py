# ==========================================================================
# area.py: the whole macro's area, estimated from the drawn ota1
# ==========================================================================
# Usage: $PYTHON_EXE doc/area.py build/layout/ota1.gds build/cells
import os
import re
import sys

# ---- estimate ----
MIM_SPACE = 1.3               # MIM array with its spacing and plate contacts, over the plate area
TOP_ROUTE = 1.2               # the level above the blocks: its wiring and the blocks' spacing
HD_ROUTE  = 1.5               # hd cells placed by hand with their wiring, over their LEF area
DRAWN     = "ota1"
OTHERS    = ("ota2", "scnet1", "scnet2", "comparator", "bias", "clkgen")
LEF = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef")

PARAM = re.compile(r"\b(W|L|m)=([0-9.eE+-]+)")


def device_areas(text, hd_size=None):
    """(transistor gate area, MIM plate area, hd cell area) in um² of one netlist's X lines."""
    lines = []
    for ln in text.splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    fet = mim = hd = 0.0
    for ln in lines:
        if not ln.startswith(("X", "x")):
            continue
        p = {k: float(v) for k, v in PARAM.findall(ln)}
        mult = p.get("m", 1.0)
        if "sky130_fd_pr__cap_mim_m3_1" in ln:
            mim += p["W"] * p["L"] * mult                   # the kit's subcircuit ignores MF
        elif re.search(r"sky130_fd_pr__[np]fet_", ln):
            fet += p["W"] * p["L"] * mult
        else:
            cell = re.search(r"\b(sky130_fd_sc_hd__\w+)", ln)
            if not cell:
                raise ValueError(f"unknown device: {ln[:60]}")
            if hd_size is None or cell.group(1) not in hd_size:
                raise ValueError(f"no size for {cell.group(1)}")
            hd += hd_size[cell.group(1)]
    return fet, mim, hd


def lef_sizes(path):
    sizes, name = {}, None
    with open(path) as f:
        for ln in f:
            m = re.match(r"\s*MACRO (\S+)", ln)
            if m:
                name = m.group(1)
            m = re.match(r"\s*SIZE ([0-9.]+) BY ([0-9.]+)", ln)
            if m and name:
                sizes[name] = float(m.group(1)) * float(m.group(2))
    return sizes


def drawn_area(gds):
    import klayout.db as db
    ly = db.Layout()
    ly.read(gds)
    box = ly.top_cell().dbbox()
    return box.width() * box.height()


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: area.py LAYOUT.gds CELLS_FOLDER")
    a_drawn = drawn_area(argv[1])
    hd_size = lef_sizes(LEF)
    area = {}
    for cell in (DRAWN,) + OTHERS:
        with open(os.path.join(argv[2], f"{cell}.spice")) as f:
            area[cell] = device_areas(f.read(), hd_size)
    fet1, mim1, _ = area[DRAWN]
    k_fet = (a_drawn - MIM_SPACE * mim1) / fet1
    print(f"{DRAWN}: drawn {a_drawn:,.0f} um2 (gate area {fet1:,.0f} um2, MIM {mim1:,.0f} um2): "
          f"{k_fet:.2f} um2 of layout per um2 of gate beside its MIM")
    total = a_drawn
    for cell in OTHERS:
        fet, mim, hd = area[cell]
        est = k_fet * fet + MIM_SPACE * mim + HD_ROUTE * hd
        total += est
        print(f"{cell}: estimate {est:,.0f} um2 (gate {fet:,.0f}, MIM {mim:,.0f}, hd cells {hd:,.0f} um2)")
    print(f"macro: estimate {TOP_ROUTE * total:,.0f} um2 (blocks {total:,.0f} um2, x{TOP_ROUTE} for the level above)")


if __name__ == "__main__":
    main(sys.argv)
