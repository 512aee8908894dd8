#!/usr/bin/env python3
"""Generate avelo_gm_slice.sch/.sym and avelo_gm.sch as xschem text (lab_pin on every device pin)."""
import sys, os
OUT = sys.argv[1] if len(sys.argv) > 1 else '.'
HDR = 'v {xschem version=3.4.8RC file_version=1.3}\nG {}\nK {}\nV {}\nS {}\nE {}\n'
PR = 'sg13g2_pr/'
# pin offsets at rotation 0 (D, G, S, B)
OFF = {'n': {'D': (20, -30), 'G': (-20, 0), 'S': (20, 30), 'B': (20, 0)},
       'p': {'S': (20, -30), 'G': (-20, 0), 'D': (20, 30), 'B': (20, 0)}}

class Sch:
    def __init__(self):
        self.lines = []
        self.nl = 0
    def lab(self, x, y, net, flip=1):
        self.nl += 1
        self.lines.append(f'C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.nl} lab={net}}}')
    def text(self, x, y, s, size=0.2):
        self.lines.append(f'T {{{s}}} {x} {y} 0 0 {size} {size} {{}}')
    def pin(self, kind, idx, net):
        self.lines.append(f'C {{{kind}.sym}} -400 {idx*20} 0 0 {{name=p{idx+1} lab={net}}}')
    def mos(self, x, y, name, t, w, l, ng, D, G, S, B, why):
        model = 'sg13_hv_nmos' if t == 'n' else 'sg13_hv_pmos'
        self.lines.append(f'C {{{PR}{model}.sym}} {x} {y} 0 0 {{name={name} l={l} w={w} ng={ng} m=1 model={model} spiceprefix=X}}')
        o = OFF[t]
        for pin, net in (('D', D), ('G', G), ('S', S), ('B', B)):
            dx, dy = o[pin]
            self.lab(x + dx, y + dy, net, flip=0 if pin == 'G' else 1)
        self.text(x + 90, y - 30, why)
    def write(self, path, extra_head=''):
        with open(path, 'w') as f:
            f.write(HDR if not extra_head else extra_head)
            f.write('\n'.join(self.lines) + '\n')

SLICE_PINS = [('iopin', 'avdd'), ('iopin', 'avss'), ('ipin', 'p'), ('ipin', 'n'),
              ('iopin', 'zp'), ('iopin', 'zn'), ('ipin', 'en'), ('ipin', 'en_b'),
              ('ipin', 'vpt'), ('ipin', 'vps'), ('ipin', 'vgn'), ('ipin', 'vcm_ctl'),
              ('ipin', 'vbpc'), ('ipin', 'vbnc')]

# ---------------------------------------------------------------- slice
s = Sch()
for i, (k, n) in enumerate(SLICE_PINS):
    s.pin(k, i, n)
