#!/usr/bin/env python3
"""Generate cells/scnet1.sch and cells/scnet2.sch (lab_pin style) with cells/gen/xsch.py.

Run from the repository root: python3 cells/gen/scnet.py. The .sch files are generated: edit this file."""
import sys

sys.dont_write_bytecode = True   # write nothing beside the generators but their outputs
from xsch import Sch, Grid  # noqa: E402

NL, PL, N = 'nfet_01v8_lvt', 'pfet_01v8_lvt', 'nfet_01v8'


def tg(s, g, name, a, b, gn, gp, wn, wp, why):
    x, y = g.next(); s.fet(NL, name + 'N', x, y, a, gn, b, 'VSS', wn, 0.15, why)
    x, y = g.next(); s.fet(PL, name + 'P', x, y, a, gp, b, 'VDD', wp, 0.35, 'PMOS half of ' + name + ' (low-Vt, L 0.35), 2x the NMOS width')


def clamps(s, g, wtg, wn, cname):
    x, y = g.next(); s.fet(N, 'MCS1', x, y, 'SUMP', 'SUMCL', 'VCMI', 'VSS', wn, 0.15, 'SUMCL: SUMP to VCMI in PD/wake (NMOS at VCMI, as the top-plate switches)')
    x, y = g.next(); s.fet(N, 'MCS2', x, y, 'SUMN', 'SUMCL', 'VCMI', 'VSS', wn, 0.15, 'SUMCL: SUMN to VCMI')
    tg(s, g, 'MCO1', 'OUTP', 'VCM', 'OUTCL', 'OUTCLB', wtg, 2 * wtg, 'OUTCL: OUTP to VCM (low-Vt TG: output moves 0.3-1.4 V); as the input TG, so ' + cname + ' clears in ~10 ns')
    tg(s, g, 'MCO2', 'OUTN', 'VCM', 'OUTCL', 'OUTCLB', wtg, 2 * wtg, 'OUTCL: OUTN to VCM (same as MCO1)')
    tg(s, g, 'MSH', 'OUTP', 'OUTN', 'OUTSH', 'OUTSHB', wtg, 2 * wtg, 'OUTSH: shorts OUTP to OUTN, CM left to the CMFB (wake cycles 9-16)')


