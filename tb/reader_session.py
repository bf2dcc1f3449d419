# ==========================================================================
# tb/reader_session.py: rtl/offset_reader.sv in Icarus, fed edge by edge, its counts read back
# ==========================================================================
import os
import re
import subprocess

from . import run_logic

ROOT  = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL   = os.path.join(ROOT, run_logic.RTL)
BENCH = os.path.join(ROOT, "tb", "offset_reader_session_tb.sv")

RE_READ  = re.compile(r"^read (\d+) (-?\d+|x) (\d+|x) ([01x]) (\d+)$")
RE_EDGES = re.compile(r"^edges = (\d+)$")


class SessionError(Exception):
    pass


def build(work):
    """Compiles the session bench into work/session.vvp; returns its path."""
    os.makedirs(work, exist_ok=True)
    vvp = os.path.join(work, "session.vvp")
    try:
        run_logic.run(["iverilog", "-g2012", "-o", vvp, RTL, BENCH], os.path.join(work, "session_build.log"))
    except run_logic.BenchError as e:
        raise SessionError(str(e)) from None
    return vvp


class ReaderSession:
    """One vvp process of the session bench. edges(stream) applies one character an edge (see the
    bench) and returns the reader's state after the last: (edges, count, cycles, done, done_edge)."""

    def __init__(self, vvp):
        try:
            self.p = subprocess.Popen(["vvp", "-n", vvp], stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                      stderr=subprocess.PIPE, text=True)
        except OSError as e:
            raise SessionError(f"vvp: {e}") from None
        self.sent = 0

    def edges(self, stream):
        if not stream or "\n" in stream:
            raise SessionError("a stream holds at least one edge and no newline")
        try:
            self.p.stdin.write(stream + "\n")
            self.p.stdin.flush()
        except (BrokenPipeError, OSError) as e:
            raise SessionError(f"the session ended: {e}; {self._stderr()}") from None
        self.sent += len(stream)
        while True:
            line = self.p.stdout.readline()
            if not line:
                raise SessionError(f"the session ended without a report; {self._stderr()}")
            line = line.strip()
            if line.startswith("read "):
                break
        m = RE_READ.match(line)
        if not m:
            raise SessionError(f"garbled report {line!r}")
        if "x" in m.group(2, 3, 4):
            raise SessionError(f"the reader's outputs are unknown after edge {m.group(1)}")
        edges, count, cycles, done, done_edge = (int(g) for g in m.groups())
        if edges != self.sent:
            raise SessionError(f"the bench reports {edges} edges, {self.sent} were sent")
        return edges, count, cycles, done, done_edge

    def _stderr(self):
        try:
            self.p.stdin.close()
        except OSError:
            pass
        return (self.p.stderr.read() or "").strip()[-400:]

    def close(self):
        """Ends the stream; the bench must print its edge count and exit 0."""
        try:
            out, err = self.p.communicate()
        except (OSError, ValueError) as e:
            raise SessionError(f"the session did not end: {e}") from None
        m = [RE_EDGES.match(ln.strip()) for ln in out.splitlines()]
        m = [x for x in m if x]
        if self.p.returncode != 0 or len(m) != 1 or int(m[0].group(1)) != self.sent:
            raise SessionError(f"the session ended with code {self.p.returncode} and "
                               f"{[x.group(0) for x in m]} for {self.sent} edges; {err.strip()[-400:]}")

    def __enter__(self):
        return self

    def __exit__(self, kind, *rest):
        if kind is None:
            self.close()
        else:
            self.p.kill()
            self.p.wait()
        return False
