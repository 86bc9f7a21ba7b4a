"""Hand figure of the encoder's VDD current from its switched capacitance: python -m hakmatchcells.analysis.encoder_power NETLIST"""
import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field

from ..blocks import encoder
from ..cells import cmos

SUPPLIES = ('vdd', 'vss')
SOURCES = ('clk', 'rst')     # driven by the bench's sources, as are the inputs
CLOCK_NODES = ('CKB', 'CKI')
PARTS = ('clock nodes', 'data nets', 'stack nodes')
SCALE = {'': 1, 'meg': 1e6, 'k': 1e3, 'm': 1e-3, 'u': 1e-6, 'n': 1e-9, 'p': 1e-12, 'f': 1e-15, 'a': 1e-18}


class PowerError(Exception):
    """An input that the hand figure can't use."""


@dataclass
class Device:
    """Capacitances of one device type, each the mean along a 0 to VDD swing."""
    gate_area: float           # intrinsic gate, F/m2
    overlap: float             # gate overlap and fringe on one side, F/m of width
    junction_area: float       # F/m2 of drain or source area
    junction_perimeter: float  # F/m of drain or source perimeter


# typ, 27 C, 1.2 V, from one operating-point run of the kit's PSP models at the encoder's two sizes
DEVICES = {
    'sg13_lv_nmos': Device(1.92e-3, 4.87e-10, 1.00e-3, 5.96e-12),
    'sg13_lv_pmos': Device(1.27e-3, 3.53e-10, 4.93e-4, 5.66e-11),
}

# nodes between series devices: each takes the level that its conducting devices join it to, and keeps
# its charge while they are all off
STACK = {
    'nand2': ('N1',),
    'nor2': ('P1',),
    'maj3': ('N1', 'N2', 'P1', 'P2'),
    'xor2': ('N1', 'P1', 'P2'),
    'dff': ('N1', 'P1'),
}


def majority(a, b, c):
    return int(a + b + c >= 2)


# each combinational cell's outputs and inner nets from its inputs
FUNCTIONS = {
    'inverter': lambda p: dict(Y=1 - p['A']),
    'nand2': lambda p: dict(Y=1 - (p['A'] & p['B'])),
    'nor2': lambda p: dict(Y=1 - (p['A'] | p['B'])),
    'maj3': lambda p: dict(Y=majority(p['A'], p['B'], p['C']), YB=1 - majority(p['A'], p['B'], p['C'])),
    'xor2': lambda p: dict(Y=p['A'] ^ p['B'], NR=1 - (p['A'] | p['B'])),
}
FLIP_FLOP_NETS = ('Q', 'QB', 'S1', 'M1', 'M2', 'M2B', 'CKB', 'CKI', 'CLRB')


def spice_number(text):
    match = re.fullmatch(r'([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[a-z]?)[a-z]*', text.lower())
    if not match:
        raise PowerError(f'{text!r} is not a number')
    return float(match.group(1)) * SCALE[match.group(2)]


def inner_nets(kind):
    """The nets of a cell that are not its pins or supplies, from its rows in the cell compiler."""
    spec = cmos.CELLS[kind]
    names = set()
    for row in ('nmos', 'pmos'):
        names |= {cmos.net_of(token) for token in spec[row].split() if token not in '.-'}
    return names - set(spec['inputs']) - set(spec['outputs']) - {'VDD', 'VSS'}


def check_cells(row):
    """Every inner net of every cell in the row has a function or is a stack node."""
    for kind in sorted({kind for _, kind, _ in row}):
        if kind not in cmos.CELLS:
            raise PowerError(f'{kind}: not one of our CMOS cells')
        known = set(STACK.get(kind, ()))
        if kind == 'dff':
            known |= set(FLIP_FLOP_NETS)
        elif kind in FUNCTIONS:
            known |= set(FUNCTIONS[kind]({pin: 0 for pin in cmos.CELLS[kind]['inputs']}))
        else:
            raise PowerError(f'{kind}: no logic function for the hand figure')
        if unknown := inner_nets(kind) - known:
            raise PowerError(f'{kind}: inner nets {", ".join(sorted(unknown))} have no function and are no stack node')


def inner(instance, net):
    return f'{instance}_{net}'.lower()


def rising(values):
    return sum(1 for before, after in zip(values, values[1:]) if after > before)


