#!/usr/bin/env python3
"""Write every ordered pair of the CMOS row cells side by side, and a configuration that judges them."""
import os
import sys

import klayout.db as db

from hakmatchcells import pdk
from hakmatchcells.cells import cmos

ROW_GAP = 4000   # between the pairs, more than any rule reaches

CONFIG = """kind = "analog"
kit = "ihp-sg13g2"

[library]
layout = "build/gds/{cell}.gds"

[[cell]]
name = "abutment"
"""


def main(out):
    layout = pdk.new_layout()
    cells = {name: cmos.cmos_cell(name, layout=layout).cell for name in cmos.CELLS}
    top = layout.create_cell('abutment')
    y = 0
    for left in cmos.CELLS:
        for right in cmos.CELLS:
            width = cells[left].bbox().width()
            top.insert(db.CellInstArray(cells[left].cell_index(), db.Trans(0, y)))
            top.insert(db.CellInstArray(cells[right].cell_index(), db.Trans(width, y)))
            y += cmos.ROW_HEIGHT + ROW_GAP
    os.makedirs(os.path.join(out, 'build', 'gds'), exist_ok=True)
    os.makedirs(os.path.join(out, 'signoff'), exist_ok=True)
    layout.write(os.path.join(out, 'build', 'gds', 'abutment.gds'))
    with open(os.path.join(out, 'signoff', 'abutment.toml'), 'w') as config:
        config.write(CONFIG)
    print(f'{len(cmos.CELLS) ** 2} pairs in {out}/build/gds/abutment.gds')


if __name__ == '__main__':
    main(sys.argv[1])
