# ==========================================================================
# test_layout_merge.py: known-answer tests of layout/merge.py
# ==========================================================================
import os
import random
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import merge as mg  # noqa: E402

MERGE = os.path.join(os.path.dirname(__file__), "..", "layout", "merge.py")

HEAD = ".subckt top A B G VSS\n"
TAIL = "Cw0 A VSS 1e-15\n.ends top\n"


def devices(text):
    return [l.split() for l in text.splitlines() if l.startswith("X")]


def params(tok):
    return dict(t.split("=", 1) for t in tok[6:])


def test_parallel_fingers_in_both_orientations_merge_with_their_junctions():
    # two fingers share A as drain, one written with A as source; unequal junctions catch a swap
    net = HEAD + (
        "X1 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.1 ps=1 w=1 l=0.5\n"
        "X2 B G A VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.3 ps=2 w=1 l=0.5\n"
        "X3 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.6 pd=4 as=0.4 ps=3 w=1 l=0.5\n") + TAIL
    out, (n_in, n_out) = mg.merge(net)
    assert (n_in, n_out) == (3, 1)
    (tok,) = devices(out)
    assert tok[1:5] == ["A", "G", "B", "VSS"]
    p = params(tok)
    assert p["mult"] == "3" and p["m"] == "3"
    assert float(p["ad"]) == pytest.approx(0.4)  # (0.3 + 0.3 + 0.6) / 3: drain A's areas
    assert float(p["as"]) == pytest.approx(0.2)  # (0.1 + 0.1 + 0.4) / 3
    assert float(p["pd"]) == pytest.approx(8 / 3)
    assert float(p["ps"]) == pytest.approx(5 / 3)
    assert "C1 A VSS 1e-15" in out  # capacitors renamed in their canonical order


def test_unlike_devices_stay_apart_and_single_ones_unmultiplied():
    net = HEAD + (
        "X1 A G B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5\n"
        "X2 A G B VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5\n"      # other W
        "X3 A B B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5\n"      # other gate
        "X4 A G B VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5\n"  # other model
        "X5 A G B VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n"        # other L
        "X6 MIM1 A sky130_fd_pr__cap_mim_m3_1 l=10 w=10\n") + TAIL
    out, (n_in, n_out) = mg.merge(net)
    assert (n_in, n_out) == (5, 5)
    assert not any("mult" in t for d in devices(out) for t in d)
    # no schematic: every device named XU1, XU2, ... in the canonical order, the MIM after the MOS
    assert [d[0] for d in devices(out)] == ["XU1", "XU2", "XU3", "XU4", "XU5", "XU6"]
    assert "XU6 MIM1 A sky130_fd_pr__cap_mim_m3_1 l=10 w=10" in out


def test_continuation_lines_are_joined():
    net = HEAD + "X1 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.1\n+ w=1 l=0.5\nX2 A G B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5\n" + TAIL
    out, counts = mg.merge(net)
    assert counts == (2, 1)


@pytest.mark.parametrize("bad", [
    "X1 A G B VSS sky130_fd_pr__nfet_01v8 w=1\n",             # no L
    "X1 A G B VSS sky130_fd_pr__nfet_01v8 w=1 l=x\n",         # garbled value
    "X1 A G B VSS sky130_fd_pr__nfet_01v8 w=1 l=1 junk\n",    # garbled token
    "X1 A G B VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=2\n",     # already multiplied
])
def test_garbled_device_lines_are_refused(bad):
    with pytest.raises(mg.MergeError):
        mg.merge(HEAD + bad + TAIL)


def test_command_exits_non_zero_on_missing_or_empty_input(tmp_path):
    out = tmp_path / "out.spice"
    r = subprocess.run([sys.executable, MERGE, str(tmp_path / "none.spice"), str(out)], capture_output=True)
    assert r.returncode != 0 and not out.exists()
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    r = subprocess.run([sys.executable, MERGE, str(empty), str(out)], capture_output=True)
    assert r.returncode != 0 and not out.exists()
    nodev = tmp_path / "nodev.spice"
    nodev.write_text(HEAD + TAIL)
    r = subprocess.run([sys.executable, MERGE, str(nodev), str(out)], capture_output=True)
    assert r.returncode != 0 and not out.exists()


