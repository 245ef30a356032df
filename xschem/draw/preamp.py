"""Preamplifier schematic"""
from schematic import Schematic


def draw():
    s = Schematic('preamp', 'Preamplifier', 'vdd:B vss:B inp:I inn:I outp:O outn:O vbn:I', y=-800)

    # first stage
    s.text(0, -900, 'First stage')
    s.res('R1', 0, -700, 'vdd', 'mid_n', 'vss', 0.69, 107, note='W/L 0.69/107: 0.5 V drop at 10 uA')
    s.res('R2', 300, -700, 'vdd', 'mid_p', 'vss', 0.69, 107, note='matches R1')
    s.nfet('M1', 0, -500, 'mid_n', 'inp', 'tail1', 'vss', 20, 1, 4,
           note='W/L 20/1: offset sigma 1.5 mV, weak inversion leaves tail headroom')
    s.nfet('M2', 300, -500, 'mid_p', 'inn', 'tail1', 'vss', 20, 1, 4, note='matches M1')
    s.nfet('M5', 0, -300, 'tail1', 'vbn', 'vss', 'vss', 4, 1, note='W/L 4/1: mirrors 10 uA from vbn')
    s.nfet('M6', 300, -300, 'tail1', 'vbn', 'vss', 'vss', 4, 1, note='second 10 uA unit')

    # second stage
    s.text(800, -900, 'Second stage')
    s.res('R3', 800, -700, 'vdd', 'outn', 'vss', 0.69, 107, note='as R1, output 0.5 V below vdd')
    s.res('R4', 1100, -700, 'vdd', 'outp', 'vss', 0.69, 107, note='matches R3')
    s.nfet('M3', 800, -500, 'outn', 'mid_p', 'tail2', 'vss', 4, 0.5,
           note='W/L 4/0.5: light load on the first stage')
    s.nfet('M4', 1100, -500, 'outp', 'mid_n', 'tail2', 'vss', 4, 0.5, note='matches M3')
    s.nfet('M7', 800, -300, 'tail2', 'vbn', 'vss', 'vss', 4, 1, note='as M5')
    s.nfet('M8', 1100, -300, 'tail2', 'vbn', 'vss', 'vss', 4, 1, note='as M5')

    # wire loads
    s.text(0, -100, 'Estimated wire loads')
    for index, (x, net) in enumerate(zip((0, 300, 800, 1100), ('mid_n', 'mid_p', 'outn', 'outp'))):
        s.load(f'C{index + 1}', x, 0, net, '3f')
    return s


if __name__ == '__main__':
    print(f'wrote {draw().write()}')
