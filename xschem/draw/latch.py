"""StrongARM latch schematic"""
from schematic import Schematic


def draw():
    s = Schematic('latch', 'StrongARM latch', 'vdd:B vss:B clk:I inp:I inn:I cmp:O rdy:O', y=-1100)

    # regenerative core
    s.text(0, -1200, 'Regenerative core')
    s.pfet('M7', 0, -1000, 'latn', 'clk', 'vdd', 'vdd', 1, 0.15,
           note='W/L 1/0.15: resets the outputs well within the low phase')
    s.pfet('M5', 200, -1000, 'latn', 'latp', 'vdd', 'vdd', 2, 0.15,
           note='W/L 2/0.15: restores the winning side to vdd')
    s.pfet('M6', 500, -1000, 'latp', 'latn', 'vdd', 'vdd', 2, 0.15, note='matches M5')
    s.pfet('M8', 700, -1000, 'latp', 'clk', 'vdd', 'vdd', 1, 0.15, note='as M7')
    s.nfet('M3', 200, -800, 'latn', 'latp', 'dn', 'vss', 2, 0.15, note='W/L 2/0.15: regeneration')
    s.nfet('M4', 500, -800, 'latp', 'latn', 'dp', 'vss', 2, 0.15, note='matches M3')
    s.pfet('M9', 0, -700, 'dn', 'clk', 'vdd', 'vdd', 1, 0.15, note='as M7')
    s.pfet('M10', 700, -700, 'dp', 'clk', 'vdd', 'vdd', 1, 0.15, note='as M7')
    s.nfet('M1', 200, -550, 'dn', 'inp', 'tail', 'vss', 4, 0.15, 2, note='W/L 4/0.15: offset and input load')
    s.nfet('M2', 500, -550, 'dp', 'inn', 'tail', 'vss', 4, 0.15, 2, note='matches M1')
    s.nfet('M0', 350, -350, 'tail', 'clk', 'vss', 'vss', 2, 0.15,
           note='W/L 2/0.15: a small tail lengthens integration and cuts kickback')

    # output buffers
    s.text(1100, -1500, 'Output buffers')
    s.text(1100, -1470, 'Two inverters on each side keep the state of the set-reset latch off the '
                        'regenerating nodes, which would otherwise see a load that depends on the last decision.')
    s.pfet('M35', 1100, -1350, 'bn', 'latn', 'vdd', 'vdd', 1, 0.15, note='minimum inverters with equal loads')
    s.nfet('M36', 1100, -1250, 'bn', 'latn', 'vss', 'vss', 1, 0.15)
    s.pfet('M37', 1300, -1350, 'sn', 'bn', 'vdd', 'vdd', 1, 0.15)
    s.nfet('M38', 1300, -1250, 'sn', 'bn', 'vss', 'vss', 1, 0.15)
    s.pfet('M39', 1600, -1350, 'bp', 'latp', 'vdd', 'vdd', 1, 0.15)
    s.nfet('M40', 1600, -1250, 'bp', 'latp', 'vss', 'vss', 1, 0.15)
    s.pfet('M41', 1800, -1350, 'sp', 'bp', 'vdd', 'vdd', 1, 0.15)
    s.nfet('M42', 1800, -1250, 'sp', 'bp', 'vss', 'vss', 1, 0.15)

    # set-reset latch
    s.text(1100, -1200, 'NAND set-reset latch')
    s.pfet('M11', 1100, -1000, 'q', 'sn', 'vdd', 'vdd', 1, 0.15, note='minimum NAND gates')
    s.pfet('M12', 1300, -1000, 'q', 'qb', 'vdd', 'vdd', 1, 0.15)
    s.nfet('M13', 1200, -800, 'q', 'sn', 'sq', 'vss', 1, 0.15)
    s.nfet('M14', 1200, -650, 'sq', 'qb', 'vss', 'vss', 1, 0.15)
    s.pfet('M15', 1600, -1000, 'qb', 'sp', 'vdd', 'vdd', 1, 0.15)
    s.pfet('M16', 1800, -1000, 'qb', 'q', 'vdd', 'vdd', 1, 0.15)
    s.nfet('M17', 1700, -800, 'qb', 'sp', 'sqb', 'vss', 1, 0.15)
    s.nfet('M18', 1700, -650, 'sqb', 'q', 'vss', 'vss', 1, 0.15)

    # cmp driver
    s.pfet('M19', 2100, -1000, 'cmp', 'qb', 'vdd', 'vdd', 2, 0.15, note='drives about 10 fF')
    s.nfet('M20', 2100, -800, 'cmp', 'qb', 'vss', 'vss', 1, 0.15)

    # mutual exclusion filter
    s.text(0, -200, 'Mutual exclusion filter')
    s.text(0, -170, 'Each inverter is supplied from the opposite latch output, so its output rises only '
                    'once the two outputs differ by a pfet threshold.')
    s.text(0, -140, 'A near-balanced fall leaves both outputs low and gives no rdy edge.')
    s.pfet('M21', 0, 0, 'fn', 'latn', 'latp', 'vdd', 1, 0.15,
           note='minimum size, so the filter barely loads the latch outputs')
    s.nfet('M22', 0, 200, 'fn', 'latn', 'vss', 'vss', 1, 0.15)
    s.pfet('M23', 300, 0, 'fp', 'latp', 'latn', 'vdd', 1, 0.15)
    s.nfet('M24', 300, 200, 'fp', 'latp', 'vss', 'vss', 1, 0.15)

    # ready gate
    s.text(700, -200, 'Ready gate and delay')
    s.pfet('M25', 700, 0, 'rnor', 'fn', 'snor', 'vdd', 2, 0.15, note='W 2: series pfets of the NOR')
    s.pfet('M26', 700, 150, 'snor', 'fp', 'vdd', 'vdd', 2, 0.15)
    s.nfet('M27', 900, 300, 'rnor', 'fn', 'vss', 'vss', 1, 0.15)
    s.nfet('M28', 1100, 300, 'rnor', 'fp', 'vss', 'vss', 1, 0.15)

    # delay chain
    s.text(1400, -100, 'three inverters hold rdy back until cmp has settled')
    s.pfet('M29', 1400, 0, 'rd1', 'rnor', 'vdd', 'vdd', 1, 1, note='L 1: delays rdy about 1 ns behind cmp')
    s.nfet('M30', 1400, 200, 'rd1', 'rnor', 'vss', 'vss', 1, 1)
    s.pfet('M31', 1700, 0, 'rd2', 'rd1', 'vdd', 'vdd', 1, 1)
    s.nfet('M32', 1700, 200, 'rd2', 'rd1', 'vss', 'vss', 1, 1)
    s.pfet('M33', 2000, 0, 'rdy', 'rd2', 'vdd', 'vdd', 2, 0.15, note='drives about 10 fF')
    s.nfet('M34', 2000, 200, 'rdy', 'rd2', 'vss', 'vss', 1, 0.15)

    # wire loads
    s.text(0, 450, 'Estimated wire loads')
    for index, net in enumerate(['latn', 'latp', 'dn', 'dp', 'q', 'qb', 'fn', 'fp']):
        s.load(f'C{index + 1}', 200 * index, 550, net, '2f')
    return s


if __name__ == '__main__':
    print(f'wrote {draw().write()}')
