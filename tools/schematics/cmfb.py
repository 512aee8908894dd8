#!/usr/bin/env python3
import os, sys; sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gensch import sch
import sys
P = 'pmos'; N = 'nmos'
ports = [('iopin', 'avdd'), ('iopin', 'avss'), ('ipin', 'zp'), ('ipin', 'zn'), ('ipin', 'vcm'),
         ('iopin', 'ibias'), ('opin', 'vcm_ctl')]
wp, lp = '3u', '4u'
g = []
g.append(('Reference diode at ibias: 2 PMOS units w=2u l=4u at 0.5 uA each (I_REF = 1 uA); Vsg about 0.9 V, Vdsat about 0.2 V so the tails keep headroom at 2.7 V',
          [(f'MR{i}', P, 'ibias', 'ibias', 'avdd', 'avdd', '2u', '4u') for i in range(1, 3)]))
g.append(('Tail of pair A: 5 units = 2.5 uA (1.25 uA per side); the sum of both tails plus I_REF is the 6 uA budget',
          [(f'MTA{i}', P, 'ta', 'ibias', 'avdd', 'avdd', '2u', '4u') for i in range(1, 6)]))
g.append(('Tail of pair B: 5 units = 2.5 uA',
          [(f'MTB{i}', P, 'tb', 'ibias', 'avdd', 'avdd', '2u', '4u') for i in range(1, 6)]))
g.append((f'Pair A (zp vs vcm) and pair B (zn vs vcm): w={wp} l={lp} at 1.25 uA, strong inversion (Vov about 0.4 V) so each pair stays linear over +-0.35 V (CM gain at 0.3 V differential is 0.8 of its small-signal value); gm 4.4 uS sets the CM loop unity gain (1 MHz on the 4.7 pF pair); bulk on the common source (no body effect, no CM dependence)',
          [('MA1', P, 'nx', 'zp', 'ta', 'ta', wp, lp), ('MA2', P, 'vcm_ctl', 'vcm', 'ta', 'ta', wp, lp),
           ('MB1', P, 'nx', 'zn', 'tb', 'tb', wp, lp), ('MB2', P, 'vcm_ctl', 'vcm', 'tb', 'tb', wp, lp)]))
g.append(('Diode for the signal-side drains (2.5 uA): 8 UN units at 0.31 uA; its mirror below subtracts 3/8 of that current from vcm_ctl, so the output diode sees 1.375x the DDA CM signal with only 1.56 uA of bias',
          [(f'MX{i}', N, 'nx', 'nx', 'avss', 'avss', '1u', '4u') for i in range(1, 9)]))
g.append(('Mirror out: 3 UN units (k = 3/8) sinking 0.94 uA from vcm_ctl; 3/8 rather than 4/10 leaves the output diode 1.56 uA, 4 % above 6 x 0.25 uA, which cancels the offset from the controlled units sitting at Vds about 0.27 V (vbnc) while the diode sits at Vds = Vgs (about 6 mV of output CM)',
          [(f'MY{i}', N, 'vcm_ctl', 'nx', 'avss', 'avss', '1u', '4u') for i in range(1, 4)]))
g.append(('Output diode: 6 UN units at 0.26 uA (1.56 uA = 2.5 - 0.94): vcm_ctl equals the gate of a UN at 0.25 uA at balance; 6 units put the vcm_ctl pole (about 16 uS over 0.5 pF) above 4 MHz',
          [(f'MD{i}', N, 'vcm_ctl', 'vcm_ctl', 'avss', 'avss', '1u', '4u') for i in range(1, 7)]))
sch(ports, g, sys.argv[1])
