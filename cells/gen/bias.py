#!/usr/bin/env python3
"""Generate cells/bias.sch (lab_pin style) with cells/gen/xsch.py.

Run from the repository root: python3 cells/gen/bias.py. The .sch is generated: edit this file."""
import sys

sys.dont_write_bytecode = True   # write nothing beside the generators but their outputs
from xsch import Sch, Grid  # noqa: E402

# unit NMOS W/L, branch multiplicities, VBPC diode W/L
P = dict(MP3_W='2', MP3_L='2', NA=4, NB=2, NW='8', NL='4')


def bias():
    s = Sch('cells/gen/bias.py')
    s.text('bias: IREF -> NMOS mirror -> wide-swing PMOS bias VBP/VBPC (unit stack 2/2 + 2/0.5 = 2.5 uA); PD off-rails', -400, -400, 0.4)
    for k, n in (('iopin', 'VDD'), ('iopin', 'VSS'), ('ipin', 'IREF'), ('ipin', 'PD'), ('opin', 'VBP'), ('opin', 'VBPC')):
        s.port(k, n, -600, -300 + 40 * len(s.ports))
    g = Grid(0, 0, 460, 220, 4)
    # NMOS mirror: one unit nfet NW/NL = 8/4 (2.5 uA each at 10 uA in), same geometry everywhere so ratios track
    x, y = g.next(); s.fet('nfet_01v8', 'MN1', x, y, 'IREF', 'IREF', 'VSS', 'VSS', P['NW'], P['NL'],
        'IREF diode: 4 units of %s/%s take the 10 uA bench reference; L %s for mirror accuracy (Vds of the outputs is 0.35-0.72 V), Vov ~0.08 V' % (P['NW'], P['NL'], P['NL']), mult=4)
    x, y = g.next(); s.fet('nfet_01v8', 'MN2', x, y, 'VBP', 'IREF', 'VSS', 'VSS', P['NW'], P['NL'],
        'sinks branch A: %d units = %g uA; Vdsat ~0.1 V so it works at VBP ~0.35 V (ss, -40 C, 1.7 V)' % (P['NA'], 2.5 * P['NA']), mult=int(P['NA']))
    x, y = g.next(); s.fet('nfet_01v8', 'MN3', x, y, 'VBPC', 'IREF', 'VSS', 'VSS', P['NW'], P['NL'],
        'sinks branch B: %d units = %g uA for the cascode-gate diode' % (P['NB'], 2.5 * P['NB']), mult=int(P['NB']))
    g.skip()
    # branch A: replica of the unit stack, wide-swing diode (gate of the main device at the cascode drain)
    x, y = g.next(); s.fet('pfet_01v8', 'MP1', x, y, 'XA', 'VBP', 'VDD', 'VDD', 2, 2,
        'main device, exact copy of the unit 2/2 (x%d) so VBP holds 2.5 uA a unit' % int(P['NA']), mult=int(P['NA']))
    x, y = g.next(); s.fet('pfet_01v8', 'MP1C', x, y, 'VBP', 'VBPC', 'XA', 'VDD', 2, 0.5,
        'cascode, copy of the unit 2/0.5: its drain is the diode node VBP (wide-swing)', mult=int(P['NA']))
    x, y = g.next(); s.fet('pfet_01v8', 'MP3', x, y, 'VBPC', 'VBPC', 'VDD', 'VDD', P['MP3_W'], P['MP3_L'],
        'VBPC diode: long so VDD-VBPC = Vsd(main) + Vsg(cascode), main kept ~0.1 V above its Vdsat')
    g.skip()
    # power-down
    x, y = g.next(); s.fet('pfet_01v8', 'MI1', x, y, 'PDB', 'PD', 'VDD', 'VDD', 0.42, 1,
        'PD inverter pull-up: narrow and long (leaks ~0 when PD = 1 at ff, 85 C); speed does not matter')
    x, y = g.next(); s.fet('nfet_01v8', 'MI2', x, y, 'PDB', 'PD', 'VSS', 'VSS', 0.5, 0.15,
        'PD inverter pull-down')
    x, y = g.next(); s.fet('nfet_01v8', 'MND', x, y, 'IREF', 'PD', 'VSS', 'VSS', 2, 0.15,
        'PD: steers the 10 uA bench current to VSS (~20 mV), so every NMOS gate line sits at its off rail')
    g.skip()
    x, y = g.next(); s.fet('pfet_01v8', 'MPU1', x, y, 'VBP', 'PDB', 'VDD', 'VDD', 1, 0.5,
        'PD: pulls VBP to VDD (every PMOS source off); L 0.5 so its off-leakage is not added to the 10 uA branch at ff, 85 C')
    x, y = g.next(); s.fet('pfet_01v8', 'MPU2', x, y, 'VBPC', 'PDB', 'VDD', 'VDD', 1, 0.5,
        'PD: pulls VBPC to VDD (every cascode off)')
    x, y = g.next(); s.capa('CW1', x, y, 'VBP', 'VSS', '20f', 'estimated wire load of the VBP line to the OTAs')
    x, y = g.next(); s.capa('CW2', x, y, 'VBPC', 'VSS', '20f', 'estimated wire load of the VBPC line to the OTAs')
    return s


def sheets():
    return {'bias': bias()}


if __name__ == '__main__':
    for name, s in sheets().items():
        s.write('cells/%s.sch' % name)
