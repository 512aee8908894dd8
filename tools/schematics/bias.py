#!/usr/bin/env python3
import os, sys; sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from labsch import write
import json, os
P = dict(RL='122.5u', NRS=4, MNDW='1.3u', MNBW='0.5u', MNBL='14u', MPUL='100u', W1='1.333u', L1='3.6u', W4='0.667u')
P.update(json.loads(os.environ.get('BIASP', '{}')))
W1 = P['W1']
L1 = P['L1']
ports = [('iopin', 'avdd'), ('iopin', 'avss'), ('iopin', 'dvdd'), ('opin', 'bias_ok')] + \
        [('opin', 'iout%d' % k) for k in range(1, 8)]
D = []
def pm(n, w, l, s, g, d, b, why, m=1): D.append((n, 'pmos', dict(w=w, l=l, m=m), dict(s=s, g=g, d=d, b=b), why))
def nm(n, w, l, d, g, s, why, m=1): D.append((n, 'nmos', dict(w=w, l=l, m=m), dict(d=d, g=g, s=s, b='avss'), why))
def rp(n, a, b_, why): D.append((n, 'rppd', dict(w='0.5u', l=P['RL'], body='avss'), dict(p=a, m=b_), why))
# --- constant-gm core (PMOS beta multiplier, K=4, gm(MP1) = 1/R)
pm('MP1', W1, L1, 'avdd', 'vbp', 'vbp', 'avdd', 'gm device: slice input type and l, bulk=source; I_REF on w=1.333u = the slice density of 0.45 uA on 0.6u (R sets the slice gm)')
pm('MP2', W1, L1, 'rs', 'vbp', 'vbn', 'rs', 'K=4 copy of MP1 on R: gm(MP1) = 2/R (1-1/sqrt K) = 1/R; bulk=source', m=4)
nodes = ['avdd'] + ['r%d' % k for k in range(1, P['NRS'])] + ['rs']
for k in range(P['NRS']):
    rp('R%d' % (k + 1), nodes[k], nodes[k + 1], 'core R = %d x identical rppd w=0.5u (about 61 kohm each at l = 122.5u): l is the cutoff trim knob, gm ~ 1/R' % P['NRS'])
nm('MN2', '2u', '8u', 'n2', 'vbn', 'avss', 'unit NMOS mirror, w/l=2u/8u: Vov ~0.3 V at 1 uA, long for matching')
nm('MNC2', '2u', '1u', 'vbn', 'vcn', 'n2', 'cascode (low-voltage cascode diode): MN2 sees the same Vds as MN1 and the outputs')
nm('MN1', '2u', '8u', 'n1', 'vbn', 'avss', 'unit NMOS: forces I(MP1) = I(MP2)')
nm('MNC1', '2u', '1u', 'vbp', 'vcn', 'n1', 'cascode: rejects the Vds of the MP1 diode')
# --- cascode gate bias
pm('MP4', P['W4'], L1, 'avdd', 'vbp', 'vcn', 'avdd', 'half of MP1: 0.5 uA for the cascode bias')
nm('MNB', P['MNBW'], P['MNBL'], 'vcn', 'vcn', 'avss', 'weak diode: vcn = Vgs(cascode) + ~0.4 V, so the units sit at Vdsat + 0.15 V')
# --- outputs: seven cascoded unit sinks
for k in range(1, 8):
    nm('MNO%d' % k, '2u', '8u', 'no%d' % k, 'vbn', 'avss', 'unit sink 1:1 with MN2: I_REF = 0.97 uA at tt')
    nm('MNCO%d' % k, '2u', '1u', 'iout%d' % k, 'vcn', 'no%d' % k, 'cascode: output flat within 2% for iout 1.2 V .. avdd-0.9 V')
# --- start-up
pm('MPU', '0.3u', P['MPUL'], 'avdd', 'avss', 'su', 'avdd', 'weak always-on pull-up of su (0.3 uA at tt): says core off by default; l=40u was too strong cold')
nm('MSENSE', '2u', '8u', 'su', 'vbn', 'avss', '3 units from vbn: can sink 3 I_REF, beats MPU (<0.5 uA) at every corner', m=3)
nm('Mstart', '0.3u', '2u', 'vbp', 'su', 'avss', 'THE start-up device: pulls vbp down while su is high; off (Vgs~0) once running')
# --- bias_ok detector: replica MP3 (K=2 on 2R) vs 0.62 x I from vbn; crosses at I = I_final / 2
pm('MP3', W1, L1, 'rd', 'vbp', 'd', 'rd', 'replica of MP2 at half scale (2 x MP1 on 2R): gives I/2 at the final point', m=2)
nodes = ['avdd'] + ['rd%d' % k for k in range(1, 2 * P['NRS'])] + ['rd']
for k in range(2 * P['NRS']):
    rp('RD%d' % (k + 1), nodes[k], nodes[k + 1], 'detector R = 2R: same rppd unit as the core; trim its l with the core')
nm('MND', P['MNDW'], '8u', 'd', 'vbn', 'avss', '0.65 unit: sinks 0.65 I; beats MP3 above ~I_final/2 (tuned in sim)')
# d is preset high while the core is off (else it floats at zero current)
pm('MPS', '0.5u', '1u', 'avdd', 'su', 'sub', 'avdd', 'inverter on su: sub = low while the core is off')
nm('MNS', '0.3u', '1u', 'sub', 'su', 'avss', 'inverter on su')
pm('MPD', '0.3u', '1u', 'avdd', 'sub', 'd', 'avdd', 'presets d high (not ok) while the core is off; off (Vgs=0) once running')
# NOR(d, su) on avdd: ok_a high only if running and above threshold
pm('MPN1', '0.5u', '1u', 'avdd', 'su', 'x1', 'avdd', 'NOR pull-up, small: load is two small gates')
pm('MPN2', '0.5u', '1u', 'x1', 'd', 'ok_a', 'avdd', 'NOR pull-up in series')
nm('MNN1', '0.3u', '1u', 'ok_a', 'd', 'avss', 'NOR pull-down')
nm('MNN2', '0.3u', '1u', 'ok_a', 'su', 'avss', 'NOR pull-down: ok_a low while the core is off')
# dvdd stage: two inverters so that avdd absent (ok_a = 0) gives bias_ok = 0
pm('MPI1', '1u', '0.5u', 'dvdd', 'ok_a', 'nb', 'dvdd', 'hv inverter on dvdd; gate may sit at avdd (hv oxide)')
nm('MNI1', '0.5u', '0.5u', 'nb', 'ok_a', 'avss', 'hv inverter on dvdd')
pm('MPI2', '1u', '0.5u', 'dvdd', 'nb', 'bias_ok', 'dvdd', 'output inverter: drives ~20 fF logic input')
nm('MNI2', '0.5u', '0.5u', 'bias_ok', 'nb', 'avss', 'output inverter')
write(os.path.join(sys.argv[1], 'avelo_bias.sch'), ports, D,
      'avelo_bias: constant-gm PMOS beta multiplier (K=4, gm(MP1)=1/R), 7 cascoded 1 uA sinks, start-up Mstart, bias_ok')
