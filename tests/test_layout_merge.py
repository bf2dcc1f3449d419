# ==========================================================================
# test_layout_merge.py: known-answer tests of layout/merge.py
# ==========================================================================
import os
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
    assert "Cw0 A VSS 1e-15" in out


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
    assert "X6 MIM1 A sky130_fd_pr__cap_mim_m3_1 l=10 w=10" in out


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
        "X4 A A B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5\n"       # ambiguous: keeps X4
        "X5 A G B VSS sky130_fd_pr__nfet_01v8 w=1.03 l=1.5\n"    # no instance: keeps X5
        "X6 A G B VSS sky130_fd_pr__nfet_01v8 w=1.03 l=1\n") + TAIL  # 3 % off XMB's W: keeps X6
    out, counts = mg.merge(net, mg.schematic_names(sch))
    assert counts == (6, 5)
    assert [d[0] for d in devices(out)] == ["XMA", "XMB", "X4", "X5", "X6"]
    assert params(devices(out)[0])["m"] == "2"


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
