import klayout.db as db

from hakmatchcells import draw, pdk
from hakmatchcells.primitives import mirror

from . import pair_layouts


def reference(**changes):
    params = dict(reference=2, outputs=(4, 4))
    params.update(changes)
    return mirror.nmos_mirror(**params)


def poly_bar(resistor):
    """(layout, cell): a GatPoly bar with a contacted Metal1 pad at each end, the left pad labelled
    A; where resistor, a PolyRes box covers the middle of the bar, as on an rppd body."""
    layout = pdk.new_layout()
    cell = layout.create_cell('bar')
    draw.box(cell, 'GatPoly', 0, 0, 10000, 500)
    for left in (0, 9500):
        draw.contacts_along(cell, left, 0, left + 500, 500)
        draw.box(cell, 'Metal1', left + 50, 50, left + 450, 450)
    draw.label(cell, 'Metal1', 'A', 250, 250)
    if resistor:
        draw.box(cell, 'PolyRes', 2000, -200, 8000, 700)
    return layout, cell


def far_end():
    return db.Point(9750, 250)


def shift_roles(generated, shifts):
    """Move every unit of each role in shifts by its dx nm in x, all found before any moves."""
    placed = pair_layouts.instances(generated)
    for instance, unit in placed:
        if unit.role in shifts:
            instance.transform(db.Trans(shifts[unit.role], 0))
    return generated
