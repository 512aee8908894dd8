#!/usr/bin/env python3
"""Write an xschem schematic from a device list: every pin on a lab_pin at the pin coordinates."""
PIN = {'nmos': {'d': (20, -30), 'g': (-20, 0), 's': (20, 30), 'b': (20, 0)},
       'pmos': {'s': (20, -30), 'g': (-20, 0), 'd': (20, 30), 'b': (20, 0)}}

def sch(ports, groups, path):
    """ports: list of (kind, name); groups: list of (comment, [(name, type, d, g, s, b, w, l), ...])"""
    out = ['v {xschem version=3.4.8RC file_version=1.3}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
    for i, (kind, name) in enumerate(ports):
        out.append(f'C {{{kind}.sym}} 0 {20*i} 0 0 {{name=p{i+1} lab={name}}}')
    nl = 0
    y = 200
    for comment, devs in groups:
        out.append(f'T {{{comment}}} 100 {y-80} 0 0 0.2 0.2 {{}}')
        for j, (name, typ, d, g, s, b, w, l) in enumerate(devs):
            x = 200 + 160 * j
            out.append(f'C {{sg13g2_pr/sg13_hv_{typ}.sym}} {x} {y} 0 0 '
                       f'{{name={name} l={l} w={w} ng=1 m=1 model=sg13_hv_{typ} spiceprefix=X}}')
            for pin, net in (('d', d), ('g', g), ('s', s), ('b', b)):
                dx, dy = PIN[typ][pin]
                nl += 1
                flip = 0 if pin == 'g' else 1
                out.append(f'C {{lab_pin.sym}} {x+dx} {y+dy} 0 {flip} {{name=l{nl} lab={net}}}')
        y += 220
    open(path, 'w').write('\n'.join(out) + '\n')
