"""Layouts for the own rule measurement, each a known distance from one limit on the 5 nm grid."""
from dataclasses import dataclass

import klayout.db as db

from hakmatchcells import draw, pdk
from hakmatchcells.checks import rules

TIE = db.Box(0, 0, 2000, 10000)   # every case has one tie under Metal1, so both rules have a layer to judge
METAL_AT = 30000                  # wide-metal cases start here, clear of the tie
PSD_OVER_ACTIV = 30

# narrow neighbour lines, at the kit's minimum width and under each width limit
NEIGHBOUR_WIDTH = {'Metal1': 200, 'Metal2': 200, 'Metal3': 200, 'Metal4': 200, 'Metal5': 200, 'TopMetal2': 2000}


def new(name='case'):
    layout = db.Layout()
    layout.dbu = pdk.DBU_UM
    cell = layout.create_cell(name)
    return layout, cell


def write(layout, path):
    layout.write(str(path))
    return str(path)


# PARTS
def tie(cell, box=TIE, in_well=False):
    """Activ under pSD, with Metal1 over it; in NWell where in_well."""
    draw.box(cell, 'Activ', box.left, box.bottom, box.right, box.top)
    grown = box.enlarged(PSD_OVER_ACTIV, PSD_OVER_ACTIV)
    draw.box(cell, 'pSD', grown.left, grown.bottom, grown.right, grown.top)
    draw.box(cell, 'Metal1', box.left, box.bottom, box.right, box.top)
    if in_well:
        well = box.enlarged(1000, 1000)
        draw.box(cell, 'NWell', well.left, well.bottom, well.right, well.top)


def nplus(cell, nearest, farthest, bottom=4000, top=6000, side=1):
    """An N+ area (Activ alone) level with the tie, from `nearest` to `farthest` nm off the tie's
    right edge, or off its left edge where side is -1."""
    if side > 0:
        draw.box(cell, 'Activ', TIE.right + nearest, bottom, TIE.right + farthest, top)
    else:
        draw.box(cell, 'Activ', TIE.left - farthest, bottom, TIE.left - nearest, top)
    return cell


def wide_line(cell, metal, width, gap, run, side=1, left=METAL_AT, margin=2000, neighbour=True):
    """A line `width` nm across, and a narrow neighbour `gap` nm above it (below where side is -1)
    over a parallel run of `run` nm; the line reaches `margin` nm past the run at both ends."""
    draw.box(cell, metal, left, 0, left + run + 2 * margin, width)
    if neighbour:
        add_neighbour(cell, metal, width, gap, run, side, left, margin)
    return cell


def add_neighbour(cell, metal, width, gap, run, side=1, left=METAL_AT, margin=2000):
    thin = NEIGHBOUR_WIDTH[metal]
    bottom = width + gap if side > 0 else -gap - thin
    draw.box(cell, metal, left + margin, bottom, left + margin + run, bottom + thin)


def case(*parts):
    """A layout with the tie and the given parts, each a function of the cell."""
    layout, cell = new()
    tie(cell)
    for part in parts:
        part(cell)
    return layout


# LU.B CASES
def latchup(nearest, farthest, **options):
    return case(lambda cell: nplus(cell, nearest, farthest, **options))


# WIDE-METAL CASES
def rule(name):
    return next(r for r in rules.WIDE_RULES if r.name == name)


def wide(name, width=None, gap=None, run=None, **options):
    """The rule's case with each of width, run and gap one grid step past its limit on the failing side,
    unless given."""
    r = rule(name)
    width = r.width + pdk.GRID_NM if width is None else width
    run = r.run + pdk.GRID_NM if run is None else run
    gap = r.space - pdk.GRID_NM if gap is None else gap
    return case(lambda cell: wide_line(cell, r.metal, width, gap, run, **options))


# PLANTED CASES FOR THE KIT'S DECK
@dataclass
class Planted:
    name: str
    rule: str
    fails: bool           # as we read the rule
    layout: object
    note: str = ''


def planted():
    """A passing and a failing case for LU.b and for every wide-metal rule, each width, run and space
    one grid step on either side of its limit, and the cases where the deck reads LU.b otherwise."""
    found = [
        Planted('lub_pass', 'LU.b', False, latchup(19000, 20000), 'farthest part 20.000 um'),
        Planted('lub_fail', 'LU.b', True, latchup(20005, 21005), 'nearest part 20.005 um'),
        Planted('lub_strip', 'LU.b', True, latchup(5000, 20005),
                'a strip from 5.000 to 20.005 um: only its far end is past the limit'),
        Planted('lub_diagonal', 'LU.b', True,
                case(lambda cell: draw.box(cell, 'Activ', TIE.right + 19500, TIE.top + 8000,
                                           TIE.right + 20000, TIE.top + 8500)),
                'a square off the tie\'s corner, its nearest part 21.077 um away at 22 degrees'),
    ]
    for r in rules.WIDE_RULES:
        base = r.name.replace('.', '')
        step = pdk.GRID_NM
        found += [
            Planted(f'{base}_fail', r.name, True, wide(r.name), f'width {rules.um(r.width + step)}, '
                    f'run {rules.um(r.run + step)}, space {rules.um(r.space - step)}'),
            Planted(f'{base}_width', r.name, False, wide(r.name, width=r.width), f'width {rules.um(r.width)}'),
            Planted(f'{base}_run', r.name, False, wide(r.name, run=r.run), f'run {rules.um(r.run)}'),
            Planted(f'{base}_space', r.name, False, wide(r.name, gap=r.space), f'space {rules.um(r.space)}'),
        ]
    return found


def planted_layout(cases, pitch=150000, columns=8):
    """One layout that places each case's cell on a grid, far enough apart that no two interact."""
    layout, top = new('planted')
    for i, entry in enumerate(cases):
        source = entry.layout.top_cell()
        cell = layout.create_cell(entry.name)
        cell.copy_tree(source)
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans((i % columns) * pitch, (i // columns) * pitch)))
    return layout
