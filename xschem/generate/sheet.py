# schematic writer: devices with a label on every terminal, no wires
PINS = {
    'nfet': {'D': (20, -30), 'G': (-20, 0), 'S': (20, 30), 'B': (20, 0)},
    'pfet': {'S': (20, -30), 'G': (-20, 0), 'D': (20, 30), 'B': (20, 0)},
    'res': {'P': (0, -30), 'M': (0, 30), 'B': (-20, 0)},
    'cap': {'c0': (0, -30), 'c1': (0, 30)},
    'capa': {'p': (0, -30), 'm': (0, 30)},
}
SYM = {
    'nfet_01v8': ('sky130_fd_pr/nfet_01v8.sym', 'nfet'),
    'nfet_01v8_lvt': ('sky130_fd_pr/nfet_01v8_lvt.sym', 'nfet'),
    'pfet_01v8': ('sky130_fd_pr/pfet_01v8.sym', 'pfet'),
    'pfet_01v8_lvt': ('sky130_fd_pr/pfet_01v8_lvt.sym', 'pfet'),
    'res_high_po': ('sky130_fd_pr/res_high_po.sym', 'res'),
    'cap_mim_m3_1': ('sky130_fd_pr/cap_mim_m3_1.sym', 'cap'),
    'capa': ('devices/capa.sym', 'capa'),
}

def fmt(v):
    s = ('%.4f' % v).rstrip('0').rstrip('.')
    return s

class Sheet:
    def __init__(self):
        self.lines = []
        self.nlab = 0

    def pin(self, kind, net, x, y):
        sym = {'in': 'ipin', 'out': 'opin', 'io': 'iopin'}[kind]
        self.lines.append('C {devices/%s.sym} %d %d 0 0 {name=p_%s lab=%s}' % (sym, x, y, net, net))

    def label(self, net, x, y, left):
        self.nlab += 1
        self.lines.append('C {devices/lab_pin.sym} %d %d 0 %d {name=l%d sig_type=std_logic lab=%s}'
                          % (x, y, 1 if not left else 0, self.nlab, net))

    def mos(self, model, name, x, y, W, L, D, G, S, B, note=None):
        path, kind = SYM[model]
        a = W * 0.29
        p = 2 * (W + 0.29)
        attrs = ('name=%s\nL=%s\nW=%s\nnf=1\nmult=1\nad=%s\nas=%s\npd=%s\nps=%s\n'
                 'nrd=%s\nnrs=%s\nsa=0 sb=0 sd=0\nmodel=%s\nspiceprefix=X'
                 % (name, fmt(L), fmt(W), fmt(a), fmt(a), fmt(p), fmt(p),
                    fmt(0.29 / W), fmt(0.29 / W), model))
        self.lines.append('C {%s} %d %d 0 0 {%s}' % (path, x, y, attrs))
        nets = {'D': D, 'G': G, 'S': S, 'B': B}
        for pn, (dx, dy) in PINS[kind].items():
            self.label(nets[pn], x + dx, y + dy, pn == 'G')
        if note:
            self.text(note, x + 45, y + 12)

    def res(self, name, x, y, W, L, P, M, B, note=None):
        self.lines.append('C {sky130_fd_pr/res_high_po.sym} %d %d 0 0 {name=%s\nW=%s\nL=%s\nmodel=res_high_po\nspiceprefix=X\nmult=1}'
                          % (x, y, name, fmt(W), fmt(L)))
        for pn, net in (('P', P), ('M', M), ('B', B)):
            dx, dy = PINS['res'][pn]
            self.label(net, x + dx, y + dy, pn == 'B')
        if note:
            self.text(note, x + 45, y + 12)

    def mim(self, name, x, y, W, L, top, bottom, note=None):
        self.lines.append('C {sky130_fd_pr/cap_mim_m3_1.sym} %d %d 0 0 {name=%s model=cap_mim_m3_1 W=%s L=%s MF=1 spiceprefix=X}'
                          % (x, y, name, fmt(W), fmt(L)))
        self.label(top, x, y - 30, False)
        self.label(bottom, x, y + 30, False)
        if note:
            self.text(note, x + 45, y + 12)

    def wire_cap(self, name, x, y, value, net, ground, note=None):
        self.lines.append('C {devices/capa.sym} %d %d 0 0 {name=%s\nm=1\nvalue=%s\nfootprint=1206\ndevice="ceramic capacitor"}'
                          % (x, y, name, value))
        self.label(net, x, y - 30, False)
        self.label(ground, x, y + 30, False)
        if note:
            self.text(note, x + 25, y - 10)

    def text(self, s, x, y, size=0.25):
        self.lines.append('T {%s} %d %d 0 0 %s %s {}' % (s, x, y, size, size))

    def write(self, path):
        with open(path, 'w') as f:
            f.write('v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n')
            f.write('\n'.join(self.lines) + '\n')

def symbol(path, pins):
    # pins: list of (name, dir); left column for inputs and supplies, right for outputs
    n = len(pins)
    h = 20 * n + 20
    out = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}',
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
           'V {}', 'S {}', 'E {}',
           'L 4 -60 %d 60 %d {}' % (-h // 2, -h // 2),
           'L 4 -60 %d 60 %d {}' % (h // 2, h // 2),
           'L 4 -60 %d -60 %d {}' % (-h // 2, h // 2),
           'L 4 60 %d 60 %d {}' % (-h // 2, h // 2)]
    for i, (name, d) in enumerate(pins):
        y = -h // 2 + 20 + 20 * i
        if d == 'out':
            out.append('B 5 77.5 %g 82.5 %g {name=%s dir=out}' % (y - 2.5, y + 2.5, name))
            out.append('L 7 60 %d 80 %d {}' % (y, y))
            out.append('T {%s} 55 %d 0 1 0.2 0.2 {}' % (name, y - 6))
        else:
            out.append('B 5 -82.5 %g -77.5 %g {name=%s dir=%s}' % (y - 2.5, y + 2.5, name, 'inout' if d == 'io' else 'in'))
            out.append('L 7 -80 %d -60 %d {}' % (y, y))
            out.append('T {%s} -55 %d 0 0 0.2 0.2 {}' % (name, y - 6))
    out.append('T {@symname} 0 %d 0 0 0.25 0.25 {hcenter=true}' % (-h // 2 - 30))
    out.append('T {@name} 0 %d 0 0 0.2 0.2 {hcenter=true}' % (h // 2 + 5))
    with open(path, 'w') as f:
        f.write('\n'.join(out) + '\n')
