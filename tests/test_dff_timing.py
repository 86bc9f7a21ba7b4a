import os
import stat

import pytest

from hakmatchcells.analysis import dff_timing
from hakmatchcells.analysis.dff_timing import Case, Result, TimingError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SKETCH = os.path.join(ROOT, 'runs', 'dff_timing', 'dff_sketch.spice')
KIT = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2')
RESOLUTION = (dff_timing.SETUP_BRACKET[1] - dff_timing.SETUP_BRACKET[0]) / 2 ** dff_timing.STEPS


def fake(setup, hold, delay=200e-12, clear=60e-12):
    """A flip-flop that takes D past the setup and hold given per edge, with clock-to-Q 10% longer 10 ps past them."""
    def measure(case, name):
        if case.edge == 'clear':
            return Result(clear, True)
        margin = min(case.setup - setup[case.edge],
                     case.hold - hold[case.edge] if case.hold is not None else 1.0)
        if margin <= 0:
            return Result(None, False)
        return Result(delay * (1 + 1e-12 / margin), True)
    return measure


# BISECTION
def test_bisection_finds_the_limit_to_its_resolution():
    found = dff_timing.bisect(lambda value: value >= 123.4e-12, *dff_timing.SETUP_BRACKET)
    assert 123.4e-12 <= found < 123.4e-12 + RESOLUTION


def test_limit_just_past_either_bracket_end_fails():
    low, high = dff_timing.SETUP_BRACKET
    with pytest.raises(TimingError, match='above the bracket'):
        dff_timing.bisect(lambda value: value >= high + 1e-15, low, high)
    with pytest.raises(TimingError, match='below the bracket'):
        dff_timing.bisect(lambda value: value >= low - 1e-15, low, high)


def test_setup_and_hold_of_a_fake_flip_flop():
    edges, clear = dff_timing.characterise(fake({'rise': 40e-12, 'fall': 30e-12}, {'rise': 5e-12, 'fall': -20e-12}))
    rise, fall = edges
    assert rise.clock_to_q == pytest.approx(200e-12, rel=1e-2) and fall.clock_to_q == pytest.approx(200e-12, rel=1e-2)
    assert 49e-12 < rise.setup < 50e-12 + RESOLUTION
    assert 39e-12 < fall.setup < 40e-12 + RESOLUTION
    assert 14e-12 < rise.hold < 15e-12 + RESOLUTION
    assert -11e-12 < fall.hold < -10e-12 + RESOLUTION
    assert clear == pytest.approx(60e-12)


# WORST EDGE
@pytest.mark.parametrize('setup, hold, slow', [
    ({'rise': 40e-12, 'fall': 30e-12}, {'rise': -20e-12, 'fall': 5e-12}, ('rise', 'fall')),
    ({'rise': 30e-12, 'fall': 40e-12}, {'rise': 5e-12, 'fall': -20e-12}, ('fall', 'rise')),
])
def test_worst_edge_in_both_orders(setup, hold, slow):
    edges, _ = dff_timing.characterise(fake(setup, hold))
    assert (dff_timing.worst(edges, 'setup').edge, dff_timing.worst(edges, 'hold').edge) == slow


@pytest.mark.parametrize('first, second', [(250e-12, 170e-12), (170e-12, 250e-12)])
def test_worst_clock_to_q_in_both_orders(first, second):
    edges = [dff_timing.Edge('rise', first, 0, 0), dff_timing.Edge('fall', second, 0, 0)]
    assert dff_timing.worst(edges, 'clock_to_q').clock_to_q == 250e-12


def test_no_capture_with_long_setup_fails():
    def measure(case, name):
        return Result(None, False)
    with pytest.raises(TimingError, match='does not take the new value'):
        dff_timing.characterise(measure)


def test_clear_that_leaves_q_high_fails():
    measure = fake({'rise': 40e-12, 'fall': 30e-12}, {'rise': 5e-12, 'fall': 5e-12})
    with pytest.raises(TimingError, match='does not fall'):
        dff_timing.characterise(lambda case, name: Result(None, False) if case.edge == 'clear'
                                else measure(case, name))


# MEASURES
def test_q_not_at_the_old_value_before_the_edge_fails():
    with pytest.raises(TimingError, match='before the edge'):
        dff_timing.judge(Case('rise'), {'tedge': 4e-9, 'tq': 4.2e-9, 'qstart': 1.2, 'qend': 1.2}, 'log')


def test_new_value_without_a_crossing_fails():
    with pytest.raises(TimingError, match='no crossing'):
        dff_timing.judge(Case('fall'), {'tedge': 4e-9, 'qstart': 1.2, 'qend': 0.0}, 'log')


