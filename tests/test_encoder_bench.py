import bisect
import re
import subprocess

import pytest

from hakmatchcells import encoder
from hakmatchcells.analysis import encoder_bench

PERIOD = 5e-9
VDD = 1.2
CLOCK_TO_Q = 200e-12
WORDS = [encoder.clean(n) for n in (0, 5, 15, 8, 3)]


# SYNTHETIC WAVEFORMS
def bits(value):
    return [(value >> b) & 1 for b in range(encoder.BITS - 1, -1, -1)]


def interpolate(points, at):
    i = bisect.bisect_right([t for t, _ in points], at)
    if i == len(points):
        return points[-1][1]
    (t0, v0), (t1, v1) = points[i - 1], points[i]
    return v0 if t1 == t0 else v0 + (v1 - v0) * (at - t0) / (t1 - t0)


def write_waveform(path, codes, levels=None, period=PERIOD, drop=None, current=(-50e-6, -20e-6), clock_to_q=CLOCK_TO_Q):
    """A wrdata file of a register that shows codes[i] from clock_to_q after rising edge i on; levels
    {(i, bit): volts} replaces the level of one output in word i, drop leaves out one trace; the supply
    draws current[0] until the first captured word and current[1] after."""
    levels = levels or {}
    edges = [encoder.START + m * period for m in range(len(codes) + 1)]
    end = edges[-1] + period / 2
    clock = [(0.0, 0.0)]
    for t in edges:
        clock += [(t, 0.0), (t + encoder.EDGE, VDD), (t + period / 2, VDD), (t + period / 2 + encoder.EDGE, 0.0)]
    outputs = []
    for b in range(encoder.BITS):
        points, before = [(0.0, 0.0)], 0.0
        for i, value in enumerate(codes):
            volts = levels.get((i, b), VDD * bits(value)[b])
            points += [(edges[i] + clock_to_q, before), (edges[i] + clock_to_q + encoder.EDGE, volts)]
            before = volts
        outputs.append(points + [(end, before)])
    switch = edges[encoder.RESET_CYCLES]
    supply = [(0.0, current[0]), (switch, current[0]), (switch + 1e-12, current[1]), (end, current[1])]
    traces = dict(zip(encoder.TRACES, [clock, *outputs, supply]))
    times = sorted({t for points in traces.values() for t, _ in points if t <= end})
    names = [name for name in encoder.TRACES if name != drop]
    lines = [' '.join(['time'] + names)]
    lines += [' '.join(f'{value:.9e}' for value in [t] + [interpolate(traces[name], t) for name in names]) for t in times]
    path.write_text('\n'.join(lines) + '\n')
    return path


def judged(tmp_path, codes, words=WORDS, **options):
    return encoder_bench.judge(write_waveform(tmp_path / 'wave.txt', codes, **options), words)


# ERRORS
def test_a_clean_record_has_no_errors_and_its_current(tmp_path):
    errors, current = judged(tmp_path, encoder.expected(WORDS))
    assert errors == 0
    assert current == pytest.approx(20e-6, rel=1e-6)


def test_one_wrong_bit_in_one_word_counts_1(tmp_path):
    codes = encoder.expected(WORDS)
    codes[4] ^= 0b0100
    assert judged(tmp_path, codes)[0] == 1


def test_three_wrong_bits_in_one_word_count_1(tmp_path):
    codes = encoder.expected(WORDS)
    codes[3] ^= 0b1011
    assert judged(tmp_path, codes)[0] == 1


def test_a_word_cleared_by_reset_is_checked(tmp_path):
    codes = encoder.expected(WORDS)
    codes[1] = 1
    assert judged(tmp_path, codes)[0] == 1


def test_a_bit_at_06_v_counts(tmp_path):
    assert judged(tmp_path, encoder.expected(WORDS), levels={(3, 2): 0.6})[0] == 1


@pytest.mark.parametrize('volts, errors', [(0.29, 0), (0.31, 1)])
def test_a_low_bit_just_past_the_low_limit(tmp_path, volts, errors):
    codes = encoder.expected(WORDS)
    assert bits(codes[2])[0] == 0
    assert judged(tmp_path, codes, levels={(2, 0): volts})[0] == errors


@pytest.mark.parametrize('volts, errors', [(0.89, 1), (0.91, 0)])
def test_a_high_bit_just_past_the_high_limit(tmp_path, volts, errors):
    codes = encoder.expected(WORDS)
    assert bits(codes[4])[0] == 1
    assert judged(tmp_path, codes, levels={(4, 0): volts})[0] == errors


