"""Layouts for the own checks on rppd rows: the reference instances, changed in one known way each."""
import klayout.db as db

from hakmatchcells import pdk
from hakmatchcells.checks import gds
from hakmatchcells.primitives import segments

from cases.pair_layouts import planted, write, write_layout  # noqa: F401


def loads(**changes):
    params = dict(mode='separate', units=2, pattern='ABBA')
    params.update(changes)
    return segments.rppd_array(**params)


def ladder(**changes):
    params = dict(name='rppd_array_series', mode='series', segments=8)
    params.update(changes)
    return segments.rppd_array(**params)


def instances(generated):
    """(instance, unit) of every placed device, left to right."""
    by_x = {unit.x: unit for unit in generated.units}
    found = [(instance, by_x[instance.trans.disp.x]) for instance in generated.cell.each_inst()
             if gds.kind_of(instance.cell)]
    return sorted(found, key=lambda pair: pair[1].column)


def active(generated):
    return [(instance, unit) for instance, unit in instances(generated) if unit.role != 'D']


def shift_role(generated, role, dx, dy):
    """Move every unit of one role by (dx, dy) nm; their heads still land on their pads."""
    for instance, unit in instances(generated):
        if unit.role == role:
            instance.transform(db.Trans(dx, dy))
    return generated


def shift_segments(generated, moves):
    """Move active units by their place in the row: moves maps a place to its (dx, dy) in nm."""
    for place, (instance, _) in enumerate(active(generated)):
        if place in moves:
            instance.transform(db.Trans(*moves[place]))
    return generated


def drop_dummy(generated, end, place):
    """Delete one dummy: place 0 is the outermost at that end of the row."""
    row = instances(generated)
    instance, unit = row[place] if end == 'left' else row[-1 - place]
    assert unit.role == 'D'
    instance.delete()
    return generated


def drop_labels(generated, keep=()):
    """Delete every label of the row but those named in keep."""
    for name in pdk.LAYERS:
        if name.endswith('.text'):
            shapes = generated.cell.shapes(pdk.layer(generated.layout, name))
            for shape in list(shapes.each()):
                if shape.text.string not in keep:
                    shapes.erase(shape)
    return generated