def combinational(word, row, inputs):
    """{net: value} of the inputs, supplies and every combinational net and inner net for one word."""
    state = {net.lower(): bit for net, bit in zip(inputs, word)}
    state.update(vdd=1, vss=0)
    pending = [gate for gate in row if gate[1] != 'dff']
    while pending:
        ready = [gate for gate in pending if all(net.lower() in state for pin, net in gate[2].items()
                                                 if pin in cmos.CELLS[gate[1]]['inputs'])]
        if not ready:
            raise PowerError(f'inputs of {", ".join(gate[0] for gate in pending)} are never driven')
        for instance, kind, nets in ready:
            found = FUNCTIONS[kind]({pin: state[net.lower()] for pin, net in nets.items()
                                     if pin in cmos.CELLS[kind]['inputs']})
            for pin, value in found.items():
                state[nets[pin].lower() if pin in nets else inner(instance, pin)] = value
        pending = [gate for gate in pending if gate not in ready]
    return state


def switches(instance, kind, nets):
    """(row, node, gate, node) of each device of a cell that touches a stack node, with global net names."""
    def name(net):
        return nets[net].lower() if net in nets else net.lower() if net in ('VDD', 'VSS') else inner(instance, net)

    stack = {inner(instance, node) for node in STACK.get(kind, ())}
    found = []
    for row in ('nmos', 'pmos'):
        strips, gates = cmos.parse(cmos.CELLS[kind][row])
        for c, gate in enumerate(gates):
            if gate:
                device = (row, name(strips[c]), name(cmos.net_of(gate)), name(strips[c + 1]))
                if {device[1], device[3]} & stack:
                    found.append(device)
    return stack, found


def settle(state, stack, devices, before):
    """Levels of the stack nodes: the level of the driven nets that conducting devices join each to, or its
    level before when none does."""
    conducting = []
    for row, first, gate, second in devices:
        if gate not in state:
            raise PowerError(f'the gate net {gate} of a stack has no level')
        if state[gate] == (1 if row == 'nmos' else 0):
            conducting.append((first, second))
    levels = {}
    for node in sorted(stack):
        reached, seen, queue = set(), {node}, [node]
        while queue:
            here = queue.pop()
            for a, b in conducting:
                for this, other in ((a, b), (b, a)):
                    if this == here and other not in seen:
                        seen.add(other)
                        if other in stack:
                            queue.append(other)
                        else:
                            reached.add(state[other])
        if len(reached) > 1:
            raise PowerError(f'{node} is joined to both levels')
        levels[node] = reached.pop() if reached else before.get(node, 0)
    return levels


def sequences(words, row, inputs):
    """{net: levels} at every change in the window, with nets in lower case and inner nets as instance_net.

    The window is the bench's: len(words) periods from the first rising CLK edge with RST low. It opens on the
    first word with the register cleared, and each word is followed by the edge that takes its D, so there
    are 2 len(words) states. The master nodes follow D; a stack node that no device drives keeps its level,
    and starts low."""
    if not words:
        raise PowerError('the record holds no words')
    check_cells(row)
    for number, word in enumerate(words):
        if len(word) != len(inputs) or any(bit not in (0, 1) for bit in word):
            raise PowerError(f'word {number} is {word!r}, not {len(inputs)} bits of 0 or 1')
    registers = [(instance, nets) for instance, kind, nets in row if kind == 'dff']
    stacks = [switches(instance, kind, nets) for instance, kind, nets in row if kind in STACK]
    values, levels = {}, {}
    output = {instance: 0 for instance, _ in registers}
    for number, word in enumerate(words):
        logic = combinational(word, row, inputs)
        for instance, nets in registers:
            if nets['D'].lower() not in logic:
                raise PowerError(f'{instance}: its D net {nets["D"]} is not driven by the logic')
        for edge in (False, True):
            if edge:
                output = {instance: logic[nets['D'].lower()] for instance, nets in registers}
            state = dict(logic)
            state.update({nets['Q'].lower(): output[instance] for instance, nets in registers})
            for instance, nets in registers:
                data = state[nets['D'].lower()]
                q = output[instance]
                state.update({inner(instance, 'QB'): 1 - q, inner(instance, 'S1'): 1 - q, inner(instance, 'M1'): data,
                              inner(instance, 'M2B'): data, inner(instance, 'M2'): 1 - data,
                              inner(instance, 'CLRB'): 1, nets['CLR'].lower(): 0})
            for stack, devices in stacks:
                levels.update(settle(state, stack, devices, levels))
            state.update(levels)
            for net, value in state.items():
                values.setdefault(net, []).append(value)
    return values


