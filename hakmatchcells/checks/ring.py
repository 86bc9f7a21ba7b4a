"""Guard ring: one closed p+ region on VSS whose hole holds every device, covered by Metal1 and
contacted along its whole length."""
import klayout.db as db

from .. import pdk
from . import gds

CONTACT_REACH_NM = 1000   # every part of the ring lies this close to a contact, in x and in y
SUPPLY = 'VSS'


def drawn(layout, top, name, devices_too=True):
    shapes = db.RecursiveShapeIterator(layout, top, pdk.layer(layout, name))
    if not devices_too:
        shapes.unselect_cells([cell.cell_index() for cell in layout.each_cell() if gds.kind_of(cell)])
    return db.Region(shapes).merged()


def holds(polygon, boxes):
    """The hole of polygon that holds every box, or None."""
    for hole in range(polygon.holes()):
        inside = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
        if all((db.Region(box) - inside).is_empty() for box in boxes):
            return inside
    return None


def judge(array):
    """(passed, text, score): score is 1 where the ring fails and 0 where it passes."""
    passed, text = _judge(array)
    return passed, text, 0 if passed else 1


def _judge(array):
    layout, top, nets, found = array.cell.layout(), array.cell, array.nets, array.devices
    if not found:
        raise gds.CheckError('no device found')

    # p+ outside the devices, whose own diffusions are theirs
    plus = (drawn(layout, top, 'Activ', False) & drawn(layout, top, 'pSD', False)).merged()
    rings = [polygon for polygon in plus.each() if holds(polygon, [d.bbox for d in found])]
    if not rings:
        return False, f'no closed p+ ring holds all {len(found)} devices'
    if len(rings) > 1:
        return False, f'{len(rings)} closed p+ rings hold all devices; one is expected'
    ring = db.Region(rings[0])

    uncovered = ring - drawn(layout, top, 'Metal1')
    if not uncovered.is_empty():
        box = uncovered.bbox()
        return False, (f'the ring has no Metal1 over {uncovered.area() / 1e6:.3f} um2, '
                       f'near ({box.left}, {box.bottom}) nm')
    contacts = drawn(layout, top, 'Cont') & ring
    if contacts.is_empty():
        return False, 'the ring has no contact'
    far = ring - contacts.sized(CONTACT_REACH_NM, CONTACT_REACH_NM, 2)
    if not far.is_empty():
        box = far.bbox()
        return False, (f'part of the ring lies over {CONTACT_REACH_NM} nm from any contact, '
                       f'near ({box.left}, {box.bottom}) nm')
    net = nets.name_at('Metal1', next(contacts.each()).bbox().center())
    if net != SUPPLY:
        return False, f'the ring is on {net or "an unlabelled net"}, not {SUPPLY}'
    return True, (f'one closed ring on {SUPPLY} around {len(found)} devices, Metal1 over all of it, '
                  f'{contacts.count()} contacts, every part of it within {CONTACT_REACH_NM} nm of one')
