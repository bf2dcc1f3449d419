# ==========================================================================
# test_layout_build.py: two builds of ota1's layout and extraction give one netlist (review W13)
# ==========================================================================
import os
import shutil
import subprocess

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
MERGED = os.path.join("build", "layout", "ota1_merged.spice")


# each build a copy of what `make pex` reads (Makefile, cells, layout), its own build folder and HOME,
# from a clean state; the two run side by side (about 7 s each); a missing tool fails, never skips
def test_two_clean_builds_give_byte_identical_extractions(tmp_path):
    for tool in ("make", "magic", "xschem"):
        assert shutil.which(tool), f"{tool} is not on PATH: the layout cannot be built"
    runs = []
    for name in ("a", "b"):
        top = tmp_path / name
        top.mkdir()
        shutil.copy(os.path.join(ROOT, "Makefile"), top)
        for d in ("cells", "layout"):
            shutil.copytree(os.path.join(ROOT, d), top / d)
        (top / "home").mkdir()
        env = dict(os.environ, HOME=str(top / "home"))
        env.pop("MAKEFLAGS", None)
        runs.append((top, subprocess.Popen(["make", "--no-print-directory", "pex"], cwd=top, env=env,
                                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)))
    texts = []
    for top, p in runs:
        log, _ = p.communicate(timeout=600)
        assert p.returncode == 0, f"make pex in {top} failed:\n{log}"
        with open(top / MERGED, "rb") as f:
            texts.append(f.read())
    a, b = texts
    assert b"\n.subckt ota1 " in a and a.rstrip().endswith(b".ends")
    body = [l for l in a.decode().splitlines() if not l.startswith("*")]
    assert not [l for l in body if "/" in l], "a subcell's path in the extraction: it is not flat"
    assert a == b, "two builds of one commit gave different extractions"
