#!/usr/bin/env python3
"""Generate cells/ota1.sch and cells/ota2.sch (xschem, lab_pin style) from one device list.

Run from the repository root: python3 cells/gen/ota.py [--out DIR] [JSON overrides]
The .sch files are generated: edit this file, not them. It writes them with cells/gen/xsch.py. Every device carries the reason for its size."""
import json
import sys

sys.dont_write_bytecode = True   # write nothing beside the generators but their outputs
from xsch import Sch, Grid  # noqa: E402


class Ota:
    """An xsch.Sch placed down columns of 14, with the OTA's transmission gates and inverters."""
    def __init__(s, wires):
        s.sch = Sch('cells/gen/ota.py'); s.g = Grid(0, 0, 420, 160, 14, down=True)
        s.wires = wires   # estimated wire loads: only in a cell that is not drawn
    def newcol(s): s.g.newline()
    def fet(s, model, name, W, L, nf, D, G, S, B, why, mult=1):
        x, y = s.g.next()
        s.sch.fet(model, name, x, y, D, G, S, B, W, L, why, nf=nf, mult=mult)
    def nfet(s, *a, model='nfet_01v8', mult=1): s.fet(model, *a, mult=mult)
    def pfet(s, *a, model='pfet_01v8', mult=1): s.fet(model, *a, mult=mult)
    def mim(s, name, W, L, c0, c1, why):
        x, y = s.g.next()
        s.sch.mim(name, x, y, c0, c1, W, L, why)
    def capa(s, name, value, p, m, why='estimated wire load'):
        if not s.wires:
            return
        x, y = s.g.next()
        s.sch.capa(name, x, y, p, m, value, why)
    def tg(s, name, a, b, g, gb, why, wn=1, wp=0.42):
        """low-Vt transmission gate a<->b, on when g=1"""
        s.nfet(name + 'N', wn, 0.15, 1, a, g, b, 'VSS', why, model='nfet_01v8_lvt')
        s.pfet(name + 'P', wp, 0.35, 1, a, gb, b, 'VDD', 'PMOS half of the gate above', model='pfet_01v8_lvt')
    def inv(s, name, a, y, why):
        s.pfet(name + 'P', 1, 0.15, 1, y, a, 'VDD', 'VDD', why)
        s.nfet(name + 'N', 0.5, 0.15, 1, y, a, 'VSS', 'VSS', 'NMOS half of the inverter above')
    def port(s, kind, net): s.sch.port(kind, net, -400, 40 * len(s.sch.ports))
    def text(s, t, x, y, size=0.3): s.sch.text(t, x, y, size)