s.text(-400, -200, 'avelo_gm_slice: one tenth of avelo_gm. PMOS pair folded onto NMOS sinks, PMOS cascode sources. zp is on n side, zn on p side: I(zp) = gm/2 (p - n).', 0.3)
s.text(-400, -160, 'Off (en low): tail and source gates pulled to avdd and cut from vpt/vps; sinks cut at their sources. Nodes settle where the cascodes cut off.', 0.25)
X0, DX, DY = 0, 900, 200
# column 0: tail + gate switches
s.mos(0,    0, 'MT',   'p', '18u', '2u', 9, 'cs', 'gt', 'avdd', 'avdd', 'tail 0.9uA: 9 fingers 2u/2u = 9/10 of the ibias diode; W/L 9 for Vdsat 0.12V (0.2V left at ss -40C 2.7V, vin 1.35V); short L keeps the gate charge dumped on ibias at enable small')
s.mos(0,  200, 'MGT',  'p', '1u', '0.5u', 1, 'gt', 'en_b', 'vpt', 'avdd', 'pass switch vpt->tail gate, no DC current, so no drop')
s.mos(0,  400, 'MGTU', 'p', '1u', '0.5u', 1, 'gt', 'en', 'avdd', 'avdd', 'off: pulls tail gate to avdd')
s.mos(0,  600, 'MGS',  'p', '1u', '0.5u', 1, 'gs', 'en_b', 'vps', 'avdd', 'pass switch vps->source gates, no DC current')
s.mos(0,  800, 'MGSU', 'p', '1u', '0.5u', 1, 'gs', 'en', 'avdd', 'avdd', 'off: pulls source gates to avdd')
# column 1: input pair
s.mos(900,   0, 'MIP', 'p', '0.6u', '3.6u', 1, 'fp', 'p', 'cs', 'cs', 'input p: W/L 1/6 at 0.45uA, gm 2.0uS; small area keeps the p-n bridging Cgs/2 (ripple feedthrough) low; bulk at common source')
s.mos(900, 200, 'MIN', 'p', '0.6u', '3.6u', 1, 'fn', 'n', 'cs', 'cs', 'input n: W/L 1/6 at 0.45uA, gm 2.0uS; small area keeps the p-n bridging Cgs/2 low; bulk at common source')
# column 2: PMOS cascode sources
s.mos(1800,   0, 'MSP', 'p', '1u', '16u', 1, 'ap', 'gs', 'avdd', 'avdd', 'source p side 0.3uA: long for high Vdsat, low noise gm')
s.mos(1800, 200, 'MKP', 'p', '1u', '2u', 1, 'zn', 'vbpc', 'ap', 'avdd', 'cascode 0.3uA, gate vbpc: holds MSP at Vdsat+0.1V')
s.mos(1800, 400, 'MSN', 'p', '1u', '16u', 1, 'an', 'gs', 'avdd', 'avdd', 'source n side 0.3uA: long for high Vdsat, low noise gm')
s.mos(1800, 600, 'MKN', 'p', '1u', '2u', 1, 'zp', 'vbpc', 'an', 'avdd', 'cascode 0.3uA, gate vbpc')
# column 3: NMOS cascodes, sinks, switches (p side -> zn)
s.mos(2700,   0, 'MCP', 'n', '1u', '1u', 1, 'zn', 'vbnc', 'fp', 'avss', 'cascode p side 0.3uA, gate vbnc: holds sinks at Vdsat+0.1V')
s.mos(2700, 200, 'MFP1', 'n', '1u', '4u', 1, 'fp', 'vgn', 'sp', 'avss', 'fixed sink UN 0.25uA, mirror of the UN diode')
s.mos(2700, 400, 'MFP2', 'n', '1u', '4u', 1, 'fp', 'vgn', 'sp', 'avss', 'fixed sink UN 0.25uA')
s.mos(2700, 600, 'MCCP', 'n', '1u', '4u', 1, 'fp', 'vcm_ctl', 'sp', 'avss', 'controlled sink UN 0.25uA at balance, gate vcm_ctl')
s.mos(2700, 800, 'MWP', 'n', '3u', '0.5u', 3, 'sp', 'en', 'avss', 'avss', 'series switch for 3 sinks: 3 fingers, about 1mV at 0.75uA; matched by MWD in the diode')
# column 4: n side -> zp
s.mos(3600,   0, 'MCN', 'n', '1u', '1u', 1, 'zp', 'vbnc', 'fn', 'avss', 'cascode n side 0.3uA, gate vbnc')
s.mos(3600, 200, 'MFN1', 'n', '1u', '4u', 1, 'fn', 'vgn', 'sn', 'avss', 'fixed sink UN 0.25uA')
s.mos(3600, 400, 'MFN2', 'n', '1u', '4u', 1, 'fn', 'vgn', 'sn', 'avss', 'fixed sink UN 0.25uA')
s.mos(3600, 600, 'MCCN', 'n', '1u', '4u', 1, 'fn', 'vcm_ctl', 'sn', 'avss', 'controlled sink UN 0.25uA at balance, gate vcm_ctl')
s.mos(3600, 800, 'MWN', 'n', '3u', '0.5u', 3, 'sn', 'en', 'avss', 'avss', 'series switch for 3 sinks, as MWP')
s.write(os.path.join(OUT, 'avelo_gm_slice.sch'))

# ---------------------------------------------------------------- symbol
sym = ['v {xschem version=3.4.8RC file_version=1.3}', 'G {}',
       'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
       'V {}', 'S {}', 'E {}']
n = len(SLICE_PINS)
top, bot = -150, -150 + 20 * (n - 1) + 10
sym.append(f'L 4 -100 {top-20} 100 {top-20} {{}}')
sym.append(f'L 4 -100 {bot+10} 100 {bot+10} {{}}')
sym.append(f'L 4 -100 {top-20} -100 {bot+10} {{}}')
sym.append(f'L 4 100 {top-20} 100 {bot+10} {{}}')
for i, (k, nm) in enumerate(SLICE_PINS):
    y = top + 20 * i
    d = {'ipin': 'in', 'opin': 'out', 'iopin': 'inout'}[k]
    sym.append(f'L 7 -120 {y} -100 {y} {{}}')
    sym.append(f'B 5 -122.5 {y-2.5} -117.5 {y+2.5} {{name={nm} dir={d}}}')
    sym.append(f'T {{{nm}}} -95 {y-6} 0 0 0.15 0.15 {{}}')
sym.append(f'T {{@symname}} -60 {bot-20} 0 0 0.2 0.2 {{}}')
sym.append(f'T {{@name}} -60 {top-40} 0 0 0.2 0.2 {{}}')
open(os.path.join(OUT, 'avelo_gm_slice.sym'), 'w').write('\n'.join(sym) + '\n')

