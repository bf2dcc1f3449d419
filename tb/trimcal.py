# ==========================================================================
# tb/trimcal.py: the production trim on the model's loop, each count made by the reader in Icarus
# ==========================================================================
# The macro converts with its input shorted, so the loop's input is ota1's offset at the code in
# force (a DC table of the extracted ota1, benches/trimcal.sp). The loop is the datasheet's
# (model/loop.py, ideal: a1 = b1 = 1/4, a2 = 1/2, b2 = 1/4, Vref = 0.9 V); it starts at RDY from
# y1 = y2 = 0, d = 0, and runs on through every code and read, never reset.
import numpy as np

from model.loop import simulate
from model.params import Params

from . import reader_ref
from .trim_procedure import CODE_MAX

READ_CYCLES = reader_ref.LAST      # 16,383
WAIT = (16, 24)                    # cycles from writing a code to START, drawn in this range
GAP  = (1, 4)                      # cycles from DONE to the next START, code unchanged


class TrimcalError(Exception):
    pass


class Tester:
    """The production set-up for one calibration: the macro (the table and the loop), the reader
    (a ReaderSession) and the tester's timing, whose waits are drawn from a generator seeded with
    seed: the start state. write(code) and read() as the procedure (tb/trim_procedure.py) wants."""

    def __init__(self, vos, session, seed):
        self.vos = vos
        self.session = session
        self.rng = np.random.default_rng(seed)
        self.loop = {}
        self.params = Params.nominal()
        self.code = 0
        self.written = True        # code 0 is in force from RDY's rise, which counts as its write
        self.reads = []            # (code, count) in order
        session.edges("r")         # the reader reset before RDY; no loop cycle

    def write(self, code):
        if not isinstance(code, (int, np.integer)) or abs(code) > CODE_MAX:
            raise TrimcalError(f"no trim code {code!r}")
        self.code = int(code)
        self.written = True

    def read(self):
        """Waits (WAIT after a write, GAP after a read), one START edge, then the reader counts
        READ_CYCLES bits; returns the reader's count, which must equal the bits' own."""
        if self.code not in self.vos:
            raise TrimcalError(f"code {self.code} is not in the offset table")
        lo, hi = WAIT if self.written else GAP
        idle = int(self.rng.integers(lo, hi + 1)) - 1
        n = idle + 1 + READ_CYCLES
        bits = simulate(np.full(n, self.vos[self.code]), self.params, state=self.loop)
        chars = np.frombuffer(b"01sS", np.uint8)[bits + 2 * (np.arange(n) == idle)]
        edges, count, cycles, done, done_edge = self.session.edges(chars.tobytes().decode())
        if not done or cycles != READ_CYCLES or done_edge != edges:
            raise TrimcalError(f"the reader did not finish on the read's last edge: cycles {cycles}, "
                               f"done {done} at edge {done_edge} of {edges}")
        own = 2 * int(bits[idle + 1:].sum()) - READ_CYCLES
        if count != own:
            raise TrimcalError(f"the reader counted {count}, the bits hold {own}")
        self.written = False
        self.reads.append((self.code, count))
        return count