def test_missed_value_is_no_capture():
    assert dff_timing.judge(Case('rise'), {'tedge': 4e-9, 'qstart': 0.0, 'qend': 0.0}, 'log') == Result(None, False)


def fake_ngspice(tmp_path, log, status=0):
    script = tmp_path / 'ngspice'
    script.write_text(f'#!/bin/sh\nprintf "{log}"\nexit {status}\n')
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return str(script)


def test_failed_simulation_fails(tmp_path):
    bench = dff_timing.Bench(SKETCH, 'dff', 'typ', str(tmp_path / 'run'), KIT,
                             fake_ngspice(tmp_path, 'tedge = 4e-9\\nqstart = 0\\nqend = 1.2\\ntq = 4.2e-9\\n', 1))
    with pytest.raises(TimingError, match='exited with 1'):
        bench(Case('rise'), 'reference')


def test_error_in_the_log_fails(tmp_path):
    bench = dff_timing.Bench(SKETCH, 'dff', 'typ', str(tmp_path / 'run'), KIT,
                             fake_ngspice(tmp_path, 'Error: unknown subckt\\ntedge = 4e-9\\nqstart = 0\\nqend = 0\\n'))
    with pytest.raises(TimingError, match='unknown subckt'):
        bench(Case('rise'), 'reference')


def test_missing_measure_fails(tmp_path):
    log = 'Error: measure  tedge  when(WHEN) : out of interval\\nqstart = 0\\nqend = 1.2\\ntq = 4.2e-9\\n'
    bench = dff_timing.Bench(SKETCH, 'dff', 'typ', str(tmp_path / 'run'), KIT, fake_ngspice(tmp_path, log))
    with pytest.raises(TimingError, match='no tedge measured'):
        bench(Case('rise'), 'reference')


def test_garbled_measure_fails(tmp_path):
    log = 'tedge = 4e-9\\nqstart = 0\\nqend = nan?\\ntq = 4.2e-9\\n'
    bench = dff_timing.Bench(SKETCH, 'dff', 'typ', str(tmp_path / 'run'), KIT, fake_ngspice(tmp_path, log))
    with pytest.raises(TimingError, match='not a number'):
        bench(Case('rise'), 'reference')


def test_reference_case_of_the_sketch_in_ngspice(tmp_path):
    bench = dff_timing.Bench(SKETCH, 'dff', 'typ', str(tmp_path), KIT)
    result = bench(Case('rise'), 'reference')
    assert result.captured and 100e-12 < result.delay < 500e-12
    assert bench(Case('rise', setup=dff_timing.SETUP_BRACKET[0]), 'early') == Result(None, False)


# NETLIST
def test_garbled_netlist_path_fails(tmp_path, capsys):
    assert dff_timing.main([str(tmp_path / 'no' / 'dff.spice'), 'dff', '--corner', 'typ',
                            '--out', str(tmp_path / 'run')]) == 2
    assert 'no such netlist' in capsys.readouterr().out


def test_ports_in_another_order_and_continued_lines(tmp_path):
    path = tmp_path / 'dff.spice'
    path.write_text('.SUBCKT dff VDD VSS Q\n+ clr CLK D\n.ends\n')
    assert dff_timing.subckt_ports(str(path), 'dff') == ['VDD', 'VSS', 'Q', 'clr', 'CLK', 'D']


@pytest.mark.parametrize('text, message', [
    ('.subckt dff D CLK Q VDD VSS\n.ends\n', 'a flip-flop has'),
    ('.subckt dff D CLK CLR Q QB VDD VSS\n.ends\n', 'a flip-flop has'),
    ('.subckt latch D CLK CLR Q VDD VSS\n.ends\n', '0 subcircuits named dff'),
    ('.subckt dff D CLK CLR Q VDD VSS\n.ends\n.subckt dff D CLK CLR Q VDD VSS\n.ends\n', '2 subcircuits'),
])
def test_wrong_subcircuit_fails(tmp_path, text, message):
    path = tmp_path / 'dff.spice'
    path.write_text(text)
    with pytest.raises(TimingError, match=message):
        dff_timing.subckt_ports(str(path), 'dff')


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(TimingError, match='not a corner'):
        dff_timing.Bench(SKETCH, 'dff', 'nominal', str(tmp_path), KIT)


def test_pulse_shorter_than_its_edges_fails():
    with pytest.raises(TimingError, match='outside the bench'):
        dff_timing.stimulus(Case('rise', setup=-100e-12, hold=120e-12))