# ---------------------------------------------------------------- top
TOP_PINS = [('iopin', 'avdd'), ('iopin', 'avss'), ('ipin', 'p'), ('ipin', 'n'),
            ('iopin', 'zp'), ('iopin', 'zn'), ('ipin', 'en'), ('ipin', 'en_b'),
            ('iopin', 'ibias'), ('ipin', 'vcm_ctl'), ('ipin', 'vbpc'), ('ipin', 'vbnc')]
t = Sch()
for i, (k, nm) in enumerate(TOP_PINS):
    t.pin(k, i, nm)
t.text(-400, -200, 'avelo_gm: 10 slices (slice 1 always on, 2..10 on en) + shared reference branches. I(zp) = -I(zn) = gm/2 (p - n), gm = 19.6uS fast, 1.96uS light-load.', 0.3)
t.text(-400, -160, 'Reference: ibias 1uA into MPD (10 units 2u/2u) = vpt; MPB 0.5uA -> cascoded UN diode (2 UN) = vgn; MN3 1.2uA -> MPSD (4 x 1u/16u diode) = vps.', 0.25)
# reference branches
t.mos(0,    0, 'MPD',  'p', '20u', '2u', 10, 'ibias', 'ibias', 'avdd', 'avdd', 'ibias diode 1uA: 10 fingers 2u/2u at 0.1uA = tail unit (ratio 9/10 by fingers)')
t.mos(0,  200, 'MPB',  'p', '10u', '2u', 5, 'xb', 'ibias', 'avdd', 'avdd', '5 fingers of the tail unit: 0.5uA to the UN diode')
t.mos(0,  400, 'MPBK', 'p', '2u', '2u', 2, 'vgn', 'vbpc', 'xb', 'avdd', 'cascode: keeps MPB Vsd near the diode Vsd (mirror accuracy)')
t.mos(900,   0, 'MNDK', 'n', '2u', '1u', 2, 'vgn', 'vbnc', 'xd', 'avss', 'cascode of the UN diode, gate vbnc: UN at the same Vds as the sinks')
t.mos(900, 200, 'MND1', 'n', '1u', '4u', 1, 'xd', 'vgn', 'sd', 'avss', 'UN diode unit 0.25uA: sets vgn for the fixed sinks (and the vcm_ctl reference level)')
t.mos(900, 400, 'MND2', 'n', '1u', '4u', 1, 'xd', 'vgn', 'sd', 'avss', 'UN diode unit 0.25uA')
t.mos(900, 600, 'MWD', 'n', '2u', '0.5u', 2, 'sd', 'avdd', 'avss', 'avss', 'always-on copy of the slice switch, same current per finger: cancels its drop')
t.mos(1800,   0, 'MPSD', 'p', '4u', '16u', 4, 'vps', 'vps', 'avdd', 'avdd', 'diode: 4 fingers of the 1u/16u source unit at 0.3uA each (1.2uA): vps recovers in about 1us from the gate charge of 9 slices at enable')
t.mos(1800, 200, 'MN3K', 'n', '4u', '1u', 4, 'vps', 'vbnc', 'x3', 'avss', 'cascode 4 x 0.3uA, gate vbnc: MN3 at sink Vds')
t.mos(1800, 400, 'MN3',  'n', '4.8u', '4u', 4, 'x3', 'vgn', 's3', 'avss', '4 fingers of UN scaled to 1.2u: 4 x 0.3uA from vgn')
t.mos(1800, 600, 'MW3',  'n', '4.8u', '0.5u', 4, 's3', 'avdd', 'avss', 'avss', 'always-on switch copy, same current per um as the slice switch')
# slices
SLICE_NETS = {'avdd': 'avdd', 'avss': 'avss', 'p': 'p', 'n': 'n', 'zp': 'zp', 'zn': 'zn',
              'vpt': 'ibias', 'vps': 'vps', 'vgn': 'vgn', 'vcm_ctl': 'vcm_ctl', 'vbpc': 'vbpc', 'vbnc': 'vbnc'}
for k in range(10):
    x = 3000 + (k % 5) * 700
    y = 0 + (k // 5) * 500
    t.lines.append(f'C {{avelo_gm_slice.sym}} {x} {y} 0 0 {{name=xs{k+1}}}')
    nets = dict(SLICE_NETS)
    if k == 0:
        nets['en'], nets['en_b'] = 'avdd', 'avss'
        t.text(x - 100, y + 150, 'slice 1: always on (en=avdd, en_b=avss)')
    else:
        nets['en'], nets['en_b'] = 'en', 'en_b'
        t.text(x - 100, y + 150, f'slice {k+1}: on with en')
    for i, (kk, nm) in enumerate(SLICE_PINS):
        t.lab(x - 120, y - 150 + 20 * i, nets[nm], flip=0)
t.write(os.path.join(OUT, 'avelo_gm.sch'))
