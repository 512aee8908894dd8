#!/usr/bin/env python3
import os, sys; sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gensch import sch
import sys
P = 'pmos'; N = 'nmos'
ports = [('iopin', 'avdd'), ('iopin', 'avss'), ('iopin', 'ibias'), ('opin', 'vbpc'), ('opin', 'vbnc')]
g = []
g.append(('Reference diode at ibias: 5 PMOS units w=2u l=4u at 0.2 uA each (I_REF = 1 uA)',
          [(f'MPR{i}', P, 'ibias', 'ibias', 'avdd', 'avdd', '2u', '4u') for i in range(1, 6)]))
g.append(('0.6 uA (3 units) into the NMOS stack that makes vbnc',
          [(f'MP1_{i}', P, 'vbnc', 'ibias', 'avdd', 'avdd', '2u', '4u') for i in range(1, 4)]))
g.append(('0.6 uA (3 units) into the NMOS diode that feeds the PMOS stack',
          [(f'MP2_{i}', P, 'nd', 'ibias', 'avdd', 'avdd', '2u', '4u') for i in range(1, 4)]))
g.append(('vbnc stack, top: replica of the gm NMOS cascode, 2 x w=1u l=1u at 0.3 uA each (same density), diode-connected, so vbnc - V(sn) is the cascode Vgs with the same body effect',
          [(f'MNC{i}', N, 'vbnc', 'vbnc', 'sn', 'avss', '1u', '1u') for i in range(1, 3)]))
g.append(('vbnc stack, bottom: w=1u l=10u in triode (gate vbnc) drops V(sn) = 0.27 V = Vdsat(UN at 0.25 uA) + 0.1 V; the drop scales as I/(mu Cox) like Vdsat, so the margin tracks (0.09 to 0.15 V over corners)',
          [('MNT', N, 'sn', 'vbnc', 'avss', 'avss', '1u', '10u')]))
g.append(('NMOS diode (3 UN units at 0.2 uA) and mirror (3 units) sinking 0.6 uA from the vbpc stack',
          [(f'MND{i}', N, 'nd', 'nd', 'avss', 'avss', '1u', '4u') for i in range(1, 4)] +
          [(f'MNM{i}', N, 'vbpc', 'nd', 'avss', 'avss', '1u', '4u') for i in range(1, 4)]))
g.append(('vbpc stack, top: w=1u l=16u PMOS in triode (gate vbpc) from avdd drops 0.48 V = Vsd,sat(w=1u l=16u at 0.3 uA) + 0.1 V',
          [('MPT', P, 'sp', 'vbpc', 'avdd', 'avdd', '1u', '16u')]))
g.append(('vbpc stack, bottom: replica of the gm PMOS cascode, 2 x w=1u l=2u at 0.3 uA each, diode-connected, bulk avdd (as assumed for the gm cascode)',
          [(f'MPC{i}', P, 'vbpc', 'vbpc', 'sp', 'avdd', '1u', '2u') for i in range(1, 3)]))
sch(ports, g, sys.argv[1])
