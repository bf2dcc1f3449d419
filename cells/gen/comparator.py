#!/usr/bin/env python3
"""Generate cells/comparator.sch (lab_pin style) with cells/gen/xsch.py.

Run from the repository root: python3 cells/gen/comparator.py. The .sch is generated: edit this file."""
import sys

sys.dont_write_bytecode = True   # write nothing beside the generators but their outputs
from xsch import Sch, Grid  # noqa: E402

P = dict(WIN='2', LIN='0.3', WT='2', WLN='1', WLP='1', WR='0.5')


def comparator():
    s = Sch('cells/gen/comparator.py')
    s.text('comparator: StrongARM (NMOS input at VCM, reset while CK = 0 or RST = 1), buffers, NOR SR latch; RST forces D = 0', -400, -400, 0.4)
    for k, n in (('iopin', 'VDD'), ('iopin', 'VSS'), ('ipin', 'INP'), ('ipin', 'INN'), ('ipin', 'CK'), ('ipin', 'RST'),
                 ('opin', 'D'), ('opin', 'DB')):
        s.port(k, n, -600, -300 + 40 * len(s.ports))
    g = Grid(0, 0, 460, 220, 4)
    n, p = 'nfet_01v8', 'pfet_01v8'
    # clock gating: CKI = CK and not RST  (= NOR(CKB, RST)), own gates
    x, y = g.next(); s.fet(p, 'MC1', x, y, 'CKB', 'CK', 'VDD', 'VDD', 1, 0.15, 'CK inverter; input load ~2 fF for clkgen')
    x, y = g.next(); s.fet(n, 'MC2', x, y, 'CKB', 'CK', 'VSS', 'VSS', 0.5, 0.15, 'CK inverter pull-down')
    x, y = g.next(); s.fet(p, 'MG1', x, y, 'NG', 'RST', 'VDD', 'VDD', 2, 0.15, 'NOR(CKB, RST) series pull-up, 2x for the stack')
    x, y = g.next(); s.fet(p, 'MG2', x, y, 'CKI', 'CKB', 'NG', 'VDD', 2, 0.15, 'NOR series pull-up; CKI drives tail + 4 reset gates ~10 fF')
    x, y = g.next(); s.fet(n, 'MG3', x, y, 'CKI', 'CKB', 'VSS', 'VSS', 0.5, 0.15, 'NOR pull-down: CK low resets the latch')
    x, y = g.next(); s.fet(n, 'MG4', x, y, 'CKI', 'RST', 'VSS', 'VSS', 0.5, 0.15, 'NOR pull-down: RST holds the latch in reset')
    # StrongARM
    x, y = g.next(); s.fet(n, 'MT', x, y, 'TS', 'CKI', 'VSS', 'VSS', P['WT'], 0.15, 'tail switch: on only while CKI = 1, so no current in reset')
    x, y = g.next(); s.fet(n, 'MI1', x, y, 'XP', 'INP', 'TS', 'VSS', P['WIN'], P['LIN'],
        'input pair at VCM 0.85 V: W*L 0.6 um2 gives ~6 mV sigma (shaped by the loop); small Cin keeps kickback low')
    x, y = g.next(); s.fet(n, 'MI2', x, y, 'XN', 'INN', 'TS', 'VSS', P['WIN'], P['LIN'], 'input pair, INN side (same as MI1)')
    g.skip()
    x, y = g.next(); s.fet(n, 'ML1', x, y, 'LP', 'LN', 'XP', 'VSS', P['WLN'], 0.15, 'latch NMOS; LP falls when INP > INN')
    x, y = g.next(); s.fet(n, 'ML2', x, y, 'LN', 'LP', 'XN', 'VSS', P['WLN'], 0.15, 'latch NMOS, mirror of ML1')
    x, y = g.next(); s.fet(p, 'ML3', x, y, 'LP', 'LN', 'VDD', 'VDD', P['WLP'], 0.15, 'latch PMOS: restores the losing side to VDD')
    x, y = g.next(); s.fet(p, 'ML4', x, y, 'LN', 'LP', 'VDD', 'VDD', P['WLP'], 0.15, 'latch PMOS, mirror of ML3')
    x, y = g.next(); s.fet(p, 'MP1', x, y, 'LP', 'CKI', 'VDD', 'VDD', P['WR'], 0.15, 'reset: LP to VDD while CKI = 0')
    x, y = g.next(); s.fet(p, 'MP2', x, y, 'LN', 'CKI', 'VDD', 'VDD', P['WR'], 0.15, 'reset: LN to VDD')
    x, y = g.next(); s.fet(p, 'MP3', x, y, 'XP', 'CKI', 'VDD', 'VDD', P['WR'], 0.15, 'reset: XP to VDD (no memory of the last decision)')
    x, y = g.next(); s.fet(p, 'MP4', x, y, 'XN', 'CKI', 'VDD', 'VDD', P['WR'], 0.15, 'reset: XN to VDD')
    # buffers: both are in the same state (output low) when a decision starts, so LP and LN see equal loads
    x, y = g.next(); s.fet(p, 'MB1', x, y, 'SP', 'LP', 'VDD', 'VDD', 1, 0.35, 'buffer LP -> SP (SP rises when INP > INN); L 0.35: a 0.15 pfet leaks 48 nA off at ff, 85 C')
    x, y = g.next(); s.fet(n, 'MB2', x, y, 'SP', 'LP', 'VSS', 'VSS', 0.5, 0.15, 'buffer pull-down')
    x, y = g.next(); s.fet(p, 'MB3', x, y, 'SN', 'LN', 'VDD', 'VDD', 1, 0.35, 'buffer LN -> SN, same as MB1')
    x, y = g.next(); s.fet(n, 'MB4', x, y, 'SN', 'LN', 'VSS', 'VSS', 0.5, 0.15, 'buffer pull-down')
    # SR latch of NOR3: D = NOR3(SN, DB, RST), DB = NOR3(SP, D, VSS); both reset-phase inputs are 0, so D/DB hold
    for side, a, b, c, out in (('A', 'SN', 'DB', 'RST', 'D'), ('B', 'SP', 'D', 'VSS', 'DB')):
        x, y = g.next(); s.fet(p, 'MS%s1' % side, x, y, 'S%s1' % side, c, 'VDD', 'VDD', 3, 0.15,
                               'SR NOR3 series pull-up (top), 3 um for the 3-stack; ' + ('RST forces D = 0' if c == 'RST' else 'tied on: sides alike'))
        x, y = g.next(); s.fet(p, 'MS%s2' % side, x, y, 'S%s2' % side, b, 'S%s1' % side, 'VDD', 3, 0.15, 'SR NOR3 series pull-up (middle), cross-coupled input')
        x, y = g.next(); s.fet(p, 'MS%s3' % side, x, y, out, a, 'S%s2' % side, 'VDD', 3, 0.15, 'SR NOR3 series pull-up (bottom), buffered StrongARM output')
        x, y = g.next(); s.fet(n, 'MS%s4' % side, x, y, out, a, 'VSS', 'VSS', 0.5, 0.15, 'SR NOR3 pull-down, set/reset input')
        x, y = g.next(); s.fet(n, 'MS%s5' % side, x, y, out, b, 'VSS', 'VSS', 0.5, 0.15, 'SR NOR3 pull-down, cross-coupled')
        x, y = g.next(); s.fet(n, 'MS%s6' % side, x, y, out, c, 'VSS', 'VSS', 0.5, 0.15,
                               'SR NOR3 pull-down, ' + ('RST' if c == 'RST' else 'tied off: sides alike'))
    x, y = g.next(); s.capa('CW1', x, y, 'LP', 'VSS', '1f', 'estimated wire load')
    x, y = g.next(); s.capa('CW2', x, y, 'LN', 'VSS', '1f', 'estimated wire load')
    return s


def sheets():
    return {'comparator': comparator()}


if __name__ == '__main__':
    for name, s in sheets().items():
        s.write('cells/%s.sch' % name)
