import importlib.util
import os
import re

import pytest

from cases import standin_logs

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location('standin', os.path.join(ROOT, 'runs', 'standin', 'standin.py'))
standin = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(standin)

COMPARATORS = list(standin.COMPARATORS)


def outputs(prefix, values):
    return {f'{prefix}{k}': value for k, value in zip(COMPARATORS, values)}


def code(ones):
    return [1.2] * ones + [0.0] * (15 - ones)


# TIME AND LOG
def test_time_record():
    assert standin.parse_time(standin_logs.TIME) == (13.61, 13.55, 0.05)


def test_time_of_a_failed_run_is_the_last_line():
    assert standin.parse_time(standin_logs.TIME_FAILED_RUN) == (24.06, 23.83, 0.10)


@pytest.mark.parametrize('text', ['', standin_logs.TIME_GARBLED, '13.61 abc 0.05\n'])
def test_missing_or_garbled_time_record_fails(text):
    with pytest.raises(standin.RunError):
        standin.parse_time(text)


def test_log_figures():
    assert standin.parse_equations(standin_logs.LOG) == 8561
    assert standin.parse_count(standin_logs.LOG, 'Transient timepoints') == 532
    assert standin.parse_solver(standin_logs.LOG) == 'KLU'
    assert standin.parse_solver(standin_logs.LOG_SPARSE) == 'SPARSE'
    figures = standin.parse_figures(standin_logs.LOG)
    assert figures['s1q1'] == pytest.approx(1.199939)
    assert figures['decision8_s'] == pytest.approx(1.5322e-9)


def test_log_without_equations_or_solver_fails():
    with pytest.raises(standin.RunError):
        standin.parse_equations(standin_logs.LOG_WITHOUT_EQUATIONS)
    with pytest.raises(standin.RunError):
        standin.parse_solver(standin_logs.LOG_WITHOUT_SOLVER)


# DECISIONS
@pytest.mark.parametrize('value, bit', [(0.9, 1), (1.2, 1), (0.3, 0), (0.0, 0)])
def test_bit_at_the_limits(value, bit):
    assert standin.bits(outputs('q', [value] * 15), 'q') == [bit] * 15


@pytest.mark.parametrize('value', [0.8999, 0.3001, 0.6])
def test_bit_just_inside_the_band_is_undecided(value):
    with pytest.raises(standin.RunError, match='undecided'):
        standin.bits(outputs('q', [value] + [0.0] * 14), 'q')


def test_missing_bit_fails():
    figures = outputs('q', [0.0] * 15)
    del figures['q15']
    with pytest.raises(standin.RunError, match='q15 missing'):
        standin.bits(figures, 'q')


def test_two_periods_give_the_expected_codes():
    figures = {**outputs('s1q', code(8)), **outputs('s2q', code(5))}
    assert standin.judge('tran10', figures) == 'PASS'


@pytest.mark.parametrize('first, second', [(7, 5), (9, 5), (8, 4), (8, 6)])
def test_one_code_off_fails(first, second):
    figures = {**outputs('s1q', code(first)), **outputs('s2q', code(second))}
    with pytest.raises(standin.RunError, match='expected'):
        standin.judge('tran10', figures)


def test_set_latch_under_reset_fails():
    assert standin.judge('op', outputs('op', code(0))) == 'PASS'
    with pytest.raises(standin.RunError, match='RST'):
        standin.judge('op', outputs('op', code(1)))


# CROSSINGS
def thresholds():
    return [(k - 8) * standin.LSB for k in COMPARATORS]


def test_worst_crossing_in_both_orders():
    early = thresholds()
    early[2] += 0.004
    early[11] += 0.002
    assert standin.worst_crossing(outputs('x', early)) == (3, pytest.approx(0.004))
    late = thresholds()
    late[2] += 0.002
    late[11] -= 0.004
    assert standin.worst_crossing(outputs('x', late)) == (12, pytest.approx(0.004))


