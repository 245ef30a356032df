"""Signed trim DAC schematic"""
from schematic import Schematic

BITS = 5


def draw():
    trims = [f't{bit}' for bit in reversed(range(BITS))]
    ports = ['vdd:B', 'vss:B', 'sum:B'] + [f'{t}:I' for t in trims] + [f'{t}_n:I' for t in trims]
    s = Schematic('trim_dac', 'Signed trim DAC', ' '.join(ports + ['vbn:I', 'vcasc:I']), x=-1600)

    # bias leg
    s.nfet('M1', 0, 200, 'ncopy', 'vbn', 'vss', 'vss', 4.2, 19, note='W/L 4.2/19: DAC unit copy, 250 nA')
    s.nfet('M2', 0, 100, 'vbp', 'vcasc', 'ncopy', 'vss', 0.7, 2.5, note='W/L 0.7/2.5: DAC cascode density')
    for index in range(8):
        s.pfet(f'M3{"abcdefgh"[index]}', -150 * index, -300, 'vbp', 'vbp', 'vdd', 'vdd', 0.5, 10,
               note=None if index else 'W/L 0.5/10: eight diode units of 31.25 nA, '
                                       'repeated because nf=1 and nf=8 carry 4 % apart')
    s.load('C1', -100, 0, 'vbp', '5f', ground='vdd')

    # fixed sink of 16 steps
    s.nfet('M4a', 400, 200, 'nsink', 'vbn', 'vss', 'vss', 4.2, 19, note='W/L 4.2/19: two DAC units, 500 nA')
    s.nfet('M4b', 400, 300, 'nsink', 'vbn', 'vss', 'vss', 4.2, 19)
    s.nfet('M5', 400, 100, 'sum', 'vcasc', 'nsink', 'vss', 1.4, 2.5, note='W/L 1.4/2.5: DAC cascode density')

    # binary sources steered to sum or to vss
    for bit in range(BITS):
        x = 800 + 400 * bit
        units = 2 ** bit
        on_gate, off_gate = ('t4', 't4_n') if bit == BITS - 1 else (f't{bit}_n', f't{bit}')
        for index in range(units):
            s.pfet(f'M{10 + 3 * bit}_{index}', x, -150 - 150 * index, f'p{bit}', 'vbp', 'vdd', 'vdd', 0.5, 10,
                   note=None if index else f'bit {bit}: {units} source units, {31.25 * units:g} nA')
        s.pfet(f'M{11 + 3 * bit}', x - 100, 150, 'sum', on_gate, f'p{bit}', 'vdd', 0.42, 0.15,
               note='minimum switch')
        s.pfet(f'M{12 + 3 * bit}', x + 100, 150, 'vss', off_gate, f'p{bit}', 'vdd', 0.42, 0.15,
               note='minimum switch')
    return s


if __name__ == '__main__':
    print(f'wrote {draw().write()}')
