#!/usr/bin/env python3
"""Compare the netlists that `make cells` wrote (build/cells/NAME.spice) with the generators' device
lists: port order, every device present with its nets in order, nothing extra, no unnamed net. A label
a few units off its pin shows up here as a wrong or unnamed net.

Run from the repository root after `make cells`: python3 cells/gen/check.py [NAME ...]"""
import re
import sys

sys.dont_write_bytecode = True   # leave no __pycache__ beside the generators
import bias  # noqa: E402
import clkgen
import comparator
import ota
import scnet

SHEETS = {}
for gen in (bias, clkgen, comparator, ota, scnet):
    SHEETS.update(gen.sheets())


def check(name, s):
    txt = re.sub(r'\n\+', ' ', open('build/cells/%s.spice' % name).read())
    sub, got = None, {}
    for t in (ln.split() for ln in txt.splitlines()):
        if t and t[0].lower() == '.subckt':
            sub = t[1:]
        elif t and t[0][0] in 'XxCc':
            got[t[0]] = t[1:]
    bad = []
    if sub != [name] + s.ports:
        bad.append('ports: want %s, got %s' % ([name] + s.ports, sub))
    for dn, nets in s.devs:
        have = got.pop(dn, None)
        if have is None:
            bad.append('missing %s' % dn)
        elif have[:len(nets)] != nets:
            bad.append('%s: want %s, got %s' % (dn, nets, have[:len(nets)]))
    bad += ['not in the generator: %s' % k for k in got]
    print('%s: %d devices, %s' % (name, len(s.devs), 'OK' if not bad else 'FAILED'))
    for b in bad:
        print('  ' + b)
    return not bad


if __name__ == '__main__':
    names = sys.argv[1:] or sorted(SHEETS)
    ok = [check(n, SHEETS[n]) for n in names]
    sys.exit(0 if all(ok) else 1)
