"""Clock-to-Q, setup, hold and clear-to-Q of a D flip-flop: python -m hakmatchcells.analysis.dff_timing NETLIST SUBCKT"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass

CORNERS = {'typ': ('mos_tt', 27), 'slow_cold': ('mos_ss', -40), 'fast_hot': ('mos_ff', 125)}
PORTS = ('D', 'CLK', 'CLR', 'Q', 'VDD', 'VSS')
EDGES = ('rise', 'fall')
VDD = 1.2
SETTLED = 0.1 * VDD        # Q within this of a rail counts as that value
GROWTH = 1.1               # clock-to-Q may grow by 10% over its long-setup value
STEPS = 10
SETUP_BRACKET = (-100e-12, 400e-12)
HOLD_BRACKET = (-200e-12, 300e-12)

# BENCH
TRANSITION = 50e-12        # 0 to 100% of every D, CLK and CLR edge
CLEAR_END = 0.3e-9         # CLR falls here, at 50%
FIRST_EDGE = 0.5e-9        # CLK rises here, at 50%, and takes the old value
CLOCK_FALLS = 2.0e-9
MEASURED_EDGE = 4.0e-9
LONG_SETUP = 1.5e-9        # D settles 0.5 ns after CLK falls
STOP = 5.5e-9
CLEAR_EDGE = 3.0e-9        # CLR rises here while CLK is low and Q is high
LOAD = 5e-15               # on Q, with one inverter of the sketch's sizes
STEP = 5e-12
MEASURE_ERROR = re.compile(r'\s*error:\s*measure\b', re.I)


class TimingError(Exception):
    """An input that the bench can't use, or a simulation that failed."""


@dataclass(frozen=True)
class Case:
    edge: str                  # D rising (rise) or falling (fall), or CLR rising (clear)
    setup: float = LONG_SETUP  # s from D to CLK, both at 50%
    hold: float = None         # s from CLK to D taking the old value again, or never


@dataclass(frozen=True)
class Result:
    delay: float     # s from CLK (or CLR) to Q at 50%, or None where Q did not cross
    captured: bool   # Q ended at the new value


@dataclass
class Edge:
    edge: str
    clock_to_q: float
    setup: float
    hold: float


# NETLIST
def subckt_ports(path, subckt):
    if not os.path.isfile(path):
        raise TimingError(f'{path}: no such netlist')
    with open(path) as netlist:
        text = re.sub(r'\n\+', ' ', netlist.read())
    found = re.findall(rf'^\s*\.subckt\s+{re.escape(subckt)}\s+([^\n]*)$', text, re.I | re.M)
    if len(found) != 1:
        raise TimingError(f'{path}: {len(found)} subcircuits named {subckt}; one is expected')
    ports = [port for port in found[0].split() if '=' not in port]
    if sorted(port.upper() for port in ports) != sorted(PORTS):
        raise TimingError(f'{path}: {subckt} has ports {" ".join(ports)}; a flip-flop has {" ".join(PORTS)}')
    return ports


# DECK
def edge_points(low, high, at):
    """PWL points from low to high around the 50% time at."""
    return [(at - TRANSITION / 2, low), (at + TRANSITION / 2, high)]


def waveform(points, first):
    pairs = ' '.join(f'{t * 1e12:.4f}p {v:g}' for t, v in [(0, first)] + points)
    return f'PWL({pairs})'


def stimulus(case):
    """(D, CLK, CLR) sources of one case."""
    clock = [*edge_points(0, VDD, FIRST_EDGE), *edge_points(VDD, 0, CLOCK_FALLS),
             *edge_points(0, VDD, MEASURED_EDGE)]
    clear = edge_points(VDD, 0, CLEAR_END)
    if case.edge == 'clear':
        return waveform([], VDD), waveform(clock[:4], 0), waveform(clear + edge_points(0, VDD, CLEAR_EDGE), VDD)
    if case.edge not in EDGES:
        raise TimingError(f'{case.edge}: not an edge of {", ".join(EDGES)} or clear')
    old, new = (0, VDD) if case.edge == 'rise' else (VDD, 0)
    if case.setup > LONG_SETUP or MEASURED_EDGE - case.setup + TRANSITION > STOP:
        raise TimingError(f'setup {case.setup * 1e12:g} ps lies outside the bench')
    data = edge_points(old, new, MEASURED_EDGE - case.setup)
    if case.hold is not None:
        if case.setup + case.hold < TRANSITION or MEASURED_EDGE + case.hold + TRANSITION > STOP:
            raise TimingError(f'hold {case.hold * 1e12:g} ps lies outside the bench')
        data += edge_points(new, old, MEASURED_EDGE + case.hold)
    return waveform(data, old), waveform(clock, 0), waveform(clear, VDD)


