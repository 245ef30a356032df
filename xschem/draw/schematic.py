"""Leaf schematic writer"""
from pathlib import Path

XSCHEM_DIR = Path(__file__).resolve().parents[1]

JUNCTIONS = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" '
             'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" '
             'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')

SYMBOLS = {
    'nfet': 'sky130_fd_pr/nfet_01v8.sym',
    'pfet': 'sky130_fd_pr/pfet_01v8.sym',
    'res': 'sky130_fd_pr/res_high_po.sym',
    'mim': 'sky130_fd_pr/cap_mim_m3_1.sym',
    'capa': 'capa.sym',
}

# pin coordinates of each symbol, in the order the methods take the nets
PINS = {
    'nfet': [(20, -30), (-20, 0), (20, 30), (20, 0)],
    'pfet': [(20, 30), (-20, 0), (20, -30), (20, 0)],
    'res': [(0, -30), (0, 30), (-20, 0)],
    'mim': [(0, -30), (0, 30)],
    'capa': [(0, -30), (0, 30)],
}

PORT_SYMBOLS = {'I': 'ipin', 'O': 'opin', 'B': 'iopin'}


class Schematic:
    def __init__(self, cell, title, ports, x=-400, y=-600):
        self.cell = cell
        self.lines = ['v {xschem version=3.4.7 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
        self.labels = 0
        self.text(x, y - 160, f'Typed out by xschem/draw/{cell}.py, which is the source to edit. '
                              'Rebuild with python3 xschem/draw/all.py.')
        self.text(x, y - 100, title, 0.4)

        # place ports in subcircuit order
        for index, port in enumerate(ports.split()):
            net, direction = port.split(':')
            self.lines.append(f'C {{{PORT_SYMBOLS[direction]}.sym}} {x} {y + 40 * index} 0 0 '
                              f'{{name=p{index + 1} lab={net}}}')

    def text(self, x, y, words, size=0.2):
        self.lines.append(f'T {{{words}}} {x} {y} 0 0 {size} {size} {{}}')

    def place(self, kind, x, y, attributes, nets, note):
        self.lines.append(f'C {{{SYMBOLS[kind]}}} {x} {y} 0 0 {{{attributes}}}')

        # label every pin, with the text turned away from the symbol
        for (dx, dy), net in zip(PINS[kind], nets):
            self.labels += 1
            flip = 0 if dx < 0 else 2
            self.lines.append(f'C {{lab_pin.sym}} {x + dx} {y + dy} {flip} 0 '
                              f'{{name=l{self.labels} sig_type=std_logic lab={net}}}')
        if note:
            self.text(x + 60, y - 50, note)

    def mos(self, kind, name, x, y, nets, W, L, nf, note):
        attributes = (f'name={name} L={L} W={W} nf={nf} mult=1 {JUNCTIONS} '
                      f'model={kind}_01v8 spiceprefix=X')
        self.place(kind, x, y, attributes, nets, note)

    def nfet(self, name, x, y, drain, gate, source, body, W, L, nf=1, note=None):
        self.mos('nfet', name, x, y, (drain, gate, source, body), W, L, nf, note)

    def pfet(self, name, x, y, drain, gate, source, body, W, L, nf=1, note=None):
        self.mos('pfet', name, x, y, (drain, gate, source, body), W, L, nf, note)

    def res(self, name, x, y, plus, minus, body, W, L, note=None):
        attributes = f'name={name} W={W} L={L} model=res_high_po spiceprefix=X mult=1'
        self.place('res', x, y, attributes, (plus, minus, body), note)

    def mim(self, name, x, y, top, bottom, W, L, note=None):
        attributes = f'name={name} model=cap_mim_m3_1 W={W} L={L} MF=1 spiceprefix=X'
        self.place('mim', x, y, attributes, (top, bottom), note)

    def load(self, name, x, y, net, value, ground='vss', note='estimated wire load'):
        attributes = f'name={name} m=1 value={value} footprint=1206 device="ceramic capacitor"'
        self.place('capa', x, y, attributes, (net, ground), note)

    def write(self):
        path = XSCHEM_DIR / f'{self.cell}.sch'
        path.write_text('\n'.join(self.lines) + '\n')
        return path