def ota(name, P):
    s = Ota(P['wire_loads'])
    ports = ['VDD', 'VSS', 'INP', 'INN', 'OUTP', 'OUTN', 'VCMREF', 'VBP', 'VBPC',
             'P1', 'P1B', 'P2', 'P2B', 'PRE', 'PREB', 'PD']
    if P['trim']:
        ports += ['T0', 'T1', 'T2', 'T3', 'T4', 'T5', 'T6', 'TS']
    for p in ports:
        s.port('iopin' if p in ('VDD', 'VSS') else ('opin' if p in ('OUTP', 'OUTN') else 'ipin'), p)
    for i, t in enumerate(P['header']):
        s.text(t, -400, -400 + 30 * i)
    u = P['tail_units']
    W3, L3, nd, nc = P['load']
    W6, L6 = P['m6']
    Wc, Lc = P['m6c']
    k6, kc, k7 = P['m6_units'], P['m6c_units'], P['m7_units']
    rr6, rrc, rr7 = P['rep']
    i3 = 1.25 * u              # current of the loads of one side (the diode and the cross half together)
    i2 = 2.5 * k7              # second-stage current per side, set by the PMOS unit stacks
    # ---------------- first stage ----------------
    s.pfet('MT1', 2, 2, 1, 'TC', 'VBP', 'VDD', 'VDD',
           f'tail: {u} unit stacks (W=2 L=2) of the VBP/VBPC convention, one instance, mult={u} (the kit bins on total W: mult keeps the unit bin) = {2.5*u:g} uA', mult=u)
    s.pfet('MT2', 2, 0.5, 1, 'TAIL', 'VBPC', 'TC', 'VDD',
           'tail cascode, unit W=2 L=0.5, mult as MT1: stack saturated to VDD-0.35 V', mult=u)
    W1, L1, nf1 = P['pair']
    s.pfet('M1', W1, L1, nf1, 'X1', 'INP', 'TAIL', 'VDD',
           f'input pair: W*L={W1*L1:g} um2 (offset, 1/f: {P["pairwhy"]}); L={L1:g}: ro of the lvt pair sets the 1st-stage gain (gds 5.4 uS at L=0.6, 1.4 uS at L=1.5); W/L={W1/L1:.0f} puts {1.25*u:g} uA in weak inversion (gm/Id~20), gm1 sets the trim LSB; well at VDD', model='pfet_01v8_lvt')
    s.pfet('M2', W1, L1, nf1, 'X2', 'INN', 'TAIL', 'VDD', 'input pair, other half (common-centroid in layout)', model='pfet_01v8_lvt')
    why3 = (f'load unit W={W3} L={L3} low-Vt NMOS: {P["loadwhy"]}; diode half mult={nd} (gate at the own node: sets X CM), '
            f'cross half mult={nc} (gate at the other node): cross/diode = {nc}/{nd} = {nc/nd:.2f} < 1, so the DM load conductance is (1 - {nc/nd:.2f}) of the diode half and no mismatch can flip the sign of the gain; {i3:g} uA a side')
    s.nfet('M3A', W3, L3, 1, 'X1', 'X1', 'VSS', 'VSS', why3, model='nfet_01v8_lvt', mult=nd)
    s.nfet('M3B', W3, L3, 1, 'X1', 'X2', 'VSS', 'VSS', f'load, cross half on X1 (mult={nc} of the unit)', model='nfet_01v8_lvt', mult=nc)
    s.nfet('M4A', W3, L3, 1, 'X2', 'X2', 'VSS', 'VSS', 'load, diode half on X2, as M3A', model='nfet_01v8_lvt', mult=nd)
    s.nfet('M4B', W3, L3, 1, 'X2', 'X1', 'VSS', 'VSS', 'load, cross half on X2, as M3B', model='nfet_01v8_lvt', mult=nc)
    s.capa('CW1', '5f', 'X1', 'VSS'); s.capa('CW2', '5f', 'X2', 'VSS'); s.capa('CW3', '5f', 'TAIL', 'VSS')
    s.newcol()
    # ---------------- second stage ----------------
    s.pfet('M7A', 2, 2, 1, 'S7A', 'VBP', 'VDD', 'VDD',
           f'2nd stage source: {k7} unit stacks (W=2 L=2 on VBP, cascode W=2 L=0.5 on VBPC), mult={k7} = {i2:g} uA a side, copied from the bias, so the 2nd stage current is defined over process, temperature and trim code; {P["m7why"]}', mult=k7)
    s.pfet('M7CA', 2, 0.5, 1, 'OUTP', 'VBPC', 'S7A', 'VDD', 'its cascode, unit W=2 L=0.5: high output resistance, Vsd of the stack >= 0.35 V up to an output of 1.35 V at VDD 1.7 V', mult=k7)
    s.pfet('M7B', 2, 2, 1, 'S7B', 'VBP', 'VDD', 'VDD', '2nd stage source, other side', mult=k7)
    s.pfet('M7CB', 2, 0.5, 1, 'OUTN', 'VBPC', 'S7B', 'VDD', 'its cascode, other side', mult=k7)
    Wq, Lq, kq = P['casc2']
    s.nfet('MQA', Wq, Lq, 1, 'OUTP', 'VCN', 'YA', 'VSS',
           f'2nd stage cascode, unit W={Wq} L={Lq} low-Vt, mult={kq}: holds the drains of M6 and of the CMFB devices at YA ~0.2 V whatever the output, so they and their replica (drains at YR, the same level) see one Vds: the output CM error from channel-length modulation was 35 mV per V of output CM without it; and ro of the 2nd stage x gm*ro (gain)', model='nfet_01v8_lvt', mult=kq)
    s.nfet('MQB', Wq, Lq, 1, 'OUTN', 'VCN', 'YB', 'VSS', '2nd stage cascode, other side', model='nfet_01v8_lvt', mult=kq)
    s.nfet('M6A', W6, L6, 1, 'YA', 'X1', 'VSS', 'VSS',
           f'2nd stage common source, its own unit W={W6} L={L6} (low-Vt as the loads), mult={k6}: {P["m6why"]}', model='nfet_01v8_lvt', mult=k6)
    s.nfet('M6B', W6, L6, 1, 'YB', 'X2', 'VSS', 'VSS', '2nd stage common source, other side', model='nfet_01v8_lvt', mult=k6)
    s.nfet('M6CA', Wc, Lc, 1, 'YA', 'CMC', 'VSS', 'VSS',
           f'CMFB device, unit W={Wc} L={Lc} (low-Vt), mult={kc}, gate = CMFB control CMC: carries what M6 leaves of the stacks current ({P["m6cwhy"]}); output CM up -> CMC up -> more current -> output CM down', model='nfet_01v8_lvt', mult=kc)
    s.nfet('M6CB', Wc, Lc, 1, 'YB', 'CMC', 'VSS', 'VSS', 'CMFB device, other side', model='nfet_01v8_lvt', mult=kc)
    s.pfet('MRP1', 2, 2, 1, 'SRP', 'VBP', 'VDD', 'VDD',
           f'CMFB reference replica, 1/{2*k7//rr7} of the 2nd stage: {rr7} unit stacks = {2.5*rr7:g} uA; {P["repwhy"]}', mult=rr7)
    s.pfet('MRP2', 2, 0.5, 1, 'VPR', 'VBPC', 'SRP', 'VDD', 'replica stack cascode', mult=rr7)
    s.nfet('MQR', Wq, Lq, 1, 'VPR', 'VCN', 'YR', 'VSS', f'replica cascode: {kq // 2} units, a quarter of MQA+MQB, so YR sits at YA', model='nfet_01v8_lvt', mult=kq // 2)
    s.nfet('M6R1', W6, L6, 1, 'YR', 'X1', 'VSS', 'VSS', f'replica of M6A: {rr6} M6 unit(s) on X1', model='nfet_01v8_lvt', mult=rr6)
    s.nfet('M6R2', W6, L6, 1, 'YR', 'X2', 'VSS', 'VSS', 'replica of M6B on X2: X1 and X2 together sense X CM only', model='nfet_01v8_lvt', mult=rr6)
    s.nfet('M6RC', Wc, Lc, 1, 'YR', 'VPR', 'VSS', 'VSS',
           f'replica of M6CA+M6CB, {rrc} units, gate at the cascode drain VPR (a cascoded diode): VPR = the gate voltage at which the CMFB devices balance the stacks, so CMC = VPR gives output CM = VCMREF', model='nfet_01v8_lvt', mult=rrc)
    s.nfet('MPD5', 1, 0.15, 1, 'VPR', 'PD', 'VSS', 'VSS', 'PD: CMFB reference line to VSS')
    Wd, Ld = P['vcn']
    s.pfet('MCS1', 2, 2, 1, 'SCS', 'VBP', 'VDD', 'VDD', 'cascode bias: one unit stack, 2.5 uA')
    s.pfet('MCS2', 2, 0.5, 1, 'VCN', 'VBPC', 'SCS', 'VDD', 'its cascode')
    s.nfet('MCD', Wd, Ld, 1, 'VCN', 'VCN', 'VSS', 'VSS',
           f'cascode bias diode, low-Vt W={Wd} L={Ld}: at 2.5 uA its Vgs exceeds the cascodes (x{kq} W={Wq} L={Lq}) by ~0.2 V, so YA = YB = YR ~0.17-0.24 V over tt/ss/ff/sf/fs and -40..85 C (M6 saturated, output down to ~0.4 V)', model='nfet_01v8_lvt')
    s.nfet('MPD6', 1, 0.15, 1, 'VCN', 'PD', 'VSS', 'VSS', 'PD: cascode bias line to VSS')
    s.capa('CW12', '5f', 'VPR', 'VSS')
    Wz, Lz = P['rz']
    Cw, Cl = P['cc']
    s.nfet('MZA', Wz, Lz, 1, 'X1', 'VDD', 'ZA', 'VSS',
           f'Miller nulling device in triode (gate at VDD), W={Wz} L={Lz}: {P["rzwhy"]}')
    s.mim('CCA', Cw, Cl, 'ZA', 'OUTP', f'Miller cap {Cw*Cl*2/1000:.2f} pF: GBW = gm1/(2 pi Cc), SR = Itail/Cc; {P["ccwhy"]}; bottom plate on the low-Z output')
    s.nfet('MZB', Wz, Lz, 1, 'X2', 'VDD', 'ZB', 'VSS', 'nulling device, other side')
    s.mim('CCB', Cw, Cl, 'ZB', 'OUTN', 'Miller cap, other side')
    bp = f'{Cw*Cl*2*0.1:.0f}f'
    s.capa('CW4', bp, 'OUTP', 'VSS', 'estimated wire load: MIM bottom plate ~10% of Cc + output wiring')
    s.capa('CW5', bp, 'OUTN', 'VSS', 'estimated wire load: MIM bottom plate ~10% of Cc + output wiring')
    s.newcol()
    # ---------------- output CMFB ----------------
    cs, cr = P['cmfb']
    s.mim('CSP', cs[0], cs[1], 'CMC', 'OUTP', 'CMFB sense cap: CMC follows output CM; charge set by the refresh caps to VCMREF - VPR')
    s.mim('CSN', cs[0], cs[1], 'CMC', 'OUTN', 'CMFB sense cap, other side')
    s.mim('CRP', cr[0], cr[1], 'RTP', 'RBP', f'CMFB refresh cap: {P["crwhy"]}')
    s.mim('CRN', cr[0], cr[1], 'RTN', 'RBN', 'CMFB refresh cap, other side')
    wn, wp = P['cmsw']  # the CMFB gates' NMOS and PMOS widths
    s.tg('SR1', 'RBP', 'VCMREF', 'P2', 'P2B', f'phi2: refresh cap to VCMREF / VPR (low-Vt TG: nodes 0.3..1.4 V); {wn}/0.15 n, {wp}/0.35 p: {P["cmswwhy"]}', wn=wn, wp=wp)
    s.tg('SR2', 'RTP', 'VPR', 'P2', 'P2B', 'phi2: control side to VPR', wn=wn, wp=wp)
    s.tg('SR3', 'RBN', 'VCMREF', 'P2', 'P2B', 'phi2, other side', wn=wn, wp=wp)
    s.tg('SR4', 'RTN', 'VPR', 'P2', 'P2B', 'phi2, other side', wn=wn, wp=wp)
    s.tg('SR5', 'RBP', 'OUTP', 'P1', 'P1B', 'phi1: refresh cap across the sense cap (output settled, not integrating)', wn=wn, wp=wp)
    s.tg('SR6', 'RTP', 'CMC', 'P1', 'P1B', 'phi1: control side to CMC', wn=wn, wp=wp)
    s.tg('SR7', 'RBN', 'OUTN', 'P1', 'P1B', 'phi1, other side', wn=wn, wp=wp)
    s.tg('SR8', 'RTN', 'CMC', 'P1', 'P1B', 'phi1, other side', wn=wn, wp=wp)
    s.capa('CW7', f'{cs[0]*cs[1]*2*0.1*2:.0f}f', 'CMC', 'VSS', 'estimated wire load on CMC (gate line)')
    s.capa('CW8', f'{cr[0]*cr[1]*2*0.1:.0f}f', 'RBP', 'VSS', 'estimated wire load: refresh cap bottom plate ~10%')
    s.capa('CW9', f'{cr[0]*cr[1]*2*0.1:.0f}f', 'RBN', 'VSS', 'estimated wire load: refresh cap bottom plate ~10%')
    s.newcol()
    # ---------------- preset and power-down ----------------
    s.tg('SP1', 'CMC', 'VPR', 'PRE', 'PREB', 'PRE: CMFB control side to its reference VPR')
    s.tg('SP2', 'OUTP', 'VCMREF', 'PRE', 'PREB', 'PRE: CMFB sense side to VCMREF')
    s.tg('SP3', 'OUTN', 'VCMREF', 'PRE', 'PREB', 'PRE: CMFB sense side to VCMREF')
    s.nfet('MPD1', 0.42, 1, 1, 'CMC', 'PD', 'VSS', 'VSS', 'PD: CMC (CMFB device gates) to VSS; L=1: its off-leakage at ff 85 C would drain the floating CMC (L=0.15 moved the CM 16 mV)')
    if P['trim']:
        s.nfet('MPD3', 1, 0.15, 1, 'VN', 'PD', 'VSS', 'VSS', 'PD: trim sink gate line to VSS')
        s.nfet('MPD4', 1, 0.15, 1, 'VCASN', 'PD', 'VSS', 'VSS', 'PD: trim cascode gate line to VSS')
        s.newcol()
        # ---------------- trim DAC ----------------
        Wf, Lf = P['finger']; nref = P['nref']
        s.pfet('MTR1', 2, 2, 1, 'TR1', 'VBP', 'VDD', 'VDD', 'trim reference: one unit stack, a copy of 1/4 of the tail, so LSB tracks gm1')
        s.pfet('MTR2', 2, 0.5, 1, 'VN', 'VBPC', 'TR1', 'VDD', 'unit stack cascode')
        s.nfet('MRC', P['casc'][0], P['casc'][1], 1, 'VN', 'VCASN', 'RSR', 'VSS',
               'reference cascode (wide-swing): same device as MCP/MCN so RSR sits at the sinks drain level')
        s.nfet('MR', Wf, Lf, 1, 'RSR', 'VN', 'VSS', 'VSS',
               f'reference sink: {nref} unit fingers (W={Wf} L={Lf}, mult={nref}) carry 2.5 uA -> 1 finger = LSB ~{2500/nref:.1f} nA', mult=nref)
        s.pfet('MCB1', 1, 2, 1, 'CB1', 'VBP', 'VDD', 'VDD', 'half unit stack (1.25 uA) for the cascode bias')
        s.pfet('MCB2', 1, 0.5, 1, 'VCASN', 'VBPC', 'CB1', 'VDD', 'half unit stack cascode')
        s.nfet('MCB', P['cb'][0], P['cb'][1], 1, 'VCASN', 'VCASN', 'VSS', 'VSS',
               'cascode bias diode: narrow/long so VCASN = Vgs(cascode) + ~0.15 V, sinks stay saturated')
        s.nfet('MCP', P['casc'][0], P['casc'][1], 1, 'X1', 'GCP', 'SK', 'VSS',
               'sign steer + cascode to X1 (TS=0: sink pulls X1, OUTP up, Vos up); gate VCASN or VSS')
        s.nfet('MCN', P['casc'][0], P['casc'][1], 1, 'X2', 'GCN', 'SK', 'VSS', 'sign steer + cascode to X2 (TS=1)')
        s.inv('ITS', 'TS', 'TSB', 'own inverter for the sign bit')
        s.nfet('MGP1', 0.5, 0.15, 1, 'VCASN', 'TSB', 'GCP', 'VSS', 'pass VCASN to GCP when TS=0')
        s.nfet('MGP2', 0.5, 0.15, 1, 'GCP', 'TS', 'VSS', 'VSS', 'GCP to VSS when TS=1 (off)')
        s.nfet('MGN1', 0.5, 0.15, 1, 'VCASN', 'TS', 'GCN', 'VSS', 'pass VCASN to GCN when TS=1')
        s.nfet('MGN2', 0.5, 0.15, 1, 'GCN', 'TSB', 'VSS', 'VSS', 'GCN to VSS when TS=0 (off)')
        s.capa('CW10', '20f', 'SK', 'VSS', 'estimated wire load: sink array common drain')
        s.capa('CW11', '10f', 'VN', 'VSS', 'estimated wire load: sink gate line')
        for k in range(7):
            s.newcol() if k in (0, 4) else None
            nfk = 2 ** k
            s.nfet(f'MB{k}', Wf, Lf, 1, 'SK', f'G{k}', 'VSS', 'VSS',
                   f'bit {k}: {nfk} unit finger(s) W={Wf} L={Lf} as mult={nfk}: one W, one L, one bin (the kit bins on total W, so W multiples would not); own instance, own draw', mult=nfk)
            s.inv(f'IT{k}', f'T{k}', f'T{k}B', f'own inverter for T{k}')
            s.nfet(f'MS{k}A', 0.5, 0.15, 1, 'VN', f'T{k}', f'G{k}', 'VSS', f'T{k}=1: sink gate to VN')
            s.nfet(f'MS{k}B', 0.5, 0.15, 1, f'G{k}', f'T{k}B', 'VSS', 'VSS', f'T{k}=0: sink gate to VSS (off)')
    return s.sch


# Sizes. Currents at tt: ota1 tail 10 + 2nd stage 2x100 + CMFB replica 50 + trim reference 2.5 + cascode biases 3.75
# = 266 uA (plan 150: the 2nd pole needs gm6 from its own current, and the trim codes +/-127 take a fifth of it); ota2 tail 10 + 2x20 + replica 10 = 60 uA (budget 60).
OTA1 = dict(trim=True, wire_loads=False, tail_units=4, pair=(170, 1.5, 16),
            pairwhy='PMOS flicker is low: the pair gives 2.8 uV of the in-band noise at tt',
            load=(2, 4, 5, 4),
            loadwhy='1/f of the loads dominates the in-band noise: L=4 and low Vt give 3x less 1/f current for the same area than the standard NMOS and 4x less than L=1 (loads 4/1 standard: 34 uV in band; a 9-unit 2/4 low-Vt side ~4.4 uV, noise bench at tt); low Vt puts X CM at ~0.51 V, 0.11 V below the standard device, which the pair gets as headroom',
            m6=(4, 1), m6_units=24, m6c=(8, 2), m6c_units=12, m7_units=40, casc2=(4, 0.5, 12), vcn=(1, 6),
            m6why='about 66 uA at tt (within -6/+5 % over tt/ss/ff/sf/fs and -40..85 C against the loads, L=1 against L=4), gm6 ~1.2 mS for the 2nd pole: with 16 units (44 uA) the phase margin at trim +/-127 was 53.7 deg at ff, -40 C on the extraction; 96 um2 of gate on X, no copy of the load unit',
            m6cwhy='about 34 uA at tt, the range for M6 over process, the trim sinks (-21 % at +/-127) and mismatch; W=8 for gm per current, which divides the replica mismatch (below): output CM error sigma 3.8 mV at W=2, 1.85 mV at W=8 with the 14x14 refresh caps (20 samples, tt, extracted); L=2, the cascodes MQA/MQB hold their drain',
            m7why='stacks of the bias convention, no copy of the load unit on X',
            rep=(6, 6, 20),
            repwhy='a quarter of the 2nd stage (M6 6+6, CMFB devices 6, stacks 20): the output CM error is the replica mismatch 1:1 in current over gm of the CMFB devices',
            cmsw=(0.42, 0.42),
            cmswwhy='minimum NMOS: its channel charge, unbalanced at the 0.45-0.55 V levels of VPR and of VCMREF in the offset benches, left a 4 mV CM error at 1/0.15 and 1.3 mV at 0.42/0.15; Ron*C about 1 ns on 0.2 pF',
            rz=(2, 0.5), cc=(25, 25), cmfb=((10, 10), (14, 14)),
            crwhy='larger than the sense cap: the CM error follows (CMC - VPR) times a factor that grows with sense/refresh (refresh 10x10: 1.18, 14x14: 1.02, schematic); converges in a few cycles',
            rzwhy='about 1.5-4 kOhm over corners, above 1/gm6 (~0.8 kOhm), so the zero is in the LHP; the margin at ff, -40 C (R lowest) against the settling at ss, 85 C (R highest: W=1.5 settled in 180 ns, W=2.5 left 60.3 deg at trim +/-127)',
            ccwhy='sized for PM in phi1 (feedback ~0.95, light load) with gm6 and the nulling device; 1.35 pF settled 20 ns later at ss, 85 C for 2 deg more',
            finger=(0.9, 5), nref=152, casc=(4, 0.5), cb=(0.6, 4),
            header=['ota1: two-stage Miller OTA, PMOS lvt pair, split low-Vt NMOS loads (cross/diode 4/5), common-source 2nd stage on PMOS unit stacks,',
                    'SC output CMFB on NMOS devices beside the 2nd stage, referenced to a quarter-scale replica (VPR), trim DAC at the load nodes',
                    'drawn in layout/ota1.tcl: no estimated wire loads here; the whole-macro benches simulate its extraction'])
OTA2 = dict(trim=False, wire_loads=True, tail_units=4, pair=(40, 1.5, 4),
            pairwhy='ota2 noise is shaped by the first integrator',
            load=(2, 4, 5, 4),
            loadwhy='the load unit of ota1 (one device to characterise)',
            m6=(4, 1), m6_units=4, m6c=(2, 2), m6c_units=4, m7_units=8, casc2=(4, 0.5, 4), vcn=(1, 6),
            m6why='about 11 uA at tt, a third of ota1 for a third of its load',
            m6cwhy='about 9 uA at tt: range for M6 over process and mismatch',
            m7why='stacks of the bias convention',
            rep=(1, 2, 4),
            repwhy='a quarter of the 2nd stage: ota2 has no offset bench, and its CM error only shifts the comparator input CM',
            cmsw=(0.42, 0.42),
            cmswwhy='minimum NMOS, as ota1: at 1/0.15 its channel charge held the output CM 17 mV off VCM at ff, -40 C (stab bench, common-mode kick)',
            rz=(0.7, 1), cc=(22, 22), cmfb=((7, 7), (4, 4)),
            crwhy='a fraction of the sense cap, few-cycle convergence, small kick',
            rzwhy='1/gm6 is about 5 kOhm at 11 uA (estimate), so the nulling device is long; at W=2 L=0.5 the zero stayed in the RHP (39 deg in phi1 at ss, -40 C), at W=0.5 L=1 the crossover moved to 29 MHz (62 deg at ss, 85 C)',
            ccwhy='0.97 pF: 67 deg in phi1 (the comparator alone as load) at ff, -40 C, where 0.51 pF left 33 deg',
            header=['ota2: ota1 topology scaled to its load, no trim'])


def sheets(over=None):
    over = over or {}
    out = {}
    for nm, P in (('ota1', OTA1), ('ota2', OTA2)):
        P = dict(P)
        P.update(over.get(nm, {}))
        out[nm] = ota(nm, P)
    return out


def main(argv):
    out = 'cells'
    over = {}
    args = list(argv)
    while args:
        a = args.pop(0)
        if a == '--out':
            out = args.pop(0)
        elif a:
            over = json.loads(a)
    for nm, s in sheets(over).items():
        s.write(f'{out}/{nm}.sch')


if __name__ == '__main__':
    main(sys.argv[1:])
