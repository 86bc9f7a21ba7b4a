"""Comparator offset and its latch part against the hand figures: python -m hakmatchcells.analysis.offset SPEC_DIR EXTRACTED"""
import argparse
import math
import os
import re
import statistics
import sys
from dataclasses import dataclass

BOLTZMANN_OVER_Q = 8.617333262e-5   # V/K
CORNERS = {'typ': 27.0, 'slow_cold': -40.0, 'fast_hot': 125.0}
AREA_SIGMA = 0.1                     # the kit's npn13G2 emitter-area sigma per instance
FIGURES = ('offset_mv', 'preamp_mv', 'gain')
RATIO = (0.7, 1.4)                   # measured over hand: a factor of 2 either way falls outside
MISMATCH_LIBRARY = ('libs.tech', 'ngspice', 'models', 'sg13g2_moslv_mismatch.lib')
VT_COEFFICIENT = 'sg13g2_lv_nmos_delvto_mm'
FACTORS = os.path.join(os.path.dirname(__file__), 'latch_factors.csv')


class OffsetError(Exception):
    """An input that the comparison can't use."""


@dataclass
class Corner:
    name: str
    samples: int
    vt_mv: float
    hbt_mv: float          # 2 VT 0.1 / sqrt(n)
    preamp_mv: float       # measured sigma of the preamplifier crossing
    latch_mv: float        # factor x sqrt(2) A / sqrt(W L) / mean gain
    hand_mv: float         # hbt and latch together
    total_mv: float        # measured sigma of the clocked offset
    gain: float
    factor: float          # the latch's measured offset over its input-pair model, from the latch alone
    latch_part_mv: float   # measured sigma of the offset less the preamplifier crossing
    correlation: float     # of preamplifier crossing and latch part, sample by sample

    def ratios(self):
        return self.preamp_mv / self.hbt_mv, self.total_mv / self.hand_mv, self.latch_part_mv / self.latch_mv

    def passed(self):
        return all(RATIO[0] <= ratio <= RATIO[1] for ratio in self.ratios())


def vt_coefficient(kit):
    """The kit's sigma of the NMOS threshold for 1 um2 of gate, in mV um, read from its mismatch library."""
    path = os.path.join(kit, *MISMATCH_LIBRARY)
    if not os.path.isfile(path):
        raise OffsetError(f'{path}: no such mismatch library')
    with open(path) as library:
        found = re.findall(rf'^\.param\s+{VT_COEFFICIENT}\s*=\s*(\S+)\s*$', library.read(), re.M)
    if len(found) != 1:
        raise OffsetError(f'{path}: {len(found)} definitions of {VT_COEFFICIENT}; one is expected')
    try:
        return float(found[0]) * 1e3
    except ValueError:
        raise OffsetError(f'{path}: {VT_COEFFICIENT} = {found[0]} is not a number') from None


def latch_factor(path, corner):
    """The corner's measured latch offset over the input-pair model, from a factor file that names its run."""
    if not os.path.isfile(path):
        raise OffsetError(f'{path}: no latch factors')
    with open(path) as table:
        lines = [line.strip() for line in table if line.strip()]
    if not any(re.match(r'# run: \S', line) for line in lines):
        raise OffsetError(f'{path}: no "# run:" line names the run that measured the factors')
    rows = [line for line in lines if not line.startswith('#')]
    if not rows or rows[0] != 'corner,factor':
        raise OffsetError(f'{path}: not a latch factor table')
    factors = {}
    for row in rows[1:]:
        fields = row.split(',')
        try:
            name, value = fields[0], float(fields[1])
        except (ValueError, IndexError):
            raise OffsetError(f'{path}: an unreadable line: {row}') from None
        if len(fields) != 2 or not math.isfinite(value) or value <= 0 or name in factors:
            raise OffsetError(f'{path}: an unusable line: {row}')
        factors[name] = value
    if corner not in factors:
        raise OffsetError(f'{path}: no latch factor for corner {corner!r}')
    return factors[corner]


