#!/usr/bin/env python3
"""Write an xschem schematic from a device list (every pin on a lab_pin, no wires)."""
import sys
OFF = {
 'nmos': {'d': (20, -30), 'g': (-20, 0), 's': (20, 30), 'b': (20, 0)},
 'pmos': {'s': (20, -30), 'g': (-20, 0), 'd': (20, 30), 'b': (20, 0)},
 'rppd': {'p': (0, -30), 'm': (0, 30)},
 'cap':  {'c0': (0, -30), 'c1': (0, 30)},
}
SYM = {'nmos': 'sg13g2_pr/sg13_hv_nmos.sym', 'pmos': 'sg13g2_pr/sg13_hv_pmos.sym',
       'rppd': 'sg13g2_pr/rppd.sym', 'cap': 'sg13g2_pr/cap_cmim.sym'}

def write(path, ports, devs, title, ncol=6):
    out = ['v {xschem version=3.4.8RC file_version=1.3}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
    out.append('T {%s} -600 -300 0 0 0.4 0.4 {}' % title)
    y = 0
    for i, (kind, lab) in enumerate(ports):
        out.append('C {%s.sym} -500 %d 0 0 {name=p%d lab=%s}' % (kind, y, i + 1, lab))
        y += 20
    nl = 0
    for i, d in enumerate(devs):
        name, kind, par, pins, why = d
        x = 400 * (i % ncol)
        yy = 260 * (i // ncol)
        if kind in ('nmos', 'pmos'):
            model = 'sg13_hv_' + kind
            attr = 'name=%s l=%s w=%s ng=1 m=%s model=%s spiceprefix=X' % (
                name, par['l'], par['w'], par.get('m', 1), model)
        elif kind == 'rppd':
            attr = 'name=%s w=%s l=%s model=rppd body=%s spiceprefix=X b=0 m=1' % (
                name, par['w'], par['l'], par['body'])
        elif kind == 'cap':
            attr = 'name=%s w=%s l=%s model=cap_cmim spiceprefix=X m=1' % (name, par['w'], par['l'])
        out.append('C {%s} %d %d 0 0 {%s}' % (SYM[kind], x, yy, attr))
        for pin, (dx, dy) in OFF[kind].items():
            nl += 1
            flip = 0 if dx < 0 else 1
            out.append('C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}' % (x + dx, yy + dy, flip, nl, pins[pin]))
        out.append('T {%s} %d %d 0 0 0.2 0.2 {}' % (why.replace('{', '(').replace('}', ')'), x + 60, yy + 40))
    open(path, 'w').write('\n'.join(out) + '\n')