def test_ports_must_follow_the_schematic(tmp_path):
    ext = tmp_path / "ext.spice"
    ext.write_text(HEAD + "X1 A G B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5\n" + TAIL)
    good = tmp_path / "good.spice"
    good.write_text(".subckt top A B\n+ G VSS\n.ends\n")
    swapped = tmp_path / "swapped.spice"
    swapped.write_text(".subckt top B A G VSS\n.ends\n")
    out = tmp_path / "out.spice"
    r = subprocess.run([sys.executable, MERGE, str(ext), str(out), str(good)], capture_output=True)
    assert r.returncode == 0 and out.exists()
    out.unlink()
    r = subprocess.run([sys.executable, MERGE, str(ext), str(out), str(swapped)], capture_output=True)
    assert r.returncode != 0 and not out.exists()


def test_merged_devices_take_the_one_matching_schematic_name():
    sch = (".subckt top A B G VSS\n"
           "XMA A G B VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=2 m=1\n"      # 1 um a finger
           "XMB B G A VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 m=1\n"        # other L, drain and source swapped
           "XMC A A B VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 m=1\n"      # two instances with one key:
           "XMD A A B VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 m=1\n"      # neither name is given
           ".ends top\n")
    net = HEAD + (
        "X1 A G B VSS sky130_fd_pr__nfet_01v8 w=1.005 l=0.5\n"   # within 1 % of 1 um: XMA
        "X2 B G A VSS sky130_fd_pr__nfet_01v8 w=1.005 l=0.5\n"
        "X3 A G B VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n"         # XMB
        "X4 A A B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5\n"       # ambiguous: unnamed
        "X5 A G B VSS sky130_fd_pr__nfet_01v8 w=1.03 l=1.5\n"    # no instance: unnamed
        "X6 A G B VSS sky130_fd_pr__nfet_01v8 w=1.03 l=1\n") + TAIL  # 3 % off XMB's W: unnamed
    out, counts = mg.merge(net, mg.schematic_names(sch))
    assert counts == (6, 5)
    # canonical order: by model, drain, gate, source, bulk, L, W; the unnamed ones XU1, XU2, ... in it
    got = [(d[0], d[2], params(d)["l"], params(d)["w"]) for d in devices(out)]
    assert got == [("XU1", "A", "0.5", "1"), ("XMA", "G", "0.5", "1.005"), ("XMB", "G", "1", "1"),
                   ("XU2", "G", "1", "1.03"), ("XU3", "G", "1.5", "1.03")]
    assert params(devices(out)[1])["m"] == "2"


def test_schematic_device_without_numeric_size_is_refused():
    with pytest.raises(mg.MergeError):
        mg.schematic_names(".subckt t A\nXM1 A A A A sky130_fd_pr__nfet_01v8 L=x W=1\n.ends t\n")


def test_scale_suffixes_are_read_and_garbled_ones_refused():
    assert mg.spice_float("1.0281k") == pytest.approx(1028.1)
    assert mg.spice_float("2meg") == pytest.approx(2e6)
    assert mg.spice_float("3m") == pytest.approx(3e-3)
    assert mg.spice_float("0.5u") == pytest.approx(5e-7)
    assert mg.spice_float("7") == 7.0
    net = HEAD + ("X1 A G B VSS sky130_fd_pr__nfet_01v8 ad=1k ps=2 w=1 l=0.5\n"
                  "X2 A G B VSS sky130_fd_pr__nfet_01v8 ad=3k ps=4 w=1 l=0.5\n") + TAIL
    out, _ = mg.merge(net)
    assert float(params(devices(out)[0])["ad"]) == pytest.approx(2000.0)
    for bad in ("1.2x", "k", "1..2"):
        with pytest.raises(ValueError):
            mg.spice_float(bad)


