"""Netlist, xschem schematic and xschem symbol of a generated instance."""
import os
from dataclasses import dataclass, field

XSCHEM_VERSION = 'v {xschem version=3.4.7 file_version=1.2}'

# kit symbol, its pins in netlist order with their offsets in the symbol, and the line format
KIT_DEVICES = {
    'npn13G2': {
        'symbol': 'sg13g2_pr/npn13G2.sym',
        'pins': (('C', 20, -30), ('B', -20, 0), ('E', 20, 30), ('S', 20, 0)),
        'props': ('model=npn13G2', 'spiceprefix=X'),
        'spice': 'X{name} {pins} npn13G2 Nx={Nx}',
    },
    'sg13_lv_nmos': {
        'symbol': 'sg13g2_pr/sg13_lv_nmos.sym',
        'pins': (('D', 20, -30), ('G', -20, 0), ('S', 20, 30), ('B', 20, 0)),
        'props': ('model=sg13_lv_nmos', 'spiceprefix=X'),
        'spice': 'X{name} {pins} sg13_lv_nmos w={w} l={l} ng={ng} m={m}',
    },
    'sg13_lv_pmos': {
        'symbol': 'sg13g2_pr/sg13_lv_pmos.sym',
        'pins': (('D', 20, 30), ('G', -20, 0), ('S', 20, -30), ('B', 20, 0)),
        'props': ('model=sg13_lv_pmos', 'spiceprefix=X'),
        'spice': 'X{name} {pins} sg13_lv_pmos w={w} l={l} ng={ng} m={m}',
    },
    'rppd': {
        'symbol': 'sg13g2_pr/rppd.sym',
        'pins': (('P', 0, -30), ('M', 0, 30)),
        'props': ('model=rppd', 'spiceprefix=X', 'b=0', 'm=1'),
        'spice': 'X{name} {pins} {body} rppd w={w} l={l} m=1 b=0',
    },
}


@dataclass
class Device:
    name: str
    kind: str
    pins: dict
    params: dict = field(default_factory=dict)


def device_props(device):
    kind = KIT_DEVICES[device.kind]
    return ' '.join((f'name={device.name}',) + kind['props'] + tuple(f'{k}={v}' for k, v in device.params.items()))