def test_both_orders_of_two_differing_records_give_the_same_count(tmp_path):
    first = [encoder.clean(n) for n in (0, 5, 15, 8, 3)]
    second = [encoder.clean(n) for n in (0, 6, 15, 7, 3)]
    one = encoder_bench.judge(write_waveform(tmp_path / 'first.txt', encoder.expected(first)), second)[0]
    other = encoder_bench.judge(write_waveform(tmp_path / 'second.txt', encoder.expected(second)), first)[0]
    assert one == other == 2


@pytest.mark.parametrize('clock_to_q, errors', [(-50e-12, 0), (-150e-12, 4)])
def test_the_strobe_lies_75_ps_before_the_ramp(tmp_path, clock_to_q, errors):
    # outputs that move before the edge are read one word early once their ramp ends before the strobe,
    # which leaves four of the seven strobes wrong (0 0 0 5 15 8 3 read as 0 0 5 15 8 3 3)
    assert judged(tmp_path, encoder.expected(WORDS), clock_to_q=clock_to_q)[0] == errors


# FAILURES
def test_a_record_one_word_short_fails(tmp_path):
    with pytest.raises(encoder_bench.BenchError, match='holds 6 strobed words, the record needs 7'):
        judged(tmp_path, encoder.expected(WORDS)[:-1])


def test_a_record_one_word_long_fails(tmp_path):
    with pytest.raises(encoder_bench.BenchError, match='holds 8 strobed words, the record needs 7'):
        judged(tmp_path, encoder.expected(WORDS) + [0])


@pytest.mark.parametrize('trace', ['v(d1)', 'v(clk)', 'i(vdd)'])
def test_a_missing_trace_fails(tmp_path, trace):
    with pytest.raises(encoder_bench.BenchError, match=f'no trace {trace.replace("(", "[(]").replace(")", "[)]")}'):
        judged(tmp_path, encoder.expected(WORDS), drop=trace)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(encoder_bench.BenchError, match='no such waveform file'):
        encoder_bench.judge(tmp_path / 'absent.txt', WORDS)


def garble(path, change):
    lines = path.read_text().split('\n')
    lines[40] = change(lines[40])
    path.write_text('\n'.join(lines))
    return path


@pytest.mark.parametrize('change, message', [
    (lambda line: line.replace('e', 'x', 1), 'is not numbers'),
    (lambda line: line.rsplit(' ', 1)[0], 'has 6 fields, not 7'),
    (lambda line: line.replace(line.split()[2], 'nan'), 'not finite'),
    (lambda line: '9' + line[1:], 'time runs backwards'),
])
def test_a_garbled_file_fails(tmp_path, change, message):
    path = garble(write_waveform(tmp_path / 'wave.txt', encoder.expected(WORDS)), change)
    with pytest.raises(encoder_bench.BenchError, match=message):
        encoder_bench.judge(path, WORDS)


@pytest.mark.parametrize('text', ['', 'time v(clk) v(d3) v(d2) v(d1) v(d0) i(vdd)\n'])
def test_an_empty_file_fails(tmp_path, text):
    path = tmp_path / 'wave.txt'
    path.write_text(text)
    with pytest.raises(encoder_bench.BenchError, match='no waveform'):
        encoder_bench.judge(path, WORDS)


# COMMAND
def test_the_command_prints_each_figure_once(tmp_path, capsys):
    codes = encoder.expected(encoder.record())
    codes[100] ^= 1
    write_waveform(tmp_path / encoder.waveform_name(encoder.RATE), codes)
    assert encoder_bench.main([str(tmp_path)]) == 0
    assert capsys.readouterr().out == 'errors = 1\nidd_ua = 20.000\n'


def test_the_command_reads_the_stretch_rate_file(tmp_path, capsys):
    codes = encoder.expected(encoder.record())
    write_waveform(tmp_path / encoder.waveform_name(encoder.RATE), codes)
    codes[7] ^= 1
    codes[50] ^= 2
    write_waveform(tmp_path / encoder.waveform_name(encoder.STRETCH_RATE), codes, period=1 / encoder.STRETCH_RATE)
    assert encoder_bench.main([str(tmp_path), '--rate', '300']) == 0
    assert capsys.readouterr().out == 'errors = 2\nidd_ua = 20.000\n'


def test_the_command_reads_signoff_dir(tmp_path, capsys, monkeypatch):
    write_waveform(tmp_path / encoder.waveform_name(encoder.RATE), encoder.expected(encoder.record()))
    monkeypatch.setenv('SIGNOFF_DIR', str(tmp_path))
    assert encoder_bench.main([]) == 0
    assert capsys.readouterr().out == 'errors = 0\nidd_ua = 20.000\n'


