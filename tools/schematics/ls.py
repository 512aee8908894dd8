#!/usr/bin/env python3
import os, sys; sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from labsch import write
import json, os
P = dict(PAW='0.3u', CW='3.6u', MAW='4u', PL='2u', PW='0.3u', MKW='0.5u', MKL='1u')
P.update(json.loads(os.environ.get('LSP', '{}')))
ports = [('iopin', 'avdd'), ('iopin', 'avss'), ('iopin', 'dvdd'), ('ipin', 'range'), ('opin', 'en'), ('opin', 'en_b')]
D = []
def pm(n, w, l, s, g, d, b, why): D.append((n, 'pmos', dict(w=w, l=l), dict(s=s, g=g, d=d, b=b), why))
def nm(n, w, l, d, g, s, why): D.append((n, 'nmos', dict(w=w, l=l), dict(d=d, g=g, s=s, b='avss'), why))
# dvdd inverter: complement of the input
pm('MPI', '1u', '0.5u', 'dvdd', 'range', 'rb', 'dvdd', 'hv inverter on dvdd: rb = not range; load is one gate')
nm('MNI', '0.5u', '0.5u', 'rb', 'range', 'avss', 'hv inverter on dvdd')
# cross-coupled latch on avdd
nm('MA', P['MAW'], '0.5u', 'a', 'range', 'avss', 'input pull-down, wide: beats PA with only 1.08 V of gate drive at ss -40 C')
nm('MB', P['MAW'], '0.5u', 'b', 'rb', 'avss', 'input pull-down (complement), same as MA')
pm('PA', P['PAW'], P['PL'], 'avdd', 'b', 'a', 'avdd', 'weak cross-coupled load: loses to MA at ss -40 C, 1.08 V')
pm('PB', P['PW'], P['PL'], 'avdd', 'a', 'b', 'avdd', 'weak cross-coupled load: loses to MB')
nm('MK', P['MKW'], P['MKL'], 'b', 'a', 'avss', 'weak default: holds b low while a is high; no input (dvdd = 0) -> a high, en = 0; zero static current')
pm('MW', '0.3u', '40u', 'avdd', 'dvdd', 'a', 'avdd', 'weak static default: pulls a high (en = 0) while dvdd = 0; gate at dvdd weakens it to ~0.2 uA when the input is alive; MA overpowers it')
def cap(n, c0, c1, why): D.append((n, 'cap', dict(w=P['CW'], l=P['CW']), dict(c0=c0, c1=c1), why))
cap('CA', 'a', 'avdd', 'default at power-up: ~20 fF lifts a with avdd (beats the PMOS gate coupling), so the latch starts a high / b low')
cap('CB', 'b', 'avss', 'default at power-up: ~20 fF holds b at avss')
# output inverters, 1 pF each
pm('MPO1', '2u', '0.5u', 'avdd', 'a', 'en', 'avdd', 'en = not a: drives ~1 pF of slice switches in ~20 ns')
nm('MNO1', '1u', '0.5u', 'en', 'a', 'avss', 'en driver pull-down')
pm('MPO2', '2u', '0.5u', 'avdd', 'b', 'en_b', 'avdd', 'en_b = not b: drives ~1 pF')
nm('MNO2', '1u', '0.5u', 'en_b', 'b', 'avss', 'en_b driver pull-down')
write(os.path.join(sys.argv[1], 'avelo_ls.sch'), ports, D,
      'avelo_ls: dvdd -> avdd level shifter (hv MOS), en = avdd when range = 1, default en = 0 while dvdd = 0', ncol=4)