@pytest.mark.parametrize('offset, passes', [(0.0124, True), (0.0126, False), (-0.0126, False)])
def test_crossing_at_half_an_lsb(offset, passes):
    values = thresholds()
    values[7] += offset
    if passes:
        assert standin.judge('dc', outputs('x', values)) == 'PASS'
    else:
        with pytest.raises(standin.RunError, match='comparator 8'):
            standin.judge('dc', outputs('x', values))


def test_missing_crossing_fails():
    figures = outputs('x', thresholds())
    del figures['x1']
    with pytest.raises(standin.RunError, match='x1 missing'):
        standin.judge('dc', figures)


def test_half_sweeps_join():
    upper = {f'u{k}': (k - 8) * standin.LSB for k in range(7, 16)}
    lower = {f'l{k}': (k - 8) * standin.LSB + 0.001 for k in range(1, 10)}
    joined = standin.joined({**upper, **lower})
    assert joined['x8'] == 0.0 and joined['x1'] == pytest.approx(-0.174)
    assert standin.judge('dcsplit', {**upper, **lower}) == 'PASS'
    del upper['u12']
    with pytest.raises(standin.RunError, match='x12 missing'):
        standin.judge('dcsplit', {**upper, **lower})


# REPEATS
def test_repeats_give_the_median_and_keep_a_failure():
    case = standin.Case(2, 'n12', 'typ', 'tran5', False, True, 0)
    runs = [{'case': case, 'verdict': 'PASS', 'wall': wall, 'cpu': wall} for wall in (14.0, 12.0, 17.0)]
    assert standin.combine(runs)['cpu'] == 14.0
    assert standin.combine(runs)['cpu_spread'] == (12.0, 17.0)
    runs[2] = dict(runs[2], verdict='ERROR s1q8 missing')
    assert standin.combine(runs)['verdict'] == 'ERROR s1q8 missing'


def test_unknown_analysis_fails():
    with pytest.raises(standin.RunError):
        standin.judge('ac', {})


# DECKS
@pytest.mark.parametrize('variant, transistors, preamplifiers', [
    ('n8', 480, 15), ('n12', 720, 15), ('n16', 960, 15), ('avg4', 272, 17)])
def test_deck_holds_the_stand_in(variant, transistors, preamplifiers):
    deck = standin.deck(standin.Case(2, variant, 'slow_cold', 'tran5', True, True, 0))
    lines = deck.splitlines()
    per_preamplifier = sum(1 for line in lines if line.startswith('XQ'))
    instances = sum(1 for line in lines if re.match(r'XP\d', line))
    assert (per_preamplifier * instances, instances) == (transistors, preamplifiers)
    assert sum(1 for line in lines if re.match(r'XL\d', line)) == 15
    assert '.options klu' in lines and '.temp -40' in lines
    assert any(line.endswith('cornerHBT.lib hbt_wcs_mismatch') for line in lines)


def test_deck_without_klu():
    deck = standin.deck(standin.Case(2, 'n12', 'typ', 'tran5', False, False, 0))
    assert '.options klu' not in deck.splitlines()
    assert any(line.endswith('cornerMOSlv.lib mos_tt') for line in deck.splitlines())


# RUN FOLDERS
def test_run_folder_without_output_is_an_error(tmp_path):
    case = standin.Case(2, 'n12', 'typ', 'op', False, True, 0)
    assert standin.row(case, str(tmp_path))['verdict'].startswith('ERROR')
    (tmp_path / 'time.txt').write_text(standin_logs.TIME)
    assert 'ngspice.log' in standin.row(case, str(tmp_path))['verdict']


def test_run_folder_that_passes(tmp_path):
    case = standin.Case(2, 'n12', 'typ', 'op', False, True, 0)
    (tmp_path / 'time.txt').write_text(standin_logs.TIME)
    bits = ''.join(f'op{k} = 3.1e-07\n' for k in COMPARATORS)
    (tmp_path / 'ngspice.log').write_text(standin_logs.LOG + bits)
    result = standin.row(case, str(tmp_path))
    assert (result['verdict'], result['cpu'], result['equations']) == ('PASS', pytest.approx(13.60), 8561)