def spice_number(text):
    match = re.fullmatch(r'([-+0-9.eE]+)([a-zA-Z]*)', text)
    scale = {'': 1, 'u': 1e-6, 'n': 1e-9, 'p': 1e-12, 'm': 1e-3}
    if not match or match.group(2).lower() not in scale:
        raise OffsetError(f'{text!r} is not a size')
    return float(match.group(1)) * scale[match.group(2).lower()]


def devices(path):
    """(units per side, gate area of one latch input device in um2) from the extracted comparator."""
    if not os.path.isfile(path):
        raise OffsetError(f'{path}: no such netlist')
    units = {'VINP': 0, 'VREFP': 0, 'VINN': 0, 'VREFN': 0}
    area = {'PAP': 0.0, 'PAN': 0.0}
    with open(path) as netlist:
        for line in netlist:
            fields = line.split()
            if len(fields) < 6 or not fields[0].upper().startswith('X'):
                continue
            model = fields[5].lower()      # X name, four pins, model: the base or the gate second
            net = fields[2].split('__')[0]  # with R extraction, a net's other pieces are NET__*
            if model == 'npn13g2' and net in units:
                units[net] += 1
            elif model == 'sg13_lv_nmos' and net in area:
                params = dict(field.split('=', 1) for field in fields[6:] if '=' in field)
                if 'w' not in params or 'l' not in params:
                    raise OffsetError(f'{path}: an input device without w and l: {line.strip()}')
                area[net] += spice_number(params['w']) * spice_number(params['l']) * 1e12
    if len(set(units.values())) != 1 or not units['VINP']:
        raise OffsetError(f'{path}: unequal or no units on the four bases: {units}')
    if not area['PAP'] or abs(area['PAP'] - area['PAN']) > 1e-6 * area['PAP']:
        raise OffsetError(f'{path}: latch input gate areas {area} are missing or unequal')
    return units['VINP'], area['PAP']


def sample_figures(spec_dir, corner, numbers=None):
    """[{figure: value}] of every Monte Carlo sample of the offset bench at one corner, or of those numbered."""
    folder = os.path.join(spec_dir, 'offset')
    if not os.path.isdir(folder):
        raise OffsetError(f'{folder}: no offset runs')
    names = sorted((name for name in os.listdir(folder) if re.fullmatch(rf'{corner}_sample_\d+', name)),
                   key=lambda name: int(name.rsplit('_', 1)[1]))
    if numbers is not None:
        names = [name for name in names if numbers[0] <= int(name.rsplit('_', 1)[1]) <= numbers[1]]
    if len(names) < 2:
        raise OffsetError(f'{folder}: {len(names)} samples at {corner}; a sigma needs two or more')
    found = []
    for name in names:
        log = os.path.join(folder, name, 'run.log')
        if not os.path.isfile(log):
            raise OffsetError(f'{log}: no such log')
        with open(log) as text:
            values = dict(re.findall(r'^(\w+) = (\S+)\s*$', text.read(), re.M))
        sample = {}
        for figure in FIGURES:
            if figure not in values:
                raise OffsetError(f'{log}: no {figure}')
            try:
                sample[figure] = float(values[figure])
            except ValueError:
                raise OffsetError(f'{log}: {figure} = {values[figure]} is not a number') from None
        found.append(sample)
    return found


def correlation(first, second):
    a, b = statistics.mean(first), statistics.mean(second)
    products = sum((x - a) * (y - b) for x, y in zip(first, second))
    spread = math.sqrt(sum((x - a) ** 2 for x in first) * sum((y - b) ** 2 for y in second))
    return products / spread if spread else 0.0


