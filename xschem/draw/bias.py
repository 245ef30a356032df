"""Bias and clamp replica schematic"""
from schematic import Schematic


def draw():
    s = Schematic('bias', 'Bias and clamp replicas', 'vdd:B vss:B vcm:I ibias:B vbn:O vgn:O vgp:O')

    # references
    s.nfet('M1', 0, 0, 'ibias', 'vbn', 'vss', 'vss', 4, 1,
           note='W/L 4/1: 10 uA reference diode, the preamp copies it')
    s.res('R1', 300, 0, 'ibias', 'vbn', 'vss', 1, 30, note='filters vbn against kicks from the loads')
    s.mim('C1', 600, 0, 'vbn', 'vss', 20, 20)
    s.nfet('M2', 900, 0, 'vbp', 'vbn', 'vss', 'vss', 2, 1)
    s.pfet('M3', 1200, 0, 'vbp', 'vbp', 'vdd', 'vdd', 4, 1, note='W/L 4/1: 5 uA PMOS reference')

    # low clamp replica
    s.nfet('M4', 0, 300, 'na', 'vcm', 'tn', 'vss', 4, 1, note='error amplifier holds xn at vcm')
    s.nfet('M5', 300, 300, 'vgn', 'xn', 'tn', 'vss', 4, 1)
    s.nfet('M6', 600, 300, 'tn', 'vbn', 'vss', 'vss', 1, 1)
    s.pfet('M7', 900, 300, 'na', 'na', 'vdd', 'vdd', 2, 1)
    s.pfet('M8', 1200, 300, 'vgn', 'na', 'vdd', 'vdd', 2, 1)
    s.nfet('M9', 0, 600, 'vdd', 'vgn', 'sn', 'vss', 20, 0.5, 4, note='replica of the low clamp at 2.5 uA')
    s.pfet('M10', 300, 600, 'xn', 'vbp', 'vdd', 'vdd', 4, 1)
    s.res('R2', 600, 600, 'xn', 'sn', 'vss', 1, 125, note='0.2 V shift at 5 uA sets the clamp onset')
    s.nfet('M11', 900, 600, 'sn', 'vbn', 'vss', 'vss', 3, 1)
    s.mim('C2', 1200, 600, 'vgn', 'vss', 22, 22, note='holds vgn against kicks from the clamp')

    # high clamp replica
    s.nfet('M12', 0, 900, 'qa', 'xp', 'tp', 'vss', 4, 1,
           note='mirrored output lets vgp go near vss at the slow cold corner')
    s.nfet('M13', 300, 900, 'qb', 'vcm', 'tp', 'vss', 4, 1)
    s.nfet('M14', 600, 900, 'tp', 'vbn', 'vss', 'vss', 1, 1)
    s.pfet('M15', 900, 900, 'qa', 'qa', 'vdd', 'vdd', 2, 1)
    s.pfet('M16', 1200, 900, 'qb', 'qb', 'vdd', 'vdd', 2, 1)
    s.pfet('M17', 0, 1200, 'vgp', 'qb', 'vdd', 'vdd', 2, 1)
    s.pfet('M18', 300, 1200, 'qc', 'qa', 'vdd', 'vdd', 2, 1)
    s.nfet('M19', 600, 1200, 'qc', 'qc', 'vss', 'vss', 1, 1)
    s.nfet('M20', 900, 1200, 'vgp', 'qc', 'vss', 'vss', 1, 1)
    s.pfet('M21', 0, 1500, 'vss', 'vgp', 'sp', 'vdd', 60, 0.5, 12, note='replica of the high clamp at 2.5 uA')
    s.pfet('M22', 300, 1500, 'sp', 'vbp', 'vdd', 'vdd', 6, 1)
    s.res('R3', 600, 1500, 'sp', 'xp', 'vss', 1, 125, note='0.2 V shift at 5 uA sets the clamp onset')
    s.nfet('M23', 900, 1500, 'xp', 'vbn', 'vss', 'vss', 2, 1)
    s.mim('C3', 1200, 1500, 'vgp', 'vss', 22, 22, note='holds vgp against kicks from the clamp')

    # wire loads
    s.load('C4', 0, 1800, 'vbp', '5f')
    return s


if __name__ == '__main__':
    print(f'wrote {draw().write()}')
