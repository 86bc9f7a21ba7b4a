#!/usr/bin/env python3
"""Drive the extracted CMOS row cells through every input combination in ngspice and judge their outputs."""
import argparse
import concurrent.futures
import os
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

# CORNERS
# the library sections and temperatures that signoff writes into its run decks
CORNERS = {
    'typ': ('tt, 1.2 V, 27 C', 'mos_tt', 'res_typ', 'cap_typ', 27),
    'slow_cold': ('ss, 1.2 V, -40 C, res wcs, cap wcs', 'mos_ss', 'res_wcs', 'cap_wcs', -40),
    'fast_hot': ('ff, 1.2 V, 125 C, res bcs, cap bcs', 'mos_ff', 'res_bcs', 'cap_bcs', 125),
}
VDD = 1.2
LOW, HIGH = 0.12, 1.08          # a settled output lies beyond these
LOAD = 10e-15                   # on each output
RAMP = 50e-12                   # input edges
HOLD = 2e-9                     # each input combination
STEP = 5e-12
SETTLE = 0.2e-9                 # a sample lies this long before the next change

# FUNCTIONS
CELLS = {
    'inverter': (['A'], lambda a: 1 - a),
    'nand2': (['A', 'B'], lambda a, b: 1 - (a & b)),
    'nor2': (['A', 'B'], lambda a, b: 1 - (a | b)),
    'maj3': (['A', 'B', 'C'], lambda a, b, c: int(a + b + c >= 2)),
    'xor2': (['A', 'B'], lambda a, b: a ^ b),
}

# DFF STIMULUS
# CLK rises at 2.5 ns and every 5 ns after (200 MHz). Each event is (time in s, input, level):
# clear at the start, capture of a 1, hold of it while D falls with CLK high and pulses with CLK
# low, capture of a 0, clear with CLK high and with CLK low, and capture after each clear
PERIOD = 5e-9
DFF_END = 35e-9
DFF_EVENTS = [
    (0.0, 'CLR', 1), (0.0, 'D', 0),
    (4.0e-9, 'CLR', 0),
    (5.5e-9, 'D', 1),
    (8.5e-9, 'D', 0),
    (10.5e-9, 'D', 1), (11.5e-9, 'D', 0),
    (13.5e-9, 'D', 1),
    (19.0e-9, 'CLR', 1), (19.5e-9, 'CLR', 0),
    (26.0e-9, 'CLR', 1), (26.5e-9, 'CLR', 0), (26.6e-9, 'D', 1),
    (28.5e-9, 'D', 0),
]


class CheckError(Exception):
    pass


def gray(count):
    """Input vectors in Gray order, back to the first, so that one input changes at each step."""
    codes = [i ^ (i >> 1) for i in range(2 ** count)]
    return [tuple((code >> (count - 1 - k)) & 1 for k in range(count)) for code in codes + codes[:1]]


def combinational_events(inputs):
    """(time, input, level) of each change, and the end of the run."""
    vectors = gray(len(inputs))
    events = [(0.0, name, level) for name, level in zip(inputs, vectors[0])]
    for i, (before, after) in enumerate(zip(vectors, vectors[1:])):
        for name, old, new in zip(inputs, before, after):
            if old != new:
                events.append(((i + 1) * HOLD, name, new))
    return events, len(vectors) * HOLD


def clock_edges(end):
    """Rising CLK times up to end."""
    edges, t = [], PERIOD / 2
    while t < end:
        edges.append(t)
        t += PERIOD
    return edges


def dff_events():
    events = list(DFF_EVENTS)
    for t in clock_edges(DFF_END):
        events.append((t, 'CLK', 1))
        events.append((t + PERIOD / 2, 'CLK', 0))
    events.append((0.0, 'CLK', 0))
    return sorted(e for e in events if e[0] < DFF_END), DFF_END


def levels_at(events, t):
    """Input levels after every event before t."""
    found = {}
    for time, name, level in sorted(events):
        if time <= t:
            found[name] = level
    return found


def expected_dff(events):
    """(time, Q) after each event that changes the ideal Q: capture on a rising CLK, clear while CLR is high."""
    q, changes, state = None, [], {}
    for time, name, level in sorted(events, key=lambda e: (e[0], e[1] != 'CLR')):
        rising = name == 'CLK' and level == 1 and state.get('CLK') == 0
        state[name] = level
        new = q
        if state.get('CLR') == 1:
            new = 0
        elif rising:
            new = state['D']
        if new != q:
            changes.append((time, name, new))
            q = new
    return changes


