"""Layouts for the own checks: the reference pair, changed in one known way each."""
import klayout.db as db

from hakmatchcells import draw, pdk
from hakmatchcells.checks import gds
from hakmatchcells.primitives import pair


def reference(**changes):
    params = dict(n=4, rows=2, pattern='ABBA')
    params.update(changes)
    return pair.npn_pair(**params)


def write(generated, path):
    generated.layout.write(str(path))
    return str(path)


def instances(generated):
    """(instance, unit) of every placed device."""
    by_place = {(unit.x, unit.y): unit for unit in generated.units}
    return [(instance, by_place[(instance.trans.disp.x, instance.trans.disp.y)])
            for instance in generated.cell.each_inst() if gds.kind_of(instance.cell)]


def shift_role(generated, role, dx, dy):
    """Move every unit of one role by (dx, dy) nm; their pins still land on their wiring."""
    for instance, unit in instances(generated):
        if unit.role == role:
            instance.transform(db.Trans(dx, dy))
    return generated


def drop_row_end(generated, row, end):
    """Delete the dummy at one end of one row."""
    units = [(instance, unit) for instance, unit in instances(generated) if unit.row == row]
    units.sort(key=lambda pair_: pair_[1].column)
    instance, unit = units[0] if end == 'left' else units[-1]
    assert unit.role == 'D'
    instance.delete()
    return generated


def cut(generated, layer_name, box):
    """Remove one box from a top-cell layer."""
    layer = pdk.layer(generated.layout, layer_name)
    shapes = generated.cell.shapes(layer)
    region = db.Region(shapes) - db.Region(box)
    shapes.clear()
    shapes.insert(region)
    return generated


def ring_left_side(generated):
    """(left, right) nm of the ring's left side."""
    activ = db.Region(generated.cell.shapes(pdk.layer(generated.layout, 'Activ'))).merged()
    outer = activ.bbox()
    return outer.left, outer.left + draw.RING_WIDTH


def contact_gap(generated, gap):
    """Leave a gap of exactly `gap` nm between two contacts on the ring's left side."""
    left, right = ring_left_side(generated)
    layer = pdk.layer(generated.layout, 'Cont')
    shapes = generated.cell.shapes(layer)
    column = sorted((shape for shape in shapes.each() if left <= shape.bbox().left < right
                     and shape.bbox().width() == shape.bbox().height()),
                    key=lambda shape: shape.bbox().bottom)
    middle = column[len(column) // 2].bbox()
    start = middle.bottom
    size = middle.height()
    end = start + size + gap + size + 400
    for shape in list(column):
        if start < shape.bbox().bottom < end or shape.bbox().bottom == start:
            shapes.erase(shape)
    for bottom in (start, start + size + gap):
        shapes.insert(db.Box(middle.left, bottom, middle.right, bottom + size))
    return generated
