"""Transimpedance stage schematic"""
from schematic import Schematic


def draw():
    s = Schematic('tia', 'Transimpedance stage', 'vdd:B vss:B vcm:I inm:I sum:B out:O vbn:I vgn:I vgp:I')

    # input stage
    s.nfet('M1', 0, 0, 'd1', 'inm', 'tail', 'vss', 40, 1, 8,
           note='W/L 40/1: 20 uA near weak inversion, offset and tail headroom')
    s.nfet('M2', 300, 0, 'd2', 'vcm', 'tail', 'vss', 40, 1, 8)
    s.pfet('M3', 600, 0, 'd1', 'd1', 'vdd', 'vdd', 32, 1, 4,
           note='W/L 32/1: d1 about 1.1 V below vdd, area for offset')
    s.pfet('M4', 900, 0, 'd2', 'd1', 'vdd', 'vdd', 32, 1, 4)
    s.nfet('M5', 1200, 0, 'tail', 'vbn', 'vss', 'vss', 16, 1, 4, note='W/L 16/1: 40 uA from vbn')

    # output stage
    s.pfet('M6', 0, 300, 'out', 'd2', 'vdd', 'vdd', 128, 0.5, 16,
           note='W/L 128/0.5: about 160 uA, short L keeps the gate capacitance low')
    s.nfet('M7', 300, 300, 'out', 'vbn', 'vss', 'vss', 64, 1, 16,
           note='W/L 64/1: 160 uA, covers the 100 uA sink case')

    # compensation
    s.mim('C1', 600, 300, 'd2', 'zero', 17, 17, note='Cc about 0.6 pF')
    s.res('R1', 900, 300, 'zero', 'out', 'vss', 1, 27,
          note='Rz about 9 kOhm, far above 1/gm of M6. The left-half-plane zero near 30 MHz '
               'adds the phase that the loop needs while a clamp conducts.')

    # feedback
    s.res('R2', 0, 600, 'out', 'sum', 'vss', 1, 122, note='Rf 40 kOhm')
    s.mim('C2', 300, 600, 'out', 'sum', 20, 20, note='Cf 0.8 pF')
    s.mim('C8', 1800, 600, 'sum', 'vss', 27, 27,
          note='Cin about 1.5 pF. The DAC puts only its eight steering drains on sum, so without this '
               'the feedback factor nears Cf / (Cf + 2 pF) and the margin at ss_cold falls to 25 degrees.')

    # clamps
    s.nfet('M8', 600, 600, 'sum', 'vgn', 'clampn', 'vss', 20, 0.5, 4,
           note='W/L 20/0.5: low clamp, gate from the bias replica')
    s.pfet('M9', 900, 600, 'sum', 'vgp', 'clampp', 'vdd', 60, 0.5, 12,
           note='W/L 60/0.5: high clamp, wide for rail margin at 1.71 V')
    s.res('R3', 1200, 600, 'out', 'clampp', 'vss', 1, 9,
          note='degeneration keeps the loop stable with current in the clamp')
    s.res('R4', 1500, 600, 'out', 'clampn', 'vss', 1, 18,
          note='more degeneration than the high clamp because M8 has the higher gm')

    # wire loads
    for index, (net, value) in enumerate([('d1', '5f'), ('d2', '5f'), ('tail', '5f'),
                                          ('out', '10f'), ('sum', '10f')]):
        s.load(f'C{index + 3}', 300 * index, 900, net, value)
    return s


if __name__ == '__main__':
    print(f'wrote {draw().write()}')