def pwl(events, name, end):
    """An ngspice PWL source text for one input."""
    points, level = [], None
    for time, input_name, new in sorted(events):
        if input_name != name:
            continue
        if level is None:
            points.append((0.0, new))
        elif new != level:
            points += [(time, level), (time + RAMP, new)]
        level = new
    points.append((end, level))
    return ' '.join(f'{t:.4g} {v * VDD:g}' for t, v in points)


def deck(cell, inputs, outputs, events, end, corner, netlist):
    title, mos, res, cap, temperature = CORNERS[corner]
    models = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2', 'libs.tech', 'ngspice', 'models')
    lines = [f'* {cell}: every input combination at {title}']
    for library, section in (('cornerMOSlv', mos), ('cornerRES', res), ('cornerCAP', cap)):
        lines.append(f'.lib {models}/{library}.lib {section}')
    lines += [f'.temp {temperature}', f'.include {netlist}', '',
              '* STIMULUS', f'VDD VDD 0 {VDD}', 'VSS VSS 0 0']
    for name in inputs:
        lines.append(f'V{name} {name} 0 PWL({pwl(events, name, end)})')
    for name in outputs:
        lines.append(f'C{name} {name} 0 {LOAD:g}')
    lines.append(f'X1 {" ".join(inputs + outputs)} VDD VSS {cell}')
    signals = ' '.join(f'v({name})' for name in inputs + outputs)
    lines += ['', '.control', 'set num_threads=1', 'set wr_singlescale', 'set wr_vecnames',
              f'tran {STEP:g} {end:g}', f'wrdata {cell}_{corner}.txt {signals} i(VDD)', 'quit', '.endc', '.end']
    return '\n'.join(lines) + '\n'


def read_waves(path):
    """Columns of a wrdata file with a single time scale, by name."""
    try:
        with open(path) as data:
            names = data.readline().lower().split()
            rows = [[float(value) for value in line.split()] for line in data if line.strip()]
    except (OSError, ValueError) as error:
        raise CheckError(f'{path}: {error}') from None
    if not names or names[0] != 'time' or not rows or any(len(row) != len(names) for row in rows):
        raise CheckError(f'{path}: no waveform table')
    return {name: [row[k] for row in rows] for k, name in enumerate(names)}


def value_at(times, values, t):
    """Linear interpolation; t must lie within the run."""
    if not times or t < times[0] or t > times[-1]:
        raise CheckError(f'{t:.3g} s lies outside the waveform')
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= t:
            low = middle
        else:
            high = middle
    t0, t1 = times[low], times[high]
    if t1 == t0:
        return values[low]
    return values[low] + (values[high] - values[low]) * (t - t0) / (t1 - t0)


def crossing(times, values, start, stop, rising):
    """First time in (start, stop] at which the signal crosses VDD / 2 in the given direction, or None."""
    half = VDD / 2
    for k in range(1, len(times)):
        if times[k] <= start:
            continue
        if times[k - 1] > stop:
            break
        a, b = values[k - 1], values[k]
        if (a < half <= b) if rising else (a > half >= b):
            return times[k - 1] + (half - a) * (times[k] - times[k - 1]) / (b - a)
    return None


def judge(waves, output, samples, changes, end):
    """Misses and delays of one output.

    samples holds (time, expected level) and changes holds (time of the cause, cause, new level);
    a delay runs from the cause's input at VDD / 2 to the output at VDD / 2, before the next change."""
    times, values = waves['time'], waves[f'v({output.lower()})']
    misses = []
    for t, level in samples:
        v = value_at(times, values, t)
        if (level and v < HIGH) or (not level and v > LOW):
            misses.append(f'{output} is {v:.3f} V at {t * 1e9:.2f} ns, expected {level}')
    delays = []
    starts = [t for t, _, _ in changes] + [end]
    for (t, cause, level), stop in zip(changes, starts[1:]):
        middle = t + RAMP / 2
        found = crossing(times, values, t, stop, bool(level))
        if found is None:
            misses.append(f'{output} does not go to {level} after {cause} at {t * 1e9:.2f} ns')
            continue
        delays.append((found - middle, cause, 'rise' if level else 'fall', t))
    return misses, delays


