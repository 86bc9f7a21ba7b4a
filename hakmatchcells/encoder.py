"""Thermometer-to-binary encoder model and its bench: python -m hakmatchcells.encoder deck [--rate MHZ] --out FILE"""
import argparse
import sys

WIDTH = 15               # thermometer bits Q01..Q15
BITS = 4                 # output bits D3..D0


def check(word):
    """The word as a tuple of 15 ints; a wrong length or a value other than 0 or 1 is refused."""
    try:
        values = list(word)
    except TypeError:
        raise ValueError(f'{word!r} is not a sequence of {WIDTH} bits') from None
    if len(values) != WIDTH:
        raise ValueError(f'a thermometer word has {WIDTH} bits, not {len(values)}')
    for k, value in enumerate(values, 1):
        if isinstance(value, str) or value not in (0, 1):
            raise ValueError(f'Q{k:02d} is {value!r}, not 0 or 1')
    return tuple(int(value) for value in values)


def corrected(word):
    """C01..C15: each bit the majority of itself and its neighbours, with Q00 = 1 and Q16 = 0."""
    padded = (1,) + check(word) + (0,)
    return tuple(int(padded[k - 1] + padded[k] + padded[k + 1] >= 2) for k in range(1, WIDTH + 1))


def gray(word):
    """(G3, G2, G1, G0) taken straight from the corrected bits."""
    c = (None,) + corrected(word)
    g3 = c[8]
    g2 = c[4] & (1 - c[12])
    g1 = (c[2] & (1 - c[6])) | (c[10] & (1 - c[14]))
    g0 = (c[1] & (1 - c[3])) | (c[5] & (1 - c[7])) | (c[9] & (1 - c[11])) | (c[13] & (1 - c[15]))
    return g3, g2, g1, g0


def binary(gray_bits):
    """(B3, B2, B1, B0) of a Gray code (G3, G2, G1, G0)."""
    found = []
    for g in gray_bits:
        found.append(g ^ found[-1] if found else g)
    return tuple(found)


def code(word):
    """The 4-bit offset-binary code of a thermometer word, 0 at the most negative input."""
    value = 0
    for b in binary(gray(word)):
        value = 2 * value + b
    return value


def clean(ones):
    """The thermometer word of an input between thresholds ones and ones + 1."""
    if not 0 <= ones <= WIDTH:
        raise ValueError(f'a clean word has 0 to {WIDTH} ones, not {ones}')
    return (1,) * ones + (0,) * (WIDTH - ones)


def flipped(word, k):
    """The word with Q_k inverted."""
    return tuple(1 - value if i == k else value for i, value in enumerate(check(word), 1))


def record():
    """The bench's words: an up ramp and a down ramp of clean words, then every single flipped bit of every clean word."""
    ramps = [clean(n) for n in range(WIDTH + 1)] + [clean(n) for n in range(WIDTH - 1, -1, -1)]
    flips = [flipped(clean(n), k) for n in range(WIDTH + 1) for k in range(1, WIDTH + 1)]
    return ramps + flips


# BENCH
RESET_CYCLES = 2         # RST high for the first two rising edges
RATE = 200e6             # the bench's clock (signoff/flash4.toml)
STRETCH_RATE = 300e6     # the stretch record's clock (signoff/flash4_full.toml)
START = 1e-9             # first rising CLK edge
DELAY = 2.0e-9           # Q changes this long after a rising edge
EDGE = 50e-12
LARGEST_STEP = '100p'    # of the transient; 50 ps gave the same words at 1.3 times the cost (runs/encoder_step/README.md)
LOAD = 5e-15             # a few gate inputs and the wire to the converter's pins
PORTS = [f'Q{k:02d}' for k in range(1, WIDTH + 1)] + ['CLK', 'RST'] + [f'D{b}' for b in range(BITS - 1, -1, -1)] + ['VDD', 'VSS']
OUTPUTS = [f'd{b}' for b in range(BITS - 1, -1, -1)]
TRACES = ['v(clk)'] + [f'v({name})' for name in OUTPUTS] + ['i(vdd)']


def megahertz(rate):
    return f'{rate / 1e6:.0f}'


def waveform_name(rate):
    return f'encoder_{megahertz(rate)}.txt'


