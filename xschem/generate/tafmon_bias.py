import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sheet import Sheet, symbol

s = Sheet()
ports = [('vdd', 'io'), ('vss', 'io'), ('nbias', 'out'), ('pbias', 'out'), ('imon', 'io')]
for i, (n, d) in enumerate(ports):
    s.pin(d, n, -400, -600 + 30 * i)

rlen = 58

# pmos mirror, two units a side
s.text('pmos mirror, 1:1', 0, -470, 0.3)
for i, (name, drain) in enumerate([('MP1A', 'pbias'), ('MP1B', 'pbias'), ('MP2A', 'nbias'), ('MP2B', 'nbias')]):
    note = 'unit 5/2: moderate inversion, vsg 1.1 v at ss -40 c' if i == 0 else None
    s.mos('pfet_01v8', name, 200 * i, -400, 5, 2, drain, 'pbias', 'vdd', 'vdd', note)

# widlar pair
s.text('widlar pair, 1:8', 0, -270, 0.3)
s.mos('nfet_01v8', 'M1', 0, -200, 10, 1, 'nbias', 'nbias', 'vss', 'vss',
      'unit 10/1: ic near 0.1, shared with the comparator sinks')
for i in range(8):
    s.mos('nfet_01v8', 'M2%s' % 'ABCDEFGH'[i], 200 * (i + 1) + 200, -200, 10, 1, 'pbias', 'nbias', 'rs', 'vss',
          'eight units, bulk at vss' if i == 0 else None)

# source resistor
s.text('rs, straight pieces joined in metal', 0, -70, 0.3)
chain = ['rs'] + ['rs%d' % k for k in range(1, 8)] + ['vss']
for i in range(8):
    s.res('R%d' % (i + 1), 200 * i + 20, 0, 1, rlen, chain[i], chain[i + 1], 'vss',
          '8 x %g/1: 153 kohm sets 0.45 ua at tt' % rlen if i == 0 else None)

# start-up
s.text('start-up', 0, 130, 0.3)
s.mos('pfet_01v8', 'MP3', 0, 200, 5, 2, 'sense', 'pbias', 'vdd', 'vdd',
      'mirror unit: holds sense high once running')
s.mos('nfet_01v8', 'MN3A', 400, 200, 0.42, 10, 'sense', 'pbias', 'leak', 'vss',
      'two in series, 0.42/20 in all: leaks nanoamps into nbias when running')
s.mos('nfet_01v8', 'MN3B', 400, 300, 0.42, 10, 'leak', 'pbias', 'nbias', 'vss')
s.mos('pfet_01v8', 'MP4', 1000, 200, 0.42, 1, 'nbias', 'sense', 'vdd', 'vdd',
      'narrow: limits the kick while off')

# monitor copy
s.text('monitor copy', 1600, 130, 0.3)
s.mos('nfet_01v8', 'M5', 1600, 200, 10, 1, 'imon', 'nbias', 'vss', 'vss', 'one unit, 1:1')

# wire loads
s.text('wire loads, 0.2 ff/um', 0, 430, 0.3)
s.wire_cap('C1', 20, 500, '10f', 'nbias', 'vss', '50 um')
s.wire_cap('C2', 220, 500, '8f', 'pbias', 'vss', '40 um')
s.wire_cap('C3', 420, 500, '6f', 'rs', 'vss', '30 um')

s.write(sys.argv[1] + '/tafmon_bias.sch')
symbol(sys.argv[1] + '/tafmon_bias.sym', ports)