def deck(case, netlist, subckt, ports, corner):
    library, temp = CORNERS[corner]
    data, clock, clear = stimulus(case)
    nets = ' '.join('0' if port.upper() == 'VSS' else port.lower() for port in ports)
    hold = 'none' if case.hold is None else f'{case.hold * 1e12:.4f} ps'
    if case.edge == 'clear':
        start, trigger, direction = CLEAR_EDGE, 'clr', 'fall'
    else:
        start, trigger, direction = MEASURED_EDGE, 'clk', case.edge
    return '\n'.join([
        f'dff timing, {case.edge}, setup {case.setup * 1e12:.4f} ps, hold {hold}, {corner}',
        f'.lib cornerMOSlv.lib {library}',
        f'.temp {temp}',
        f'.include {os.path.abspath(netlist)}',
        f'XDUT {nets} {subckt}',
        '',
        '* LOAD',
        'XLOADN load q 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1',
        'XLOADP load q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1',
        f'CLOAD q 0 {LOAD:g}',
        '',
        '* STIMULUS, ideal sources',
        f'VDD vdd 0 {VDD:g}',
        f'VD d 0 {data}',
        f'VCLK clk 0 {clock}',
        f'VCLR clr 0 {clear}',
        '',
        '.control',
        'set num_threads=1',
        f'tran {STEP * 1e12:g}p {STOP * 1e12:g}p',
        f'meas tran tedge when v({trigger})={VDD / 2:g} rise=1 td={(start - TRANSITION) * 1e12:g}p',
        f'meas tran tq when v(q)={VDD / 2:g} {direction}=1 td={(start - TRANSITION / 2) * 1e12:g}p',
        f'meas tran qstart find v(q) at={(start - TRANSITION) * 1e12:g}p',
        f'meas tran qend find v(q) at={(STOP - 0.1e-9) * 1e12:g}p',
        '.endc',
        '.end',
    ]) + '\n'


