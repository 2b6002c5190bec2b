import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sheet import Sheet, symbol

CAP_SIDE = float(sys.argv[2]) if len(sys.argv) > 2 else 63

s = Sheet()
ports = [('vdd', 'io'), ('vss', 'io'), ('ok', 'in'), ('pbias', 'in'), ('rst_n', 'out')]
for i, (n, d) in enumerate(ports):
    s.pin(d, n, -400, -700 + 30 * i)

def nand(prefix, x, y, a, b, out, mid):
    s.mos('pfet_01v8', prefix + 'PA', x, y, 0.42, 0.15, out, a, 'vdd', 'vdd')
    s.mos('pfet_01v8', prefix + 'PB', x + 200, y, 0.42, 0.15, out, b, 'vdd', 'vdd')
    s.mos('nfet_01v8', prefix + 'NA', x, y + 100, 0.42, 0.15, out, a, mid, 'vss')
    s.mos('nfet_01v8', prefix + 'NB', x, y + 200, 0.42, 0.15, mid, b, 'vss', 'vss')

def inverter(prefix, x, y, inp, out, wn, wp, l=0.15, note=None):
    s.mos('pfet_01v8', prefix + 'P', x, y, wp, l, out, inp, 'vdd', 'vdd', note)
    s.mos('nfet_01v8', prefix + 'N', x, y + 100, wn, l, out, inp, 'vss', 'vss')

# charging
s.text('charging, half the widlar current', 0, -570, 0.3)
s.mos('pfet_01v8', 'MPS', 0, -500, 1, 0.15, 'source', 'discharge', 'vdd', 'vdd', 'switch, off while discharging')
s.mos('pfet_01v8', 'MPC', 0, -400, 5, 2, 'ramp', 'pbias', 'source', 'vdd', 'one bias mirror unit: half the branch current')
s.mim('CD', 500, -450, CAP_SIDE, CAP_SIDE, 'ramp', 'vss',
      '%g x %g um, %.1f pf: 30 us at tt on 0.225 ua' % (CAP_SIDE, CAP_SIDE, 2e-3 * CAP_SIDE * CAP_SIDE))
s.mos('nfet_01v8', 'MND', 1000, -450, 1, 0.5, 'ramp', 'discharge', 'vss', 'vss', 'empties the ramp in about 70 ns')

# discharge latch
s.text('discharge latch, cleared once the ramp is empty', 0, -270, 0.3)
s.mos('pfet_01v8', 'MPE', 0, -200, 0.42, 10, 'empty', 'ramp', 'vdd', 'vdd', 'weak: empty rises slowly, so the ramp ends near 0 v')
s.mos('nfet_01v8', 'MNE', 0, -100, 1, 0.15, 'empty', 'ramp', 'vss', 'vss', 'strong: trips low on the ramp')
s.mim('CE', 400, -150, 5, 5, 'empty', 'vss', 'hold-off for the ramp tail')
nand('MR', 800, -200, 'ok', 'empty', 'clear_n', 'clear_mid')
nand('MQ', 1400, -200, 'ok', 'hold', 'discharge', 'set_mid')
nand('MH', 2000, -200, 'clear_n', 'discharge', 'hold', 'hold_mid')

# schmitt trigger
s.text('schmitt trigger', 0, 130, 0.3)
s.mos('pfet_01v8', 'MT1', 0, 200, 0.42, 1, 'top', 'ramp', 'vdd', 'vdd', 'long: little crowbar on a slow ramp')
s.mos('pfet_01v8', 'MT2', 0, 300, 0.42, 1, 'trigger', 'ramp', 'top', 'vdd')
s.mos('nfet_01v8', 'MT3', 0, 400, 0.42, 1, 'trigger', 'ramp', 'bottom', 'vss')
s.mos('nfet_01v8', 'MT4', 0, 500, 0.42, 1, 'bottom', 'ramp', 'vss', 'vss')
s.mos('nfet_01v8', 'MT5', 400, 450, 0.42, 1, 'vdd', 'trigger', 'bottom', 'vss', 'sets the upper threshold, about 1.1 v at tt')
s.mos('pfet_01v8', 'MT6', 400, 250, 0.42, 1, 'vss', 'trigger', 'top', 'vdd')

# output
s.text('output', 800, 130, 0.3)
inverter('MO1', 800, 200, 'trigger', 'released_n', 0.42, 0.84)
inverter('MO2', 1200, 200, 'released_n', 'released', 0.42, 0.84)
inverter('MO3', 1600, 200, 'released', 'rst_n', 1, 2, note='drives 0.5 pf in about 2 ns')

# collapse guard
s.text('collapse guard, runs from its own reservoir', 0, 630, 0.3)
s.mos('pfet_01v8', 'MPK', 0, 700, 0.42, 20, 'keep', 'kill', 'vdd', 'keep', 'weak: keep lags a fast fall of vdd')
s.mim('CK', 400, 700, 16, 16, 'keep', 'vss', 'holds kill high for 20 us at 0.5 v')
s.mos('pfet_01v8_lvt', 'MPD', 800, 700, 1, 0.5, 'kill', 'vdd', 'keep', 'keep', 'lvt: conducts once vdd is 0.5 v below keep')
s.mos('nfet_01v8', 'MNK', 800, 800, 0.42, 10, 'kill', 'vdd', 'vss', 'vss', 'weak pull-down, loses to mpd')
s.mos('nfet_01v8', 'MNX', 1200, 750, 1, 0.5, 'ramp', 'kill', 'vss', 'vss', 'empties the ramp without bias')
s.mos('nfet_01v8', 'MNY', 1600, 750, 1, 0.15, 'rst_n', 'kill', 'vss', 'vss', 'asserts reset while vdd is down, beats mo3p at 0.9 v')

# wire loads
s.text('wire loads, 0.2 ff/um', 0, 930, 0.3)
s.wire_cap('C1', 20, 1000, '10f', 'ramp', 'vss', '50 um')
s.wire_cap('C2', 220, 1000, '8f', 'pbias', 'vss', '40 um')
s.wire_cap('C3', 420, 1000, '6f', 'ok', 'vss', '30 um')

s.write(sys.argv[1] + '/tafmon_delay.sch')
symbol(sys.argv[1] + '/tafmon_delay.sym', ports)