def transitions(words, row=None, inputs=None):
    """{net: rising transitions in the window} of every net that VDD charges; each clock node of a
    flip-flop rises once a period."""
    row = encoder.gates() if row is None else row
    inputs = encoder.INPUTS if inputs is None else inputs
    driven = {net.lower() for net in inputs} | set(SUPPLIES) | set(SOURCES)
    counts = {net: rising(found) for net, found in sequences(words, row, inputs).items() if net not in driven}
    for instance, kind, _ in row:
        if kind == 'dff':
            for node in CLOCK_NODES:
                counts[inner(instance, node)] = len(words)
    return counts


@dataclass
class Net:
    wiring: float = 0.0
    gates: float = 0.0
    junctions: float = 0.0     # drains and sources, with their side's gate overlap

    @property
    def total(self):
        return self.wiring + self.gates + self.junctions


def base(node):
    """A net's name without its extracted piece suffix, in lower case."""
    return node.split('__')[0].lower()


def logical_lines(path):
    with open(path) as text:
        lines = []
        for number, line in enumerate(text, 1):
            if line.startswith('+') and lines:
                lines[-1] = (lines[-1][0], lines[-1][1] + ' ' + line[1:])
            else:
                lines.append((number, line))
    return [(number, line.split()) for number, line in lines if line.strip() and not line.lstrip().startswith('*')]


def read_netlist(path, devices=None):
    """{net: Net} of an extracted netlist: wiring capacitors, and the gates, drains and sources on each net.

    A capacitor between two nets counts in full on each; one between two pieces of a net counts nowhere."""
    devices = DEVICES if devices is None else devices
    if not os.path.isfile(path):
        raise PowerError(f'{path}: no such netlist')
    nets = {}
    for number, fields in logical_lines(path):
        kind = fields[0][0].upper()
        if kind == 'C':
            if len(fields) != 4:
                raise PowerError(f'{path}:{number}: a capacitor line is not NAME NODE NODE VALUE: {" ".join(fields)}')
            try:
                value = spice_number(fields[3])
            except PowerError:
                raise PowerError(f'{path}:{number}: {fields[3]!r} is not a capacitance') from None
            if not math.isfinite(value) or value < 0:
                raise PowerError(f'{path}:{number}: {fields[3]!r} is not a capacitance')
            first, second = base(fields[1]), base(fields[2])
            if first != second:
                for net in (first, second):
                    nets.setdefault(net, Net()).wiring += value
        elif kind in 'XM':
            if len(fields) < 6:
                raise PowerError(f'{path}:{number}: a device line is too short: {" ".join(fields)}')
            model = fields[5].lower()
            if model not in devices:
                raise PowerError(f'{path}:{number}: {fields[5]} has no device capacitances; those known are '
                                 f'{", ".join(devices)}')
            device = devices[model]
            params = dict(item.split('=', 1) for item in fields[6:] if '=' in item)
            try:
                size = {name: spice_number(params[name]) for name in ('w', 'l', 'ad', 'pd', 'as', 'ps')}
            except KeyError as missing:
                raise PowerError(f'{path}:{number}: a device without {missing.args[0]}') from None
            except PowerError as error:
                raise PowerError(f'{path}:{number}: {error}') from None
            drain, gate, source = (base(node) for node in fields[1:4])
            nets.setdefault(gate, Net()).gates += device.gate_area * size['w'] * size['l'] \
                + 2 * device.overlap * size['w']
            for net, area, perimeter in ((drain, size['ad'], size['pd']), (source, size['as'], size['ps'])):
                nets.setdefault(net, Net()).junctions += device.junction_area * area \
                    + device.junction_perimeter * perimeter + device.overlap * size['w']
        elif kind in 'R.':
            continue
        else:
            raise PowerError(f'{path}:{number}: an element that the hand figure does not know: {" ".join(fields)}')
    if not nets:
        raise PowerError(f'{path}: no capacitor and no device')
    return nets


@dataclass
class Figure:
    vdd: float
    period: float
    words: int
    parts: dict = field(default_factory=dict)     # part -> Net of capacitance x rises, in F
    load: float = 0.0                              # F x rises on the outputs
    ceiling: float = 0.0                           # F x rises at the most that the logic allows

    def current(self, capacitance):
        return self.vdd * capacitance / (self.words * self.period)

    @property
    def total(self):
        return self.current(sum(net.total for net in self.parts.values()) + self.load)