def scnet1():
    s = Sch('cells/gen/scnet.py')
    s.text('scnet1: int1 SC network, Cs1 = 2 pF (input and DAC), Ci1 = 8 pF a side, a1 = b1 = 1/4; bottom-plate sampling', -400, -400, 0.4)
    for k, n in (('iopin', 'VDD'), ('iopin', 'VSS'), ('ipin', 'VINP'), ('ipin', 'VINN'), ('ipin', 'VREFP'), ('ipin', 'VREFN'),
                 ('ipin', 'VCM'), ('ipin', 'VCMI'), ('iopin', 'SUMP'), ('iopin', 'SUMN'), ('iopin', 'OUTP'), ('iopin', 'OUTN'),
                 ('ipin', 'P1'), ('ipin', 'P1B'), ('ipin', 'P1E'), ('ipin', 'P2E'), ('ipin', 'DP2'), ('ipin', 'DP2B'), ('ipin', 'NP2'),
                 ('ipin', 'NP2B'), ('ipin', 'SUMCL'), ('ipin', 'OUTCL'), ('ipin', 'OUTCLB'), ('ipin', 'OUTSH'), ('ipin', 'OUTSHB')):
        s.port(k, n, -700, -400 + 40 * len(s.ports))
    g = Grid(0, 0, 520, 220, 4)
    # 1 pF unit: 2 fF/um2 * (22.21 + 0.15)^2 um2 = 1.000 pF; Cs1 and Ci1 from the same unit keep a1 = 1/4 over process
    x, y = g.next(); s.mim('CS1P', x, y, 'TP', 'BP', 22.21, 22.21, 'Cs1p 2 pF: 2 units of 1 pF (kT/C budget); bottom plate on the switched side', MF=2)
    x, y = g.next(); s.mim('CS1N', x, y, 'TN', 'BN', 22.21, 22.21, 'Cs1n 2 pF (mirror)', MF=2)
    x, y = g.next(); s.mim('CI1P', x, y, 'SUMN', 'OUTP', 22.21, 22.21, 'Ci1p 8 pF: 8 units, a1 = 2/8; bottom plate on the driven output', MF=8)
    x, y = g.next(); s.mim('CI1N', x, y, 'SUMP', 'OUTN', 22.21, 22.21, 'Ci1n 8 pF (mirror)', MF=8)
    x, y = g.next(); s.capa('CWBP', x, y, 'BP', 'VSS', '200f', 'estimated bottom-plate parasitic of Cs1p (10 %) + wire')
    x, y = g.next(); s.capa('CWBN', x, y, 'BN', 'VSS', '200f', 'estimated bottom-plate parasitic of Cs1n (10 %) + wire')
    x, y = g.next(); s.capa('CWOP', x, y, 'OUTP', 'VSS', '800f', 'estimated bottom-plate parasitic of Ci1p (10 %)')
    x, y = g.next(); s.capa('CWON', x, y, 'OUTN', 'VSS', '800f', 'estimated bottom-plate parasitic of Ci1n (10 %)')
    x, y = g.next(); s.capa('CWTP', x, y, 'TP', 'VSS', '10f', 'estimated wire load, top plate')
    x, y = g.next(); s.capa('CWTN', x, y, 'TN', 'VSS', '10f', 'estimated wire load, top plate')
    x, y = g.next(); s.capa('CWSP', x, y, 'SUMP', 'VSS', '10f', 'estimated wire load, summing node')
    x, y = g.next(); s.capa('CWSN', x, y, 'SUMN', 'VSS', '10f', 'estimated wire load, summing node')
    # p side: bottom plate BP
    tg(s, g, 'MTIP', 'VINP', 'BP', 'P1', 'P1B', 5, 10, 'input TG (phi1): low-Vt 5/0.15 + 10/0.35, <= 1.8 kOhm over 0.35-1.35 V at ss, -40 C: Ron*Cs1 ~3.5 ns')
    x, y = g.next(); s.fet(PL, 'MRPP', x, y, 'BP', 'DP2B', 'VREFP', 'VDD', 5, 0.35, 'VREFP to Cs1p when d*phi2: low-Vt PMOS 5/0.35, ~1.4 kOhm at 1.30 V (ss, -40 C)')
    x, y = g.next(); s.fet(N, 'MRNP', x, y, 'BP', 'NP2', 'VREFN', 'VSS', 1.5, 0.15, 'VREFN to Cs1p when /d*phi2: NMOS 1.5/0.15, ~0.8 kOhm at 0.40 V')
    x, y = g.next(); s.fet(N, 'MT1P', x, y, 'TP', 'P1E', 'VCMI', 'VSS', 1.5, 0.15, 'top plate to VCMI in phi1e (opens first): NMOS 1.5/0.15, ~1 kOhm at 0.45 V')
    x, y = g.next(); s.fet(N, 'MT2P', x, y, 'TP', 'P2E', 'SUMN', 'VSS', 1.5, 0.15, 'top plate to SUMN in phi2e: same size as MT1P')
    # n side: bottom plate BN (DAC crossed)
    tg(s, g, 'MTIN', 'VINN', 'BN', 'P1', 'P1B', 5, 10, 'input TG, n side (same as MTIP)')
    x, y = g.next(); s.fet(N, 'MRNN', x, y, 'BN', 'DP2', 'VREFN', 'VSS', 1.5, 0.15, 'VREFN to Cs1n when d*phi2 (same as MRNP)')
    x, y = g.next(); s.fet(PL, 'MRPN', x, y, 'BN', 'NP2B', 'VREFP', 'VDD', 5, 0.35, 'VREFP to Cs1n when /d*phi2 (same as MRPP)')
    x, y = g.next(); s.fet(N, 'MT1N', x, y, 'TN', 'P1E', 'VCMI', 'VSS', 1.5, 0.15, 'top plate to VCMI in phi1e (same as MT1P)')
    x, y = g.next(); s.fet(N, 'MT2N', x, y, 'TN', 'P2E', 'SUMP', 'VSS', 1.5, 0.15, 'top plate to SUMP in phi2e')
    clamps(s, g, 5, 1.5, 'Cs1')
    return s