# ---- canonical order (review W13): Magic's order, device names and unlabelled net names do not matter ----
EXT = """* NGSPICE file created from ota1.ext - technology: sky130A
.subckt top A B G VSS
X0 A G a_10_20# VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.1 ps=1 w=1 l=0.5
X1 a_10_20# G A VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.3 ps=2 w=1 l=0.5
X2 a_10_20# B VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1 as=0.2 ps=1 w=2 l=0.5
X3 a_50_60# B VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1 as=0.2 ps=1 w=2 l=1
X4 A a_50_60# sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 A VSS 1.5f
C1 a_10_20# VSS 0.25f
C2 G A 0.125f $ **FLOATING
C3 a_50_60# B 0.5f
.ends
"""


def shuffled(text, seed, rename):
    """The same extraction with its elements in another order, other Magic names and other names of
    its unlabelled nets."""
    lines = text.splitlines()
    body = lines[2:-1]
    random.Random(seed).shuffle(body)
    out = []
    for i, l in enumerate(body):
        tok = l.split()
        tok[0] = f"{tok[0][0]}{100 + i}"
        l = " ".join(tok)
        for old, new in rename.items():
            l = l.replace(old, new)
        out.append(l)
    return "\n".join(lines[:2] + out + lines[-1:]) + "\n"


def test_merged_text_is_one_for_any_order_and_names_of_the_extraction():
    ref, _ = mg.merge(EXT)
    for seed in range(5):
        alt = shuffled(EXT, seed, {"a_10_20#": "a_n7_3#", "a_50_60#": "x1/a_0_0#"})
        assert alt != EXT
        out, _ = mg.merge(alt)
        assert out == ref
    # unlabelled nets named n1#, n2#, ... by their connections; capacitors C1, C2, ... sorted by nodes
    assert "a_" not in ref and "n1#" in ref and "n2#" in ref
    caps = [l.split() for l in ref.splitlines() if l.startswith("C")]
    assert [c[0] for c in caps] == ["C1", "C2", "C3", "C4"]
    assert [c[1:3] for c in caps] == sorted(c[1:3] for c in caps)


def test_mim_takes_its_schematic_name():
    sch = ".subckt top A B G VSS\nXCC A B sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1\n.ends\n"
    net = HEAD + "X1 A G B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5\nX9 A B sky130_fd_pr__cap_mim_m3_1 l=10 w=10\n" + TAIL
    out, _ = mg.merge(net, mg.schematic_names(sch), mg.schematic_others(sch))
    assert "XCC A B sky130_fd_pr__cap_mim_m3_1 l=10 w=10" in out
    assert "XU1 A G B VSS" in out


@pytest.mark.parametrize("bad", [
    HEAD + "X1 A G B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5\n.subckt sub A\n.ends\n" + TAIL,  # not flat
    HEAD + "X1 A G B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5\nR1 A B 1k\n" + TAIL,      # unread element
    HEAD + "X1 A G B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5\nC1 A B 1x\n" + TAIL,      # garbled value
    HEAD + "X1 A G B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5\nC1 A 1f\n" + TAIL,        # a node missing
    HEAD + "X1 A G B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5\n",                           # no .ends
])
def test_extractions_it_cannot_order_are_refused(bad):
    with pytest.raises(mg.MergeError):
        mg.merge(bad)


def test_unmatched_name_that_a_schematic_instance_holds_is_refused():
    sch = ".subckt top A B G VSS\nXU1 A A A A sky130_fd_pr__nfet_01v8 L=9 W=9 nf=1\n.ends\n"
    with pytest.raises(mg.MergeError):
        mg.merge(HEAD + "X1 A G B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5\n" + TAIL, mg.schematic_names(sch))