def compare(spec_dir, netlist, kit, factors=FACTORS, numbers=None, only=None):
    if only is not None and only not in CORNERS:
        raise OffsetError(f'{only}: not a corner of {", ".join(CORNERS)}')
    units, area = devices(netlist)
    coefficient = vt_coefficient(kit)
    corners = []
    for name, temp in CORNERS.items():
        if only and name != only:
            continue
        samples = sample_figures(spec_dir, name, numbers)
        factor = latch_factor(factors, name)
        vt_mv = BOLTZMANN_OVER_Q * (temp + 273.15) * 1e3
        hbt = 2 * vt_mv * AREA_SIGMA / math.sqrt(units)
        gain = statistics.mean(sample['gain'] for sample in samples)
        if gain <= 0:
            raise OffsetError(f'{name}: mean preamplifier gain {gain} is not positive')
        latch = factor * math.sqrt(2) * coefficient / math.sqrt(area) / gain
        preamp = [sample['preamp_mv'] for sample in samples]
        part = [sample['offset_mv'] - sample['preamp_mv'] for sample in samples]
        corners.append(Corner(name, len(samples), vt_mv, hbt, statistics.stdev(preamp), latch,
                              math.hypot(hbt, latch), statistics.stdev(sample['offset_mv'] for sample in samples),
                              gain, factor, statistics.stdev(part), correlation(preamp, part)))
    return units, area, coefficient, corners


def table(units, area, coefficient, corners):
    lines = [f'{units} units per side, latch input devices of {area:g} um2, kit coefficient {coefficient:g} mV um',
             '',
             '| corner | samples | VT | HBT hand | preamplifier measured | ratio | gain | latch factor | latch hand '
             '| latch part measured | ratio | correlation | total hand | total measured | ratio |',
             '| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |']
    for corner in corners:
        first, second, third = corner.ratios()
        lines.append(f'| {corner.name} | {corner.samples} | {corner.vt_mv:.2f} mV | {corner.hbt_mv:.2f} mV '
                     f'| {corner.preamp_mv:.2f} mV | {first:.2f} | {corner.gain:.2f} | {corner.factor:.2f} '
                     f'| {corner.latch_mv:.2f} mV | {corner.latch_part_mv:.2f} mV | {third:.2f} '
                     f'| {corner.correlation:+.2f} | {corner.hand_mv:.2f} mV | {corner.total_mv:.2f} mV '
                     f'| {second:.2f} |')
    return '\n'.join(lines)


def sample_range(text):
    match = re.fullmatch(r'(\d+)-(\d+)', text)
    if not match or int(match.group(1)) > int(match.group(2)):
        raise argparse.ArgumentTypeError(f'{text!r} is not a range FIRST-LAST')
    return int(match.group(1)), int(match.group(2))


def main(argv=None):
    parser = argparse.ArgumentParser(prog='python -m hakmatchcells.analysis.offset')
    parser.add_argument('spec_dir', help="signoff's spec folder of a run with Monte Carlo samples")
    parser.add_argument('netlist', help='the extracted comparator')
    parser.add_argument('--kit', default=os.path.join(os.environ.get('PDK_ROOT', ''), 'ihp-sg13g2'))
    parser.add_argument('--factors', default=FACTORS, help='latch factor per corner (default: the committed table)')
    parser.add_argument('--samples', type=sample_range, help='only the samples numbered FIRST-LAST')
    parser.add_argument('--corner', choices=list(CORNERS), help='only this corner')
    args = parser.parse_args(argv)
    try:
        units, area, coefficient, corners = compare(args.spec_dir, args.netlist, args.kit, args.factors,
                                                    args.samples, args.corner)
    except OffsetError as error:
        print(f'ERROR offset: {error}')
        return 2
    print(table(units, area, coefficient, corners))
    failed = [corner.name for corner in corners if not corner.passed()]
    if failed:
        print(f'FAIL offset: measured over hand outside {RATIO[0]} to {RATIO[1]} at {", ".join(failed)}')
        return 1
    print(f'PASS offset: measured over hand within {RATIO[0]} to {RATIO[1]} at every corner')
    return 0


if __name__ == '__main__':
    sys.exit(main())
