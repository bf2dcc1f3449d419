#!/usr/bin/env python3
"""Generate cells/clkgen.sch (lab_pin style, sky130_fd_sc_hd cells) with cells/gen/xsch.py.

Run from the repository root: python3 cells/gen/clkgen.py. The .sch is generated: edit this file."""
import sys

sys.dont_write_bytecode = True   # write nothing beside the generators but their outputs
from xsch import Sch  # noqa: E402


def clkgen():
    s = Sch('cells/gen/clkgen.py', -1600, -880)
    text, cell = s.text, s.cell

    def mim(name, x, y, top, w, l, why):
        s.mim(name, x, y, top, 'VSS', w, l, why)

    def wire(name, x, y, net, val):
        s.capa(name, x, y, net, 'VSS', val)

    # ---- ports, in the fixed order
    ports = [('iopin', 'VDD'), ('iopin', 'VSS'), ('ipin', 'CLK'), ('ipin', 'PD'), ('ipin', 'D')]
    ports += [('opin', n) for n in 'P1 P1B P1E P2 P2B P2E DP2 DP2B NP2 NP2B CKC RST SUMCL OUTCL OUTCLB OUTSH '
              'OUTSHB PRE PREB BS RDY'.split()]
    for i, (sym, n) in enumerate(ports):
        x = -1600 if sym != 'opin' else -1400
        s.port(sym, n, x, -600 + 40 * i)

    text('clkgen: two-phase non-overlapping clock, DAC steering, comparator clock, wake counter', -1600, -800, 0.5)
    text('phi1 = CLK low, phi2 = CLK high. 29 sky130_fd_sc_hd cells, 4 MIM timing capacitors (0.93 pF, 450 um2 in all).', -1600, -740, 0.3)
    text('Non-overlap: each phase gate is a NAND4 whose 4-high NMOS stack discharges a MIM capacitor: the phase '
         'starts about 3.8 ns (ff, 85 C) after the other phase\'s last output has fallen (fed back as P1B, DP2B, NP2B).',
         -1600, -700, 0.2)
    text('Early phases: a second NAND4 + MIM node (slow fall) delays the end of P1/P2 by about 3.5 ns (ff) after '
         'P1E/P2E, which fall with the gate node; CKC falls at the CLK edge itself.', -1600, -680, 0.2)

    # ---- phase 1 (CLK low)
    X0, Y0 = -800, -500
    text('phase 1 (CLK low)', X0 - 100, Y0 - 150, 0.4)
    cell('xclkb', 'inv_1', X0 - 300, Y0, {'A': 'CLK', 'Y': 'CLKB'},
         'inv_1: CLKB for the phase-1 NAND4 and CKC (the kit nand4b symbol netlists without A_N)')
    cell('xan1', 'nand4_1', X0, Y0, {'A': 'CLKB', 'B': 'PDB', 'C': 'DP2B', 'D': 'NP2B', 'Y': 'AN1'},
         'nand4_1: its 4-high NMOS stack makes the slow fall of AN1 (phase-1 start), parallel PMOS end it fast')
    mim('CA1', X0 + 150, Y0 + 20, 'AN1', 12, 12,
        '12x12 um (0.30 pF): AN1 fall sets the non-overlap gap, 3.8 ns at ff, 85 C; bottom plate on VSS')
    cell('xl1', 'nand4_1', X0 + 500, Y0, {'A': 'AN1', 'B': 'AN1', 'C': 'AN1', 'D': 'AN1', 'Y': 'L1'},
         'nand4_1, inputs tied: L1 = not AN1, slow fall (4-high stack) = late end of P1')
    mim('CL1', X0 + 650, Y0 + 20, 'L1', 9, 9,
        '9x9 um (0.17 pF): L1 falls ~3.5 ns (ff) after AN1 rises = P1E/CKC lead over P1')
    cell('xp1e', 'and2b_4', X0 + 1000, Y0 - 100, {'A_N': 'AN1', 'B': 'L1', 'X': 'P1E'},
         'and2b_4: P1E = L1 and not AN1: rises with P1, falls early with AN1; x4 for ~8 NMOS gates + 0.1 pF')
    cell('xckc', 'and3_2', X0 + 1000, Y0 + 100, {'A': 'CLKB', 'B': 'L1', 'C': 'RDY', 'X': 'CKC'},
         'and3_2: CKC = CLKB.L1.RDY: starts with P1, ends at the CLK edge (before P1E); CLKB falls before RDY '
         'rises at that edge, so no runt; x2 for ~30 fF')
    cell('xp1', 'buf_8', X0 + 1400, Y0 - 100, {'A': 'L1', 'X': 'P1'},
         'buf_8: 0.2 pF of TG gates, edges < 1 ns at ss, -40 C, 1.7 V (buf_4: 1.4 ns)')
    cell('xp1b', 'inv_8', X0 + 1700, Y0 - 100, {'A': 'P1', 'Y': 'P1B'},
         'inv_8 after P1: P1B rises only once P1 has fallen; 0.2 pF of PMOS gates')

    # ---- phase 2 (CLK high)
    X0, Y0 = -800, 0
    text('phase 2 (CLK high)', X0 - 100, Y0 - 150, 0.4)
    cell('xan2', 'nand4_1', X0, Y0, {'A': 'CLK', 'B': 'PDB', 'C': 'P1B', 'D': 'VDD', 'Y': 'AN2'},
         'nand4_1 (D tied high, same 4-high stack as AN1): slow fall of AN2 after P1B rises')
    mim('CA2', X0 + 150, Y0 + 20, 'AN2', 12, 12,
        '12x12 um (0.30 pF): non-overlap gap phi1 -> phi2')
    cell('xl2', 'nand4_1', X0 + 500, Y0, {'A': 'AN2', 'B': 'AN2', 'C': 'AN2', 'D': 'AN2', 'Y': 'L2'},
         'nand4_1, inputs tied: L2 = not AN2, slow fall = late end of P2, DP2, NP2')
    mim('CL2', X0 + 650, Y0 + 20, 'L2', 9, 9,
        '9x9 um (0.17 pF): P2E lead over P2 ~3.5 ns at ff')
    cell('xp2e', 'and2b_4', X0 + 1000, Y0 - 100, {'A_N': 'AN2', 'B': 'L2', 'X': 'P2E'},
         'and2b_4: P2E, falls early with AN2; ~8 NMOS gates + 0.1 pF')
    cell('xp2', 'buf_8', X0 + 1000, Y0 + 100, {'A': 'L2', 'X': 'P2'},
         'buf_8: 0.2 pF of TG gates, edges < 1 ns at every corner')
    cell('xp2b', 'inv_8', X0 + 1300, Y0 + 100, {'A': 'P2', 'Y': 'P2B'},
         'inv_8 after P2: 0.2 pF of PMOS gates')
    cell('xdp2', 'and2_2', X0 + 1000, Y0 + 300, {'A': 'P2', 'B': 'D', 'X': 'DP2'},
         'and2_2 after P2: DP2 = D.phi2 ends only after P2 has ended; ~4 NMOS DAC gates')
    cell('xdp2b', 'inv_2', X0 + 1300, Y0 + 300, {'A': 'DP2', 'Y': 'DP2B'},
         'inv_2 after DP2: DP2B high means DP2 low (fed back to phase 1)')
    cell('xnp2', 'and2b_2', X0 + 1000, Y0 + 500, {'A_N': 'D', 'B': 'P2', 'X': 'NP2'},
         'and2b_2 after P2: NP2 = /D.phi2; ~4 NMOS DAC gates')
    cell('xnp2b', 'inv_2', X0 + 1300, Y0 + 500, {'A': 'NP2', 'Y': 'NP2B'},
         'inv_2 after NP2: NP2B high means NP2 low (fed back to phase 1)')

    # ---- wake counter
    X0, Y0 = -800, 800
    text('wake counter: counts CLK rising edges (phi1 -> phi2) from PD fall; S8 = 8 counted, RDY = 16 counted',
         X0 - 100, Y0 - 150, 0.4)
    cell('xpdb', 'inv_2', X0 - 300, Y0, {'A': 'PD', 'Y': 'PDB'},
         'inv_2: PDB resets the 5 flops and gates both phases (7 loads)')
    cell('xcg', 'and2b_1', X0, Y0, {'A_N': 'RDY', 'B': 'CLK', 'X': 'CKG'},
         'and2b_1: counter clock stops once RDY = 1 (RDY rises while CLK is high: no extra edge)')
    cell('xf0', 'dfrbp_1', X0 + 350, Y0, {'CLK': 'CKG', 'D': 'Q0N', 'RESET_B': 'PDB', 'Q': 'Q0', 'Q_N': 'Q0N'},
         'dfrbp_1 toggle: bit 0')
    cell('xf1', 'dfrbp_1', X0 + 750, Y0, {'CLK': 'Q0N', 'D': 'Q1N', 'RESET_B': 'PDB', 'Q': 'Q1', 'Q_N': 'Q1N'},
         'dfrbp_1 toggle: bit 1 (ripple)')
    cell('xf2', 'dfrbp_1', X0 + 1150, Y0, {'CLK': 'Q1N', 'D': 'Q2N', 'RESET_B': 'PDB', 'Q': 'Q2', 'Q_N': 'Q2N'},
         'dfrbp_1 toggle: bit 2; Q2N rises at counts 8 and 16')
    cell('xf3', 'dfrbp_1', X0 + 350, Y0 + 300, {'CLK': 'Q2N', 'D': 'VDD', 'RESET_B': 'PDB', 'Q': 'OUTCLB',
                                                 'Q_N': 'OUTCL'},
         'dfrbp_1: S8 (= OUTCLB) set at count 8 and held; Q_N = OUTCL, no decode glitch')
    cell('xf4', 'dfrbp_2', X0 + 750, Y0 + 300, {'CLK': 'Q2N', 'D': 'OUTCLB', 'RESET_B': 'PDB', 'Q': 'RDY',
                                                 'Q_N': 'RST'},
         'dfrbp_2: RDY takes S8 at count 16 (shift after S8); Q_N = RST; x2 drives comparator reset')
    cell('xpre', 'inv_1', X0 + 1200, Y0 + 300, {'A': 'OUTCLB', 'Y': 'PRE'},
         'inv_1: PRE = not S8 (CMFB preset, wake only)')
    cell('xpreb', 'inv_1', X0 + 1200, Y0 + 450, {'A': 'OUTCL', 'Y': 'PREB'},
         'inv_1: PREB = S8')
    cell('xosh', 'and2b_1', X0 + 350, Y0 + 600, {'A_N': 'RDY', 'B': 'OUTCLB', 'X': 'OUTSH'},
         'and2b_1: OUTSH = S8 and not RDY (cycles 9-16), one input changes at a time')
    cell('xoshb', 'nand2b_1', X0 + 750, Y0 + 600, {'A_N': 'RDY', 'B': 'OUTCLB', 'Y': 'OUTSHB'},
         'nand2b_1: OUTSHB, complement of OUTSH')
    cell('xsum', 'inv_2', X0 + 1150, Y0 + 600, {'A': 'RDY', 'Y': 'SUMCL'},
         'inv_2: SUMCL = not RDY (4 summing-node clamps)')
    cell('xbs', 'and2_2', X0 + 1450, Y0 + 600, {'A': 'D', 'B': 'RDY', 'X': 'BS'},
         'and2_2: BS = D.RDY, 0 in power-down; x2 for the ~50 fF pin load')

    # ---- estimated wire loads on the outputs (the bench adds the next stages' gates)
    wl = [('P1', '15f'), ('P1B', '15f'), ('P2', '15f'), ('P2B', '15f'), ('P1E', '10f'), ('P2E', '10f'),
          ('DP2', '10f'), ('DP2B', '10f'), ('NP2', '10f'), ('NP2B', '10f'), ('CKC', '5f'), ('RST', '5f'),
          ('SUMCL', '10f'), ('OUTCL', '10f'), ('OUTCLB', '10f'), ('OUTSH', '10f'), ('OUTSHB', '10f'),
          ('PRE', '10f'), ('PREB', '10f'), ('BS', '5f'), ('RDY', '5f')]
    text('estimated wire loads: phase lines run to both integrators (10-15 fF), local lines 5 fF', -800, 1700, 0.3)
    for i, (n, v) in enumerate(wl):
        wire('Cw%d' % (i + 1), -800 + 160 * (i % 11), 1800 + 150 * (i // 11), n, v)

    return s


def sheets():
    return {'clkgen': clkgen()}


if __name__ == '__main__':
    for name, s in sheets().items():
        s.write('cells/%s.sch' % name)
