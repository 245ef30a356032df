"""DAC unit current sink schematic"""
from schematic import Schematic


def draw():
    s = Schematic('dac_unit', 'DAC unit current sink', 'd:B g:I vss:B', x=-200, y=-100)
    s.nfet('M1', 0, 0, 'd', 'g', 'vss', 'vss', 4.2, 19,
           note='W/L 4.2/19: 250 nA at 0.6 % current sigma, '
                'L below 20 um because ngspice finds no model bin from 20 um up')
    return s


if __name__ == '__main__':
    print(f'wrote {draw().write()}')