def check_rate(rate):
    """The rate in Hz; one whose period leaves no time after the inputs change is refused."""
    if not isinstance(rate, (int, float)) or not rate > 0:
        raise ValueError(f'rate {rate!r} is not a positive number of Hz')
    if 1 / rate <= DELAY + EDGE:
        raise ValueError(f'rate {rate / 1e6:.6g} MHz leaves no time in the period after the inputs change '
                         f'{(DELAY + EDGE) * 1e9:.2f} ns after each rising edge')
    return rate


def expected(words):
    """The codes that the strobes before the second and later rising edges must read: cleared, then one clock late."""
    return [0] * RESET_CYCLES + [code(word) for word in words]


def stop_time(words, rate):
    """Half a period after the edge before which the last word is strobed."""
    return START + (len(words) + RESET_CYCLES + 0.5) / rate


def stimulus(k, words):
    """PWL points of Q_k: word i is driven from DELAY after rising edge i + 1, the first from the start."""
    levels = ['0', '{vdd}']
    points = [f'0 {levels[words[0][k - 1]]}']
    for i in range(1, len(words)):
        before, after = words[i - 1][k - 1], words[i][k - 1]
        if before != after:
            n = i + RESET_CYCLES - 1
            points.append(f'{{start+delay+{n}*per}} {levels[before]} {{start+delay+edge+{n}*per}} {levels[after]}')
    lines = [f'Vq{k:02d} q{k:02d} 0 pwl({points[0]}']
    lines += [f'+ {" ".join(points[i:i + 4])}' for i in range(1, len(points), 4)]
    return '\n'.join(lines) + ')'


def deck(words=None, rate=RATE):
    """The bench deck: the record at one rate in one transient, with its waveforms written by wrdata."""
    rate = check_rate(rate)
    words = [check(word) for word in (record() if words is None else words)]
    nodes = [port.lower() for port in PORTS[:-1]] + ['0']
    lines = [
        f'encoder bench: {len(words)} words at {megahertz(rate)} MHz',
        '* Generated by python3 -m hakmatchcells.encoder deck (make netlists); edit the generator, not this file.',
        f'.param vdd=1.2 per={1 / rate:.12g} start={START:.12g} delay={DELAY:.12g} edge={EDGE:.12g}',
        '.options klu',
        '',
        '* DEVICE UNDER TEST',
        f'xdut {" ".join(nodes)} encoder',
        'Vdd vdd 0 {vdd}',
    ]
    lines += [f'C{name} {name} 0 {LOAD:.3g}' for name in OUTPUTS]
    lines += [
        '',
        '* CLOCK AND RESET',
        'Vclk clk 0 pulse(0 {vdd} {start} {edge} {edge} {per/2-edge} {per})',
        f'Vrst rst 0 pwl(0 {{vdd}} {{start+delay+{RESET_CYCLES - 1}*per}} {{vdd}} {{start+delay+edge+{RESET_CYCLES - 1}*per}} 0)',
        '',
        '* STIMULUS',
        f'* word i from {DELAY * 1e9:.1f} ns after rising edge i + 1 (the first from the start), so that D3..D0 show its code from edge i + 2 on',
    ]
    lines += [stimulus(k, words) for k in range(1, WIDTH + 1)]
    lines += ['', '.control', 'set num_threads=1', 'set wr_singlescale', 'set wr_vecnames',
              f'tran 10p {stop_time(words, rate):.12g} 0 {LARGEST_STEP}',
              f'wrdata {waveform_name(rate)} {" ".join(TRACES)}']
    return '\n'.join(lines + ['.endc', '.end']) + '\n'


def main(argv=None):
    parser = argparse.ArgumentParser(prog='python -m hakmatchcells.encoder')
    parser.add_argument('what', choices=['deck'], help='deck: the bench deck of the record')
    parser.add_argument('--rate', type=float, default=RATE / 1e6, help='the clock in MHz (default %(default)g)')
    parser.add_argument('--out', required=True, help='the file to write')
    args = parser.parse_args(argv)
    try:
        text = deck(rate=args.rate * 1e6)
    except ValueError as error:
        parser.error(str(error))
    with open(args.out, 'w') as out:
        out.write(text)
    print(f'wrote {args.out}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
