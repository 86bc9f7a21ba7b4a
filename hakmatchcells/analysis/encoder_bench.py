"""Errors and supply current of the encoder bench from its waveforms: python -m hakmatchcells.analysis.encoder_bench [FOLDER] [--rate MHZ], or --against FIRST SECOND"""
import argparse
import math
import os
import sys

from .. import encoder

LOW = 0.3                # V; an output at or below is 0
HIGH = 0.9               # V; an output at or above is 1
# D3..D0 are read 100 ps before CLK crosses half its swing. The register's outputs only move after an
# edge, so a strobe just before the next edge reads them after nearly a whole period, and the 100 ps
# keep it clear of the clock's 50 ps ramp and of any feedthrough from CLK onto D as the edge begins
STROBE = 100e-12


class BenchError(Exception):
    """A waveform file that the post script can't use."""


def read_waveform(path):
    """{trace: [values]} of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise BenchError(f'{path}: no such waveform file')
    with open(path) as text:
        lines = [line.split() for line in text if line.strip()]
    if len(lines) < 3:
        raise BenchError(f'{path}: no waveform')
    names = [name.lower() for name in lines[0]]
    needed = ['time'] + encoder.TRACES
    if missing := [name for name in needed if name not in names]:
        raise BenchError(f'{path}: no trace {", ".join(missing)} among {" ".join(lines[0])}')
    columns = [[] for _ in names]
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(names):
            raise BenchError(f'{path}: line {number} has {len(fields)} fields, not {len(names)}')
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f'{path}: line {number} is not numbers: {" ".join(fields)}') from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f'{path}: line {number} holds a value that is not finite')
        for column, value in zip(columns, values):
            column.append(value)
    times = columns[names.index('time')]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise BenchError(f'{path}: time runs backwards')
    return {name: columns[names.index(name)] for name in needed}


def crossing(times, values, i, level):
    """Time at which the segment from point i to i + 1 crosses level."""
    share = (level - values[i]) / (values[i + 1] - values[i])
    return times[i] + share * (times[i + 1] - times[i])


def rising_edges(times, clock):
    """Times at which CLK rises through half its swing."""
    level = (min(clock) + max(clock)) / 2
    return [crossing(times, clock, i, level) for i in range(len(clock) - 1) if clock[i] < level <= clock[i + 1]]


def value_at(times, values, at):
    """The trace at time at, linear between points."""
    if not times[0] <= at <= times[-1]:
        raise BenchError(f'strobe at {at:.4g} s lies outside the waveform')
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= at:
            low = middle
        else:
            high = middle
    if times[high] == times[low]:
        return values[high]
    return values[low] + (values[high] - values[low]) * (at - times[low]) / (times[high] - times[low])


def level(volts):
    """0 or 1, or None for an output between LOW and HIGH."""
    if volts <= LOW:
        return 0
    if volts >= HIGH:
        return 1
    return None


def strobed(waveform):
    """(D3, D2, D1, D0) as 0, 1 or None before every rising CLK edge but the first, and the edges."""
    times = waveform['time']
    edges = rising_edges(times, waveform['v(clk)'])
    traces = [waveform[f'v({name})'] for name in encoder.OUTPUTS]
    return [tuple(level(value_at(times, trace, edge - STROBE)) for trace in traces) for edge in edges[1:]], edges


def bits_of(value):
    return tuple((value >> b) & 1 for b in range(encoder.BITS - 1, -1, -1))


def count_errors(words, codes):
    """Strobed words that differ from the codes, an undecided bit counting as a difference."""
    if len(words) != len(codes):
        raise BenchError(f'the waveform holds {len(words)} strobed words, the record needs {len(codes)}')
    return sum(word != bits_of(value) for word, value in zip(words, codes))


def mean_current(waveform, first, last):
    """Mean current drawn from VDD between two times, in A."""
    times, current = waveform['time'], waveform['i(vdd)']
    points = [(first, value_at(times, current, first))]
    points += [(t, i) for t, i in zip(times, current) if first < t < last]
    points.append((last, value_at(times, current, last)))
    charge = sum((t1 - t0) * (i0 + i1) / 2 for (t0, i0), (t1, i1) in zip(points, points[1:]))
    return -charge / (last - first)


def measured(path):
    """(strobed words, mean VDD current in A over the record's clocks) of one waveform file."""
    waveform = read_waveform(path)
    found, edges = strobed(waveform)
    return found, mean_current(waveform, edges[encoder.RESET_CYCLES], edges[-1])


def judge(path, words=None):
    """(errors, mean VDD current in A over the record's clocks) of one waveform file."""
    codes = encoder.expected(encoder.record() if words is None else words)
    found, current = measured(path)
    return count_errors(found, codes), current


def compare(first, second):
    """(strobed words that differ, the second's mean VDD current over the first's) of two runs of one record."""
    found_first, current_first = measured(first)
    found_second, current_second = measured(second)
    if len(found_first) != len(found_second):
        raise BenchError(f'{first} holds {len(found_first)} strobed words, {second} {len(found_second)}')
    differing = sum(one != other for one, other in zip(found_first, found_second))
    return differing, current_second / current_first


def main(argv=None):
    parser = argparse.ArgumentParser(prog='python -m hakmatchcells.analysis.encoder_bench')
    parser.add_argument('folder', nargs='?', default=os.environ.get('SIGNOFF_DIR'),
                        help="the run's folder (default: $SIGNOFF_DIR)")
    parser.add_argument('--rate', type=float, default=encoder.RATE / 1e6,
                        help='the clock of the deck in MHz (default %(default)g)')
    parser.add_argument('--against', nargs=2, metavar=('FIRST', 'SECOND'),
                        help='compare the waveform files of two runs of the record word by word')
    args = parser.parse_args(argv)
    if not args.against and not args.folder:
        parser.error('give the folder of the run, or set SIGNOFF_DIR')
    try:
        if args.against:
            differing, ratio = compare(*args.against)
            figures = [f'words_differing = {differing}', f'idd_ratio = {ratio:.5f}']
        else:
            errors, current = judge(os.path.join(args.folder, encoder.waveform_name(args.rate * 1e6)))
            figures = [f'errors = {errors}', f'idd_ua = {current * 1e6:.3f}']
    except (BenchError, OSError) as error:
        print(f'ERROR encoder_bench: {error}')
        return 1
    print('\n'.join(figures))
    return 0


if __name__ == '__main__':
    sys.exit(main())