def scnet2():
    s = Sch('cells/gen/scnet.py')
    s.text('scnet2: int2 SC network, Cs2 = 0.5 pF (y1), Cd2 = 0.25 pF (DAC), Ci2 = 1 pF; a2 = 1/2, b2 = 1/4; shared top plates', -400, -400, 0.4)
    for k, n in (('iopin', 'VDD'), ('iopin', 'VSS'), ('ipin', 'INP'), ('ipin', 'INN'), ('ipin', 'VREFP'), ('ipin', 'VREFN'),
                 ('ipin', 'VCM'), ('ipin', 'VCMI'), ('iopin', 'SUMP'), ('iopin', 'SUMN'), ('iopin', 'OUTP'), ('iopin', 'OUTN'),
                 ('ipin', 'P1'), ('ipin', 'P1B'), ('ipin', 'P1E'), ('ipin', 'P2'), ('ipin', 'P2B'), ('ipin', 'P2E'), ('ipin', 'DP2'),
                 ('ipin', 'DP2B'), ('ipin', 'NP2'), ('ipin', 'NP2B'), ('ipin', 'SUMCL'), ('ipin', 'OUTCL'), ('ipin', 'OUTCLB'),
                 ('ipin', 'OUTSH'), ('ipin', 'OUTSHB')):
        s.port(k, n, -700, -400 + 40 * len(s.ports))
    g = Grid(0, 0, 520, 220, 4)
    # 0.25 pF unit: 2 fF/um2 * (11.03 + 0.15)^2 um2 = 0.250 pF; all three capacitors from it
    x, y = g.next(); s.mim('CS2P', x, y, 'TP', 'BP', 11.03, 11.03, 'Cs2p 0.5 pF: 2 units of 0.25 pF, a2 = 2/4', MF=2)
    x, y = g.next(); s.mim('CS2N', x, y, 'TN', 'BN', 11.03, 11.03, 'Cs2n 0.5 pF (mirror)', MF=2)
    x, y = g.next(); s.mim('CD2P', x, y, 'TP', 'DP', 11.03, 11.03, 'Cd2p 0.25 pF: 1 unit, b2 = 1/4; shares the top plate with Cs2p', MF=1)
    x, y = g.next(); s.mim('CD2N', x, y, 'TN', 'DN', 11.03, 11.03, 'Cd2n 0.25 pF (mirror)', MF=1)
    x, y = g.next(); s.mim('CI2P', x, y, 'SUMN', 'OUTP', 11.03, 11.03, 'Ci2p 1 pF: 4 units; bottom plate on the driven output', MF=4)
    x, y = g.next(); s.mim('CI2N', x, y, 'SUMP', 'OUTN', 11.03, 11.03, 'Ci2n 1 pF (mirror)', MF=4)
    for nm, net, v, why in (('CWBP', 'BP', '50f', 'estimated bottom-plate parasitic of Cs2p (10 %) + wire'),
                            ('CWBN', 'BN', '50f', 'estimated bottom-plate parasitic of Cs2n (10 %) + wire'),
                            ('CWDP', 'DP', '25f', 'estimated bottom-plate parasitic of Cd2p (10 %)'),
                            ('CWDN', 'DN', '25f', 'estimated bottom-plate parasitic of Cd2n (10 %)'),
                            ('CWOP', 'OUTP', '100f', 'estimated bottom-plate parasitic of Ci2p (10 %) + wire to the comparator'),
                            ('CWON', 'OUTN', '100f', 'estimated bottom-plate parasitic of Ci2n (10 %) + wire to the comparator'),
                            ('CWTP', 'TP', '5f', 'estimated wire load, top plate'),
                            ('CWTN', 'TN', '5f', 'estimated wire load, top plate'),
                            ('CWSP', 'SUMP', '5f', 'estimated wire load, summing node'),
                            ('CWSN', 'SUMN', '5f', 'estimated wire load, summing node')):
        x, y = g.next(); s.capa(nm, x, y, net, 'VSS', v, why)
    # p side
    tg(s, g, 'MTIP', 'INP', 'BP', 'P1', 'P1B', 1.5, 3, 'Cs2p to INP (y1) in phi1: the input TG scaled to 0.5 pF (1.5/0.15 + 3/0.35; narrow devices lose more), Ron*C ~3.6 ns')
    tg(s, g, 'MTCP', 'VCM', 'BP', 'P2', 'P2B', 1.5, 3, 'Cs2p to VCM in phi2 (same as MTIP)')
    tg(s, g, 'MTDP', 'VCM', 'DP', 'P1', 'P1B', 0.75, 1.5, 'Cd2p to VCM in phi1 (reset to zero differential): scaled to 0.25 pF')
    x, y = g.next(); s.fet(PL, 'MRPP', x, y, 'DP', 'DP2B', 'VREFP', 'VDD', 0.65, 0.35, 'VREFP to Cd2p when d*phi2: low-Vt PMOS scaled to 0.25 pF')
    x, y = g.next(); s.fet(N, 'MRNP', x, y, 'DP', 'NP2', 'VREFN', 'VSS', 0.42, 0.15, 'VREFN to Cd2p when /d*phi2: minimum NMOS, ~3 kOhm at 0.40 V')
    x, y = g.next(); s.fet(N, 'MT1P', x, y, 'TP', 'P1E', 'VCMI', 'VSS', 0.7, 0.15, 'shared top plate (0.75 pF) to VCMI in phi1e: NMOS scaled to 0.75 pF (0.7/0.15)')
    x, y = g.next(); s.fet(N, 'MT2P', x, y, 'TP', 'P2E', 'SUMN', 'VSS', 0.7, 0.15, 'shared top plate to SUMN in phi2e')
    # n side
    tg(s, g, 'MTIN', 'INN', 'BN', 'P1', 'P1B', 1.5, 3, 'Cs2n to INN in phi1 (same as MTIP)')
    tg(s, g, 'MTCN', 'VCM', 'BN', 'P2', 'P2B', 1.5, 3, 'Cs2n to VCM in phi2')
    tg(s, g, 'MTDN', 'VCM', 'DN', 'P1', 'P1B', 0.75, 1.5, 'Cd2n to VCM in phi1')
    x, y = g.next(); s.fet(N, 'MRNN', x, y, 'DN', 'DP2', 'VREFN', 'VSS', 0.42, 0.15, 'VREFN to Cd2n when d*phi2 (same as MRNP)')
    x, y = g.next(); s.fet(PL, 'MRPN', x, y, 'DN', 'NP2B', 'VREFP', 'VDD', 0.65, 0.35, 'VREFP to Cd2n when /d*phi2 (same as MRPP)')
    x, y = g.next(); s.fet(N, 'MT1N', x, y, 'TN', 'P1E', 'VCMI', 'VSS', 0.7, 0.15, 'shared top plate to VCMI in phi1e')
    x, y = g.next(); s.fet(N, 'MT2N', x, y, 'TN', 'P2E', 'SUMP', 'VSS', 0.7, 0.15, 'shared top plate to SUMP in phi2e')
    clamps(s, g, 1.5, 0.7, 'Cs2')
    return s


def sheets():
    return {'scnet1': scnet1(), 'scnet2': scnet2()}


if __name__ == '__main__':
    for name, s in sheets().items():
        s.write('cells/%s.sch' % name)
