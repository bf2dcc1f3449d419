# ==========================================================================
# test_logic_bench.py: the Icarus stream bench on short known streams
# ==========================================================================
import os
import subprocess

import numpy as np
import pytest

from tb import reader_ref
from tb.run_logic import BenchError, RTL, STREAM, figures_of, run

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    out = str(tmp_path_factory.mktemp("icarus") / "stream.vvp")
    cwd = os.getcwd()
    os.chdir(ROOT)
    try:
        run(["iverilog", "-g2012", "-o", out, RTL, STREAM], out + ".log")
    finally:
        os.chdir(cwd)
    return out


def stream_file(path, rows):
    with open(path, "w") as f:
        for r in rows:
            f.write(" ".join(str(int(x)) for x in r) + "\n")
    return path


def short_stream():
    rng = np.random.default_rng(7)
    n = 300
    rst_n = np.ones(n, int)
    rst_n[:2] = 0
    rst_n[150] = 0
    start = np.zeros(n, int)
    start[[4, 100, 160]] = 1
    rdy = np.ones(n, int)
    rdy[50:60] = 0
    bs = rng.integers(0, 2, n)
    inp = np.stack([rst_n, start, rdy, bs], axis=1)
    return np.concatenate([inp, reader_ref.run(rst_n, start, rdy, bs)], axis=1)


def bench(vvp, path):
    p = subprocess.run(["vvp", "-n", vvp, f"+stream={path}"], capture_output=True, text=True,
                       timeout=120)
    return p.returncode, p.stdout


def test_matching_stream_passes(vvp, tmp_path):
    rows = short_stream()
    rc, out = bench(vvp, stream_file(tmp_path / "s.txt", rows))
    assert rc == 0
    assert figures_of(out, ("edges", "failures")) == {"edges": len(rows), "failures": 0}


def test_wrong_expectations_fail(vvp, tmp_path):
    rows = short_stream()
    rows[120, 4] += 1          # count one up at one edge
    rows[200, 5] -= 1          # cycles one down at another
    rc, out = bench(vvp, stream_file(tmp_path / "s.txt", rows))
    assert rc == 0
    assert figures_of(out, ("edges", "failures"))["failures"] == 2


def test_garbled_or_missing_stream_fails(vvp, tmp_path):
    p = tmp_path / "g.txt"
    p.write_text("1 0 1 1 0 0 0 0\n1 0 x 1 0 0 0 0\n")
    rc, out = bench(vvp, str(p))
    assert rc != 0
    with pytest.raises(BenchError):
        figures_of(out, ("edges", "failures"))
    rc, _ = bench(vvp, str(tmp_path / "none.txt"))
    assert rc != 0
