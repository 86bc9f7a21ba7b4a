#!/usr/bin/env python3
"""Write pairs of npn13G2 PCells at several pitches, for the kit's DRC deck."""
import os
import sys

import klayout.db as db

from hakmatchcells import pdk

X_PITCHES = [5200, 5300, 5400, 5500, 5600, 6000]
Y_PITCHES = [6000, 6050, 6100, 6150, 6200, 6460, 6660]


def main(out):
    os.makedirs(os.path.join(out, 'build', 'gds'), exist_ok=True)
    names = []
    for axis, pitches in (('x', X_PITCHES), ('y', Y_PITCHES)):
        for pitch in pitches:
            layout = pdk.new_layout()
            device = pdk.pcell(layout, 'npn13G2', Nx=1, le='0.9u', we='0.07u')
            name = f'abut_{axis}{pitch}'
            top = layout.create_cell(name)
            top.insert(db.CellInstArray(device.cell_index(), db.Trans(0, 0)))
            second = db.Trans(pitch, 0) if axis == 'x' else db.Trans(db.Trans.M0, 0, pitch)
            top.insert(db.CellInstArray(device.cell_index(), second))
            layout.write(os.path.join(out, 'build', 'gds', f'{name}.gds'))
            names.append(name)
    print(' '.join(names))


if __name__ == '__main__':
    main(sys.argv[1])