def test_a_failed_run_prints_no_figures_and_fails(tmp_path, capsys):
    write_waveform(tmp_path / encoder.waveform_name(encoder.RATE), encoder.expected(encoder.record())[:-1])
    assert encoder_bench.main([str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert 'errors =' not in out and 'idd_ua' not in out
    assert out.startswith('ERROR encoder_bench: ') and 'the record needs 273' in out


def test_a_missing_run_of_the_rate_fails(tmp_path, capsys):
    write_waveform(tmp_path / encoder.waveform_name(encoder.RATE), encoder.expected(encoder.record()))
    assert encoder_bench.main([str(tmp_path), '--rate', '300']) == 1
    out = capsys.readouterr().out
    assert 'errors =' not in out and 'ERROR encoder_bench: ' in out and 'encoder_300.txt: no such waveform file' in out


def test_a_garbled_rate_is_refused(tmp_path):
    with pytest.raises(SystemExit) as stop:
        encoder_bench.main([str(tmp_path), '--rate', '2OO'])
    assert stop.value.code == 2


# TWO RUNS OF ONE RECORD
def test_two_equal_runs_agree(tmp_path, capsys):
    codes = encoder.expected(WORDS)
    first = write_waveform(tmp_path / 'first.txt', codes)
    second = write_waveform(tmp_path / 'second.txt', codes, clock_to_q=300e-12)
    assert encoder_bench.compare(first, second) == (0, pytest.approx(1.0, rel=1e-9))
    assert encoder_bench.main(['--against', str(first), str(second)]) == 0
    assert capsys.readouterr().out == 'words_differing = 0\nidd_ratio = 1.00000\n'


def test_one_differing_word_and_the_current_ratio_in_both_orders(tmp_path):
    codes = encoder.expected(WORDS)
    first = write_waveform(tmp_path / 'first.txt', codes)
    codes[3] ^= 0b0010
    second = write_waveform(tmp_path / 'second.txt', codes, current=(-50e-6, -25e-6))
    assert encoder_bench.compare(first, second) == (1, pytest.approx(1.25, rel=1e-6))
    assert encoder_bench.compare(second, first) == (1, pytest.approx(0.8, rel=1e-6))


def test_an_undecided_bit_differs_from_a_decided_one(tmp_path):
    codes = encoder.expected(WORDS)
    first = write_waveform(tmp_path / 'first.txt', codes)
    second = write_waveform(tmp_path / 'second.txt', codes, levels={(4, 1): 0.6})
    assert encoder_bench.compare(first, second)[0] == 1


def test_runs_of_unequal_length_fail(tmp_path, capsys):
    codes = encoder.expected(WORDS)
    first = write_waveform(tmp_path / 'first.txt', codes)
    second = write_waveform(tmp_path / 'second.txt', codes[:-1])
    with pytest.raises(encoder_bench.BenchError, match='holds 7 strobed words, .* 6'):
        encoder_bench.compare(first, second)
    assert encoder_bench.main(['--against', str(first), str(second)]) == 1
    assert capsys.readouterr().out.startswith('ERROR encoder_bench: ')


def test_a_missing_run_to_compare_fails(tmp_path, capsys):
    first = write_waveform(tmp_path / 'first.txt', encoder.expected(WORDS))
    assert encoder_bench.main(['--against', str(first), str(tmp_path / 'absent.txt')]) == 1
    assert 'no such waveform file' in capsys.readouterr().out


# THE DECK WITH A BEHAVIOURAL STAND-IN
G1_TERMS = ['(c(2)&&!c(6))', '(c(10)&&!c(14))']


def stand_in(g1_terms=G1_TERMS, leak='100k'):
    """An encoder of B-sources with a register of ideal switches and capacitors, cleared while RST is high, and a
    resistor from VDD to VSS that draws a known current."""
    def q(k):
        return {0: '1', 16: '0'}.get(k, f'(v(Q{k:02d})>0.6)')

    def c(k):
        return f'(v(c{k:02d})>0.5)'

    def bit(name, condition):
        return f'B{name} {name} VSS v=({condition}) ? 1 : 0'

    lines = [f'.subckt encoder {" ".join(encoder.PORTS)}']
    lines += [bit(f'c{k:02d}', f'({q(k - 1)}&&{q(k)})||({q(k - 1)}&&{q(k + 1)})||({q(k)}&&{q(k + 1)})') for k in range(1, 16)]
    gray = {'g3': 'c(8)', 'g2': 'c(4)&&!c(12)', 'g1': '||'.join(g1_terms),
            'g0': '(c(1)&&!c(3))||(c(5)&&!c(7))||(c(9)&&!c(11))||(c(13)&&!c(15))'}
    lines += [bit(name, re.sub(r'c\((\d+)\)', lambda match: c(int(match[1])), terms)) for name, terms in gray.items()]
    lines += [bit('b3', '(v(g3)>0.5)')] + [bit(f'b{b}', f'(v(b{b + 1})>0.5)!=(v(g{b})>0.5)') for b in (2, 1, 0)]
    for b in range(encoder.BITS):
        lines += [f'Bn{b} n{b} VSS v=(v(RST)>0.6) ? 0 : v(VDD)*v(b{b})',
                  f'Sm{b} n{b} m{b} VSS CLK whenlow', f'Cm{b} m{b} VSS 10f', f'Bm{b} mb{b} VSS v=v(m{b})',
                  f'Ss{b} mb{b} s{b} CLK VSS whenhigh', f'Cs{b} s{b} VSS 10f',
                  f'Bd{b} D{b} VSS v=(v(RST)>0.6) ? 0 : v(s{b})']
    lines += [f'Rleak VDD VSS {leak}',
              '.model whenlow sw vt=-0.6 vh=0.05 ron=100 roff=1e12',
              '.model whenhigh sw vt=0.6 vh=0.05 ron=100 roff=1e12',
              '.ends encoder']
    return '\n'.join(lines) + '\n'


def run_deck(folder, words, circuit, rate):
    """(errors, idd in uA) of the deck at one rate."""
    deck = encoder.deck(words, rate).replace('\n.end\n', f'\n{circuit}.end\n')
    (folder / 'deck.spice').write_text(deck)
    result = subprocess.run(['ngspice', '-b', 'deck.spice'], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    errors, current = encoder_bench.judge(folder / encoder.waveform_name(rate), words)
    return errors, round(current * 1e6, 3)


@pytest.mark.parametrize('rate', [encoder.RATE, encoder.STRETCH_RATE])
def test_the_deck_drives_the_stand_in_without_errors(tmp_path, rate):
    words = encoder.record()[:31] + encoder.record()[100:110]
    assert run_deck(tmp_path, words, stand_in(), rate) == (0, 12.0)


def test_a_stand_in_without_a_gray_term_misses_four_codes(tmp_path):
    # G1 without C10 and not C14 reads codes 10 to 13 as 9, 8, 15 and 14
    assert run_deck(tmp_path, encoder.record()[:16], stand_in(g1_terms=G1_TERMS[:1]), encoder.RATE) == (4, 12.0)


def test_the_deck_lists_the_ports_in_order_with_loads_and_one_transient():
    text = encoder.deck()
    assert 'xdut q01 q02 q03 q04 q05 q06 q07 q08 q09 q10 q11 q12 q13 q14 q15 clk rst d3 d2 d1 d0 vdd 0 encoder\n' in text
    assert all(f'\nCd{b} d{b} 0 5e-15\n' in text for b in range(4))
    assert '\nVdd vdd 0 {vdd}\n' in text
    assert text.count('\ntran 10p ') == 1
    assert '\n.options klu\n' in text
    assert 'alterparam' not in text and '\nreset\n' not in text
    assert '\n.param vdd=1.2 per=5e-09 ' in text and '\nwrdata encoder_200.txt ' in text
    assert text.startswith('encoder bench: 271 words at 200 MHz\n')


def test_the_stretch_deck_runs_at_300_mhz():
    text = encoder.deck(rate=encoder.STRETCH_RATE)
    assert text.startswith('encoder bench: 271 words at 300 MHz\n')
    assert '\n.param vdd=1.2 per=3.33333333333e-09 ' in text and '\nwrdata encoder_300.txt ' in text
    assert f'\ntran 10p {encoder.stop_time(encoder.record(), encoder.STRETCH_RATE):.12g} 0 ' in text


def test_a_period_just_longer_than_the_input_delay_is_accepted():
    limit = 1 / (encoder.DELAY + encoder.EDGE)
    assert encoder.check_rate(limit * 0.999) == limit * 0.999


@pytest.mark.parametrize('rate', [1 / (encoder.DELAY + encoder.EDGE), 1 / (encoder.DELAY + encoder.EDGE) * 1.001])
def test_a_period_not_longer_than_the_input_delay_is_refused(rate):
    with pytest.raises(ValueError, match='rate .* leaves no time in the period'):
        encoder.deck(rate=rate)


@pytest.mark.parametrize('rate', [0, -200e6, '200e6', None])
def test_a_rate_that_is_no_positive_number_is_refused(rate):
    with pytest.raises(ValueError, match='rate .* is not a positive number of Hz'):
        encoder.deck(rate=rate)


def test_the_deck_command_refuses_a_rate_and_writes_nothing(tmp_path):
    out = tmp_path / 'deck.spice'
    with pytest.raises(SystemExit) as stop:
        encoder.main(['deck', '--rate', '500', '--out', str(out)])
    assert stop.value.code == 2
    assert not out.exists()


def test_the_deck_command_writes_the_deck_of_its_rate(tmp_path):
    out = tmp_path / 'deck.spice'
    assert encoder.main(['deck', '--rate', '300', '--out', str(out)]) == 0
    assert out.read_text() == encoder.deck(rate=encoder.STRETCH_RATE)