def plan(cell):
    """Inputs, outputs, events, end, samples and output changes of one cell's run."""
    if cell == 'dff':
        inputs, outputs = ['D', 'CLK', 'CLR'], ['Q']
        events, end = dff_events()
        changes = expected_dff(events)
        times = sorted({t for t, _, _ in events if t > 0} | {end})
        samples = []
        for t in times:
            before = [c for c in changes if c[0] < t - SETTLE]
            if before:
                samples.append((t - SETTLE, before[-1][2]))
        return inputs, outputs, events, end, samples, changes[1:]
    inputs, function = CELLS[cell]
    events, end = combinational_events(inputs)
    samples, changes, previous = [], [], None
    step_times = sorted({t for t, _, _ in events}) + [end]
    for t, following in zip(step_times, step_times[1:]):
        state = levels_at(events, t)
        level = function(*(state[name] for name in inputs))
        samples.append((following - SETTLE, level))
        if previous is not None and level != previous:
            cause = [name for time, name, _ in events if time == t][0]
            changes.append((t, cause, level))
        previous = level
    return inputs, ['Y'], events, end, samples, changes


def run(cell, corner, folder, netlist):
    inputs, outputs, events, end, samples, changes = plan(cell)
    path = os.path.join(folder, f'{cell}_{corner}.spice')
    with open(path, 'w') as out:
        out.write(deck(cell, inputs, outputs, events, end, corner, netlist))
    result = subprocess.run(['ngspice', '-b', os.path.basename(path)], cwd=folder, capture_output=True, text=True)
    if result.returncode:
        raise CheckError(f'{cell} at {corner}: ngspice failed: {result.stderr.strip()[-300:]}')
    waves = read_waves(os.path.join(folder, f'{cell}_{corner}.txt'))
    misses, delays = judge(waves, outputs[0], samples, changes, end)
    return cell, corner, misses, delays, -mean(waves['time'], waves['i(vdd)'])


def mean(times, values):
    """Time average by the trapezoid rule, over steps of any length."""
    if len(times) < 2 or times[-1] <= times[0]:
        raise CheckError('no time span to average over')
    area = sum((t1 - t0) * (v0 + v1) / 2 for t0, t1, v0, v1 in zip(times, times[1:], values, values[1:]))
    return area / (times[-1] - times[0])


def worst(delays):
    """The longest delay and its cause, or None."""
    return max(delays, key=lambda d: d[0]) if delays else None


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument('--corner', nargs='+', default=['typ'], choices=list(CORNERS))
    parser.add_argument('--cells', nargs='+', default=list(CELLS) + ['dff'])
    parser.add_argument('--extracted', default=os.path.join(ROOT, 'build', 'extracted'))
    parser.add_argument('--out', required=True)
    parser.add_argument('-j', type=int, default=1)
    args = parser.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)
    init = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2', 'libs.tech', 'ngspice', '.spiceinit')
    shutil.copy(init, os.path.join(args.out, '.spiceinit'))
    jobs = []
    for cell in args.cells:
        if cell not in CELLS and cell != 'dff':
            parser.error(f'no cell {cell}')
        netlist = os.path.abspath(os.path.join(args.extracted, f'{cell}.spice'))
        if not os.path.exists(netlist):
            parser.error(f'{netlist} is missing; run signoff extract first')
        jobs += [(cell, corner, args.out, netlist) for corner in args.corner]
    failed = False
    print('| cell | corner | result | worst delay (ps) | cause | mean supply current (uA) |')
    print('| --- | --- | --- | --- | --- | --- |')
    with concurrent.futures.ThreadPoolExecutor(args.j) as pool:
        for cell, corner, misses, delays, current in pool.map(lambda job: run(*job), jobs):
            longest = worst(delays)
            failed |= bool(misses) or longest is None
            verdict = 'pass' if not misses else f'FAIL: {"; ".join(misses[:3])}'
            delay = f'{longest[0] * 1e12:.0f}' if longest else '-'
            cause = f'{longest[1]} to {longest[2]} at {longest[3] * 1e9:.2f} ns' if longest else '-'
            print(f'| {cell} | {corner} | {verdict} | {delay} | {cause} | {current * 1e6:.2f} |')
    return 1 if failed else 0


if __name__ == '__main__':
    sys.exit(main())
