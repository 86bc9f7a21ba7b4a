"""Reading a built layout: its matched arrays at any depth, their devices, and the nets that the pins reach."""
import os
from dataclasses import dataclass

import klayout.db as db

from .. import pdk


class CheckError(Exception):
    """The check could not run: a missing or unreadable input, or a layout it can't judge."""


# metal stack that carries the wiring, bottom up, with the via above each metal
STACK = [('Metal1', 'Via1'), ('Metal2', 'Via2'), ('Metal3', 'Via3'), ('Metal4', 'Via4'),
         ('Metal5', None)]

# kit PCells that the checks know, with the pin layer and order of their terminals
DEVICE_PINS = {
    'npn13G2': (('C', 'Metal1.pin', -1), ('B', 'Metal1.pin', 0), ('E', 'Metal2.pin', 0)),
    'nmos': (('S', 'Metal1.pin', 0), ('D', 'Metal1.pin', 1), ('G', 'GatPoly.pin', 0)),
    'rppd': (('M', 'Metal1.pin', 0), ('P', 'Metal1.pin', -1)),
}


@dataclass
class Device:
    kind: str
    x: int            # placed origin in the array's frame, nm
    y: int
    bbox: object      # db.Box of the placed device in the array's frame
    pins: dict        # terminal -> db.Point at the middle of its pin shape
    nets: dict        # terminal -> net name, '' where the net has no label


def read(path):
    if not os.path.isfile(path):
        raise CheckError(f'{path}: no such layout')
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f'{path}: not a readable layout ({str(error).splitlines()[0]})') from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f'{path}: {len(tops)} top cells; one is expected')
    return layout, tops[0]


# our CMOS cells place pmos and no matched primitive does, so a cell that places one is logic, not an array
CMOS_DEVICE = 'pmos'


def kind_of(cell):
    base = cell.name.split('$')[0]
    return base if base in DEVICE_PINS else None


def is_cmos(cell):
    return any(instance.cell.name.split('$')[0] == CMOS_DEVICE for instance in cell.each_inst())


def _netlist(layout, top):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for metal, via in STACK:
        layers[metal] = l2n.make_layer(pdk.layer(layout, metal), metal)
        l2n.connect(layers[metal])
        if metal + '.text' in pdk.LAYERS:
            text = l2n.make_text_layer(pdk.layer(layout, metal + '.text'), metal + '_text')
            l2n.connect(layers[metal], text)
        if via:
            layers[via] = l2n.make_layer(pdk.layer(layout, via), via)
            l2n.connect(layers[metal], layers[via])
    for (_, via), (upper, _) in zip(STACK, STACK[1:]):
        l2n.connect(layers[via], layers[upper])

    # gates reach Metal1 through Cont. Activ stays out because it would join source and drain,
    # and PolyRes is cut out of GatPoly so that a resistor body never joins its ends.
    poly = l2n.make_layer(pdk.layer(layout, 'GatPoly'), 'GatPoly_drawn')
    layers['GatPoly'] = poly - l2n.make_layer(pdk.layer(layout, 'PolyRes'), 'PolyRes')
    l2n.register(layers['GatPoly'], 'GatPoly')
    layers['Cont'] = l2n.make_layer(pdk.layer(layout, 'Cont'), 'Cont')
    l2n.connect(layers['GatPoly'])
    l2n.connect(layers['Cont'])
    l2n.connect(layers['GatPoly'], layers['Cont'])
    l2n.connect(layers['Cont'], layers['Metal1'])
    l2n.extract_netlist()
    return l2n, layers


class Nets:
    """The connectivity of the metal stack below one cell, with the net names that its labels give."""

    def __init__(self, layout, top):
        self.l2n, self.layers = _netlist(layout, top)

    def name_at(self, metal, point):
        net = self.l2n.probe_net(self.layers[metal], point)
        return net.expanded_name() if net is not None and net.name else ''


@dataclass
class Array:
    """A matched array: a cell that places kit devices itself, at one of its places in the layout."""
    path: str         # top cell, then each placement down to the array as CELL@X,Y (um)
    cell: object
    devices: list     # in the array's own frame, with the nets that its own labels give
    nets: object      # Nets of the array's cell


def _placements(instance):
    """Each placement of an instance, a plain one or each member of an instance array."""
    return list(instance.cell_inst.each_cplx_trans())


def devices(layout, cell, nets=None):
    """Every known kit device that the cell places itself, in its own frame, with the nets of its pins."""
    nets = nets or Nets(layout, cell)
    found = []
    for instance in cell.each_inst():
        device_cell = instance.cell
        kind = kind_of(device_cell)
        if kind is None:
            continue
        for trans in _placements(instance):
            pins, names = {}, {}
            for terminal, pin_layer, index in DEVICE_PINS[kind]:
                boxes = sorted((shape.bbox() for shape in device_cell.shapes(pdk.layer(layout, pin_layer)).each()),
                               key=lambda box: (box.bottom, box.left))
                if not boxes:
                    raise CheckError(f'{device_cell.name} has no {pin_layer} shape for its {terminal} pin')
                point = trans * boxes[index].center()
                pins[terminal] = point
                names[terminal] = nets.name_at(pin_layer.split('.')[0], point)
            found.append(Device(kind, trans.disp.x, trans.disp.y, device_cell.bbox().transformed(trans),
                                pins, names))
    return found


def arrays(layout, top):
    """Every matched array at any depth below the top cell, once for each place where it sits.

    Each array is read on its own cell, so its devices, roles and ring are those that the array's
    own shapes and labels give; a cell placed twice is read once and reported at both places. A
    CMOS cell (one that places a pmos) is not an array."""
    read_cells = {}
    found = []

    def visit(cell, path):
        if cell.cell_index() not in read_cells:
            if any(kind_of(instance.cell) for instance in cell.each_inst()) and not is_cmos(cell):
                nets = Nets(layout, cell)
                read_cells[cell.cell_index()] = (devices(layout, cell, nets), nets)
            else:
                read_cells[cell.cell_index()] = None
        if read_cells[cell.cell_index()]:
            placed, nets = read_cells[cell.cell_index()]
            found.append(Array(path, cell, placed, nets))
        for instance in cell.each_inst():
            child = instance.cell
            if kind_of(child):
                continue
            for trans in _placements(instance):
                visit(child, f'{path}/{child.name}@{trans.disp.x / 1000:g},{trans.disp.y / 1000:g}')

    visit(top, top.name)
    if not found:
        raise CheckError(f'{top.name}: no matched array (no cell at any depth places a kit device '
                         f'of the kinds {", ".join(DEVICE_PINS)} without a {CMOS_DEVICE})')
    return found