def hand_figure(netlist, words, period, vdd, load=0.0, row=None, inputs=None, devices=None):
    """I = VDD sum C_n rising_n / T over every net that VDD charges."""
    row = encoder.gates() if row is None else row
    inputs = encoder.INPUTS if inputs is None else inputs
    if not period > 0 or not vdd > 0 or load < 0:
        raise PowerError(f'period {period} and VDD {vdd} must be positive, and load {load} not negative')
    counts = transitions(words, row, inputs)
    nets = read_netlist(netlist, devices)
    driven = {net.lower() for net in inputs} | set(SOURCES) | set(SUPPLIES)
    if missing := sorted(set(counts) - set(nets)):
        raise PowerError(f'{netlist}: nets of the logic absent from the netlist: {", ".join(missing)}')
    if unknown := sorted(set(nets) - set(counts) - driven):
        raise PowerError(f'{netlist}: nets that the logic does not know: {", ".join(unknown)}')

    clocks = {inner(instance, node) for instance, kind, _ in row if kind == 'dff' for node in CLOCK_NODES}
    stack = {inner(instance, node) for instance, kind, _ in row for node in STACK.get(kind, ())}
    figure = Figure(vdd, period, len(words))
    for net, count in counts.items():
        part = 'clock nodes' if net in clocks else 'stack nodes' if net in stack else 'data nets'
        total = figure.parts.setdefault(part, Net())
        total.wiring += nets[net].wiring * count
        total.gates += nets[net].gates * count
        total.junctions += nets[net].junctions * count
    outputs = [pins['Q'].lower() for _, kind, pins in row if kind == 'dff']
    figure.load = load * sum(counts[net] for net in outputs)
    # a data net changes at most once a period, so it rises at most every second period
    data = sum(nets[net].total for net in counts if net not in clocks) + load * len(outputs)
    figure.ceiling = len(words) * (sum(nets[net].total for net in clocks) + data / 2)
    return figure


def table(figure):
    """The figure by part and by kind of capacitance, in uA."""
    def cells(net):
        return tuple(f'{figure.current(c) * 1e6:.2f}' for c in (net.wiring, net.gates, net.junctions, net.total))

    rows = [('part', 'wiring', 'gates', 'drains and sources', 'total')]
    rows += [(part,) + cells(figure.parts.get(part, Net())) for part in PARTS]
    if figure.load:
        rows.append(('output loads', '', '', '', f'{figure.current(figure.load) * 1e6:.2f}'))
    together = Net(*(sum(getattr(net, name) for net in figure.parts.values())
                     for name in ('wiring', 'gates', 'junctions')))
    rows.append(('all',) + cells(together)[:3] + (f'{figure.total * 1e6:.2f}',))
    widths = [max(len(row[i]) for row in rows) for i in range(len(rows[0]))]
    lines = ['  '.join(cell.ljust(width) if i == 0 else cell.rjust(width)
                       for i, (cell, width) in enumerate(zip(row, widths))) for row in rows]
    lines.append(f'with every data net rising every second period: {figure.current(figure.ceiling) * 1e6:.2f}')
    lines.append(f'idd_hand_ua = {figure.total * 1e6:.2f}')
    return '\n'.join(lines)


def read_record(path):
    """Words of a record file, one a line as 0 and 1 from Q01 on."""
    if not os.path.isfile(path):
        raise PowerError(f'{path}: no such record')
    words = []
    with open(path) as text:
        for number, line in enumerate(text, 1):
            line = line.split('#')[0].strip()
            if not line:
                continue
            if not re.fullmatch(f'[01]{{{len(encoder.INPUTS)}}}', line):
                raise PowerError(f'{path}:{number}: {line!r} is not {len(encoder.INPUTS)} bits from Q01 on')
            words.append(tuple(int(bit) for bit in line))
    return words


def bench_record():
    """The encoder bench's record."""
    from .. import encoder as bench
    return [tuple(word) for word in bench.record()]


def main(argv=None):
    parser = argparse.ArgumentParser(prog='python -m hakmatchcells.analysis.encoder_power')
    parser.add_argument('netlist', help='the extracted encoder')
    parser.add_argument('--period', default='5n', help='clock period in s (default 5n)')
    parser.add_argument('--vdd', default='1.2', help='supply in V (default 1.2)')
    parser.add_argument('--load', default='0', help='capacitance on each of D3..D0 in F (default 0)')
    parser.add_argument('--record', help="a file of words, one a line (default: the bench's record)")
    args = parser.parse_args(argv)
    try:
        words = read_record(args.record) if args.record else bench_record()
        figure = hand_figure(args.netlist, words, spice_number(args.period), spice_number(args.vdd),
                             spice_number(args.load))
    except (PowerError, OSError) as error:
        print(f'ERROR encoder_power: {error}')
        return 2
    print(f'{figure.words} words at a period of {figure.period * 1e9:g} ns, VDD {figure.vdd:g} V, in uA')
    print(table(figure))
    return 0


if __name__ == '__main__':
    sys.exit(main())