def schematic_head(ports, note):
    """The opening lines of a generated schematic: the note and one pin for each port."""
    lines = [XSCHEM_VERSION, 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
    if note:
        lines.append(f'T {{{note}}} -200 -300 0 0 0.3 0.3 {{}}')
    for i, port in enumerate(ports):
        lines.append(f'C {{iopin.sym}} -200 {-200 + 40 * i} 0 0 {{name=p{i + 1} lab={port}}}')
    return lines


@dataclass
class Netlist:
    name: str
    ports: list
    devices: list
    note: str = ''

    def spice(self):
        lines = [f'* {self.name}']
        if self.note:
            lines.append(f'* {self.note}')
        lines.append(f'.subckt {self.name} {" ".join(self.ports)}')
        for device in self.devices:
            kind = KIT_DEVICES[device.kind]
            nets = ' '.join(device.pins[pin] for pin, _, _ in kind['pins'])
            lines.append(kind['spice'].format(name=device.name, pins=nets, **device.params))
        lines.append(f'.ends {self.name}')
        return '\n'.join(lines) + '\n'

    def schematic(self):
        """xschem schematic: devices on a grid, every pin joined by net labels."""
        lines = schematic_head(self.ports, self.note)
        per_row = 6
        for i, device in enumerate(self.devices):
            kind = KIT_DEVICES[device.kind]
            x, y = 200 * (i % per_row), 200 * (i // per_row)
            lines.append(f'C {{{kind["symbol"]}}} {x} {y} 0 0 {{{device_props(device)}}}')
            for pin, dx, dy in kind['pins']:
                flip = 1 if dx < 0 else 0
                lines.append(f'C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} '
                             f'{{name=l{device.name}_{pin} lab={device.pins[pin]}}}')
        return '\n'.join(lines) + '\n'

    def symbol(self, left, right):
        """xschem symbol: the ports in `left` on the left side, the rest on the right."""
        rows = max(len(left), len(right))
        height = 20 * rows + 20
        lines = [XSCHEM_VERSION, 'G {}',
                 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
                 'V {}', 'S {}', 'E {}',
                 f'P 4 5 -60 -10 60 -10 60 {height} -60 {height} -60 -10 {{}}']
        for side, names in ((-1, left), (1, right)):
            for i, port in enumerate(names):
                y = 10 + 20 * i
                x = 80 * side
                lines.append(f'L 7 {x} {y} {60 * side} {y} {{}}')
                lines.append(f'B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} '
                             f'{{name={port} dir=inout sim_pinnumber={self.ports.index(port) + 1}}}')
                anchor = 0 if side < 0 else 1
                lines.append(f'T {{{port}}} {55 * side} {y - 4} 0 {anchor} 0.2 0.2 {{}}')
        lines.append(f'T {{@symname}} 0 {height + 5} 0 0 0.2 0.2 {{hcenter=true}}')
        lines.append('T {@name} 0 -25 0 0 0.2 0.2 {hcenter=true}')
        return '\n'.join(lines) + '\n'


@dataclass
class Instance:
    """A subcircuit of our own in a block schematic, with the pins of its xschem symbol."""
    name: str
    symbol: str      # the symbol's path
    nets: dict       # pin -> net

    def pins(self):
        """(pin, x, y) of each pin box of the symbol, in netlist order."""
        found = []
        with open(self.symbol) as symbol:
            for line in symbol:
                if not line.startswith('B 5 '):
                    continue
                left, bottom, right, top = (float(value) for value in line.split()[2:6])
                props = dict(field.split('=', 1) for field in line.split('{', 1)[1].rstrip().rstrip('}').split()
                             if '=' in field)
                found.append((int(props['sim_pinnumber']), props['name'], (left + right) / 2, (bottom + top) / 2))
        if not found:
            raise ValueError(f'{self.symbol}: no pins')
        names = [name for _, name, _, _ in found]
        if sorted(names) != sorted(self.nets):
            raise ValueError(f'{self.name}: pins {sorted(self.nets)} do not match the symbol\'s {sorted(names)}')
        return [(name, x, y) for _, name, x, y in sorted(found)]


@dataclass
class Block:
    """A schematic of our own subcircuits and kit devices, joined by net labels, in one column."""
    name: str
    ports: list
    instances: list   # Instance or Device
    note: str = ''

    def schematic(self):
        lines = schematic_head(self.ports, self.note)
        y = -200
        for part in self.instances:
            if isinstance(part, Device):
                kind = KIT_DEVICES[part.kind]
                symbol, nets, pins, props = kind['symbol'], part.pins, kind['pins'], device_props(part)
            else:
                symbol, nets, pins = os.path.basename(part.symbol), part.nets, part.pins()
                props = f'name={part.name}'
            lines.append(f'C {{{symbol}}} 200 {y} 0 0 {{{props}}}')
            for pin, dx, dy in pins:
                flip = 0 if dx < 0 else 1
                lines.append(f'C {{lab_pin.sym}} {200 + dx:g} {y + dy:g} 0 {flip} '
                             f'{{name=l{part.name}_{pin} lab={nets[pin]}}}')
            y += int(max(dy for _, _, dy in pins)) + 100
        return '\n'.join(lines) + '\n'

    def symbol(self, left, right):
        return Netlist(self.name, self.ports, [], self.note).symbol(left, right)


@dataclass
class Generated:
    """What a generator returns: the layout cell, its views and its placed units."""
    layout: object
    cell: object
    symbol: str
    netlist: str
    schematic: str
    units: list
    ports: list
    pins: dict = field(default_factory=dict)   # pin name -> (x, y) in nm, for a row cell


def generated(layout, cell, netlist, left, right, units, schematic_dir=None):
    """The generator's result; the schematic and symbol are written where schematic_dir is given."""
    result = Generated(layout, cell, netlist.symbol(left, right), netlist.spice(), netlist.schematic(),
                       units, list(netlist.ports))
    if schematic_dir:
        write(schematic_dir, netlist.name, {'.sch': result.schematic, '.sym': result.symbol})
    return result


def hand_drawn(layout, cell, netlist, units):
    """The result for a cell whose schematic and symbol are hand-written in xschem/, so it has neither view."""
    return Generated(layout, cell, None, netlist.spice(), None, units, list(netlist.ports))


def write(directory, name, texts):
    """Write the views of one instance; texts maps a suffix to its text."""
    os.makedirs(directory, exist_ok=True)
    for suffix, text in texts.items():
        with open(os.path.join(directory, name + suffix), 'w') as out:
            out.write(text)