# SIMULATION
def read_measures(log):
    """{name: value} of the measures in an ngspice log; an error other than a failed measure fails."""
    if not os.path.isfile(log):
        raise TimingError(f'{log}: no log')
    with open(log) as text:
        lines = text.read().splitlines()
    errors = [line.strip() for line in lines if re.match(r'\s*error', line, re.I) and not MEASURE_ERROR.match(line)]
    if errors:
        raise TimingError(f'{log}: {errors[0]}')
    found = {}
    for line in lines:
        match = re.fullmatch(r'\s*(tedge|tq|qstart|qend)\s*=\s*(\S+)\s*', line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise TimingError(f'{log}: {line.strip()} is not a number') from None
    return found


def judge(case, measures, log):
    """The case's Result from its measures; Q must start at the old value, and a missing clock edge fails."""
    for name in ('tedge', 'qstart', 'qend'):
        if name not in measures:
            raise TimingError(f'{log}: no {name} measured')
    old, new = (VDD, 0) if case.edge in ('fall', 'clear') else (0, VDD)
    if abs(measures['qstart'] - old) > SETTLED:
        raise TimingError(f'{log}: Q is {measures["qstart"]:.3f} V before the edge, not {old:g} V')
    captured = abs(measures['qend'] - new) <= SETTLED
    if captured and 'tq' not in measures:
        raise TimingError(f'{log}: Q ends at {new:g} V with no crossing measured')
    delay = measures['tq'] - measures['tedge'] if 'tq' in measures else None
    return Result(delay, captured)


class Bench:
    """Runs one case at a time with ngspice in the run folder, beside the kit's .spiceinit."""

    def __init__(self, netlist, subckt, corner, folder, kit, ngspice='ngspice'):
        if corner not in CORNERS:
            raise TimingError(f'{corner}: not a corner of {", ".join(CORNERS)}')
        self.ports = subckt_ports(netlist, subckt)
        self.netlist, self.subckt, self.corner, self.folder = netlist, subckt, corner, folder
        self.ngspice = shutil.which(ngspice)
        if not self.ngspice:
            raise TimingError(f'{ngspice}: not installed')
        spiceinit = os.path.join(kit, 'libs.tech', 'ngspice', '.spiceinit')
        if not os.path.isfile(spiceinit):
            raise TimingError(f'{spiceinit}: no such file')
        os.makedirs(folder, exist_ok=True)
        with open(spiceinit) as source, open(os.path.join(folder, '.spiceinit'), 'w') as target:
            target.write(source.read() + '\nset num_threads=1\n')
        self.count = 0

    def __call__(self, case, name):
        self.count += 1
        deck_name = f'{self.count:03d}_{name}.sp'
        with open(os.path.join(self.folder, deck_name), 'w') as target:
            target.write(deck(case, self.netlist, self.subckt, self.ports, self.corner))
        log = os.path.join(self.folder, deck_name.replace('.sp', '.log'))
        environment = dict(os.environ, PDK='ihp-sg13g2', OMP_NUM_THREADS='1')
        with open(log, 'w') as output:
            status = subprocess.run([self.ngspice, '-b', deck_name], cwd=self.folder, stdout=output,
                                    stderr=subprocess.STDOUT, env=environment).returncode
        if status:
            raise TimingError(f'{log}: ngspice exited with {status}')
        return judge(case, read_measures(log), log)


# CHARACTERISATION
def bisect(passes, low, high, steps=STEPS):
    """The least value that passes, to (high - low) / 2**steps; it must fail at low and pass at high."""
    if not passes(high):
        raise TimingError(f'fails at the bracket end {high * 1e12:g} ps, so the limit lies above the bracket')
    if passes(low):
        raise TimingError(f'passes at the bracket end {low * 1e12:g} ps, so the limit lies below the bracket')
    for _ in range(steps):
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return high


def edge_timing(measure, edge, steps=STEPS):
    reference = measure(Case(edge), f'{edge}_reference')
    if not reference.captured:
        raise TimingError(f'D {edge}: Q does not take the new value even with {LONG_SETUP * 1e9:g} ns of setup')
    limit = reference.delay * GROWTH

    def passes(case, name):
        result = measure(case, name)
        return result.captured and result.delay <= limit

    setup = bisect(lambda value: passes(Case(edge, setup=value), f'{edge}_setup'), *SETUP_BRACKET, steps)
    hold = bisect(lambda value: passes(Case(edge, hold=value), f'{edge}_hold'), *HOLD_BRACKET, steps)
    return Edge(edge, reference.delay, setup, hold)


def clear_to_q(measure):
    result = measure(Case('clear'), 'clear')
    if not result.captured:
        raise TimingError('Q does not fall when CLR rises')
    return result.delay


def worst(edges, field):
    """The edge with the greatest value of the field."""
    return max(edges, key=lambda edge: getattr(edge, field))


def characterise(measure, steps=STEPS):
    edges = [edge_timing(measure, edge, steps) for edge in EDGES]
    return edges, clear_to_q(measure)


def report(edges, clear, netlist, subckt, corner, seconds, runs):
    library, temp = CORNERS[corner]
    names = {'rise': 'D rising', 'fall': 'D falling'}
    lines = [f'{subckt} in {netlist} at {corner} ({library}, {temp} C, {VDD:g} V), '
             f'{LOAD * 1e15:g} fF and one inverter on Q',
             '',
             '| edge | clock to Q | setup | hold |',
             '| --- | --- | --- | --- |']
    for edge in edges:
        lines.append(f'| {names[edge.edge]} | {edge.clock_to_q * 1e12:.1f} ps | {edge.setup * 1e12:.1f} ps '
                     f'| {edge.hold * 1e12:.1f} ps |')
    lines.append('')
    for field in ('clock_to_q', 'setup', 'hold'):
        edge = worst(edges, field)
        lines.append(f'{field} = {getattr(edge, field) * 1e12:.1f} ps ({names[edge.edge]})')
    lines.append(f'clear_to_q = {clear * 1e12:.1f} ps')
    lines.append(f'{runs} ngspice runs in {seconds:.0f} s')
    return '\n'.join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog='python -m hakmatchcells.analysis.dff_timing')
    parser.add_argument('netlist', help='a netlist file that holds the flip-flop')
    parser.add_argument('subckt', help=f'its subcircuit, with ports {" ".join(PORTS)} in any order')
    parser.add_argument('--corner', choices=list(CORNERS), required=True)
    parser.add_argument('--out', required=True, help='run folder for the decks and their logs')
    parser.add_argument('--kit', default=os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2'))
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        bench = Bench(args.netlist, args.subckt, args.corner, args.out, args.kit)
        edges, clear = characterise(bench)
    except (TimingError, OSError) as error:
        print(f'ERROR dff_timing: {error}')
        return 2
    text = report(edges, clear, args.netlist, args.subckt, args.corner, time.monotonic() - start, bench.count)
    with open(os.path.join(args.out, 'timing.txt'), 'w') as target:
        target.write(text + '\n')
    print(text)
    return 0


if __name__ == '__main__':
    sys.exit(main())
