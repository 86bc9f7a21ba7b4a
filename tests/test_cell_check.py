import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location('check', os.path.join(ROOT, 'runs', 'cells', 'check.py'))
check = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(check)


def waves(times, values, name='y'):
    return {'time': times, f'v({name})': values}


def write(path, text):
    path.write_text(text)
    return str(path)


def test_gray_order_changes_one_input_at_each_step():
    vectors = check.gray(3)
    assert len(vectors) == 9 and vectors[0] == vectors[-1] and len(set(vectors)) == 8
    for before, after in zip(vectors, vectors[1:]):
        assert sum(a != b for a, b in zip(before, after)) == 1


def test_the_ideal_flip_flop_captures_on_the_rising_edge_and_clears():
    events = [(0, 'CLR', 1), (0, 'D', 1), (0, 'CLK', 0), (1, 'CLK', 1), (2, 'CLR', 0), (3, 'CLK', 0),
              (4, 'CLK', 1), (5, 'D', 0), (6, 'CLK', 0), (7, 'CLR', 1)]
    assert check.expected_dff(events) == [(0, 'CLR', 0), (4, 'CLK', 1), (7, 'CLR', 0)]


@pytest.mark.parametrize('level, value, missed', [
    (1, check.HIGH - 0.001, True), (1, check.HIGH + 0.001, False),
    (0, check.LOW + 0.001, True), (0, check.LOW - 0.001, False),
])
def test_a_sample_just_past_a_level_limit_is_a_miss(level, value, missed):
    found, _ = check.judge(waves([0, 1e-9], [value, value]), 'Y', [(0.5e-9, level)], [], 1e-9)
    assert bool(found) == missed


def test_a_missing_output_edge_is_a_miss():
    found, delays = check.judge(waves([0, 1e-9, 2e-9], [0, 0, 0]), 'Y', [], [(0.5e-9, 'A', 1)], 2e-9)
    assert found and not delays


def test_the_delay_runs_from_the_input_middle_to_the_output_middle():
    times = [0, 1e-9, 1.2e-9, 2e-9]
    values = [0, 0, check.VDD, check.VDD]
    _, delays = check.judge(waves(times, values), 'Y', [], [(1e-9, 'A', 1)], 2e-9)
    assert delays[0][0] == pytest.approx(0.1e-9 - check.RAMP / 2)


@pytest.mark.parametrize('delays', [
    [(2e-10, 'A', 'rise', 0), (1e-10, 'B', 'fall', 1)],
    [(1e-10, 'B', 'fall', 1), (2e-10, 'A', 'rise', 0)],
])
def test_the_worst_delay_is_the_longest_in_either_order(delays):
    assert check.worst(delays)[1] == 'A'


def test_no_delay_has_no_worst():
    assert check.worst([]) is None


def test_a_waveform_table_is_read_by_name(tmp_path):
    path = write(tmp_path / 'w.txt', ' time v(Y) i(VDD)\n 0 1.2 0\n 1e-9 0 -1e-6\n')
    assert check.read_waves(path)['v(y)'] == [1.2, 0.0]


@pytest.mark.parametrize('text', ['', ' time v(Y)\n', ' time v(Y)\n 0 1.2 3\n', ' time v(Y)\n 0 abc\n',
                                  ' v(Y) time\n 0 1\n'])
def test_a_garbled_waveform_table_fails(tmp_path, text):
    with pytest.raises(check.CheckError):
        check.read_waves(write(tmp_path / 'w.txt', text))


def test_a_missing_waveform_table_fails(tmp_path):
    with pytest.raises(check.CheckError):
        check.read_waves(str(tmp_path / 'none.txt'))


def test_a_sample_outside_the_run_fails():
    with pytest.raises(check.CheckError):
        check.judge(waves([0, 1e-9], [0, 0]), 'Y', [(2e-9, 0)], [], 1e-9)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(SystemExit) as error:
        check.main(['--cells', 'inverter', '--extracted', str(tmp_path), '--out', str(tmp_path / 'out')])
    assert error.value.code


def test_each_combinational_run_samples_every_combination():
    inputs, outputs, events, end, samples, changes = check.plan('maj3')
    assert len(samples) == 9 and end == 9 * check.HOLD
    assert [level for _, level in samples] == [0, 0, 1, 0, 1, 1, 1, 0, 0]
    assert len(changes) == 4


def test_the_mean_weights_each_step_by_its_length():
    assert check.mean([0, 1, 3], [0, 2, 2]) == pytest.approx(5 / 3)


def test_a_mean_without_a_time_span_fails():
    with pytest.raises(check.CheckError):
        check.mean([0], [1])
