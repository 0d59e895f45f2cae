# Kit PCells that Magic reads as they are: npn13G2, rppd, rsil, rhigh and cap_cmim
import os
import sys

pycells = os.environ['PDK_ROOT'] + '/ihp-sg13g2/libs.tech/klayout/python'
sys.path[0:0] = [pycells, pycells + '/pycell4klayout-api/source/python']
import pya
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

out = 'build/layout/kit_cells.gds'
layout = pya.Layout()


def um(value):
    return '%gu' % value


# name, PCell, parameters, quarter turns
cells = [
    ('npn13G2_x1', 'npn13G2', {'Nx': 1}, 0),
    ('npn13G2_x2', 'npn13G2', {'Nx': 2}, 0),
    ('rppd_w0p5_l78', 'rppd', {'w': um(0.5), 'l': um(78), 'b': 0}, 1),
    ('rppd_w0p5_l5p5', 'rppd', {'w': um(0.5), 'l': um(5.5), 'b': 0}, 1),
    ('rsil_w2_l11p4', 'rsil', {'w': um(2), 'l': um(11.4), 'b': 0}, 1),
    ('rppd_w4p19_l1p1', 'rppd', {'w': um(4.19), 'l': um(1.1), 'b': 0}, 0),
    ('rhigh_w0p5_l200', 'rhigh', {'w': um(0.5), 'l': um(200), 'b': 0}, 1),
    ('rppd_w0p5_l6', 'rppd', {'w': um(0.5), 'l': um(6), 'b': 0}, 1),
    ('rppd_w0p5_l27', 'rppd', {'w': um(0.5), 'l': um(27), 'b': 0}, 1),
    ('rppd_w1_l47', 'rppd', {'w': um(1), 'l': um(47), 'b': 0}, 1),
    ('rppd_w1_l33', 'rppd', {'w': um(1), 'l': um(33), 'b': 0}, 1),
]
# The deck allows at most 5625 um2 of MIM per device (MIM.g), so 75 um is the largest square.
for side in (7.23, 20, 30, 40, 50, 57.5, 75):
    cells.append(('cmim_%s' % ('%g' % side).replace('.', 'p'), 'cmim', {'w': um(side), 'l': um(side)}, 0))

# Turned resistors lie along x with their body from x = 0 to l.
for name, pcell, params, turns in cells:
    variant = layout.create_cell(pcell, 'SG13_dev', params)
    if variant is None:
        raise SystemExit('no PCell %s' % pcell)
    cell = layout.create_cell(name)
    length = int(round(float(params.get('l', '0u')[:-1]) * 1000)) if turns else 0
    cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans(turns, False, length, 0)))
    print(name, cell.dbbox())

layout.write(out)
