import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location('taps', os.path.join(ROOT, 'runs', 'ladder', 'taps.py'))
taps = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(taps)

RSH, TEMP = taps.CORNERS['typ']


def extracted(tmp_path, wires=(), garble=False):
    """An extracted ladder: 16 segments of 10 by 3.6 um, each tap a net of its own, plus (segment, ohm) wires
    in series with some segments, and a dummy on VSS that the solution must leave out."""
    lines = ['* extracted ladder', '.subckt ladder T00 T01 T02 T03 T04 T05 T06 T07 T08 T09 T10 T11 T12 T13 T14 T15 T16 VSS',
             'X0 VSS VSS VSS rppd w=10u l=3.6u b=0 postsim=1']
    wired = dict(wires)
    for i in range(16):
        start = f'T{i:02d}'
        if i in wired:
            lines.append(f'R{i} T{i:02d} W{i} {wired[i]}')
            start = f'W{i}'
        lines.append(f'X{i + 1} {start} T{i + 1:02d} VSS rppd w=10u l=3.6u b=0 postsim=1')
    lines.append('C1 T05 VSS 1e-15')
    if garble:
        lines.append('R99 T03 T04 garbled')
    lines.append('.ends ladder')
    path = tmp_path / 'ladder.spice'
    path.write_text('\n'.join(lines) + '\n')
    return str(path)


def errors(volts):
    return {k: abs(volts[f'T{k:02d}'] - (taps.VREFN + k * (taps.VREFP - taps.VREFN) / 16)) for k in range(1, 16)}


def test_equal_segments_divide_evenly_and_draw_the_divider_current(tmp_path):
    volts, current = taps.solve(taps.elements(extracted(tmp_path)), RSH, TEMP)
    assert max(errors(volts).values()) == pytest.approx(0.0, abs=1e-12)
    segment = taps.rppd_ohm(10e-6, 3.6e-6, RSH, TEMP, 1)
    assert current == pytest.approx(0.2 / (16 * segment), rel=1e-9)


def test_one_wire_moves_the_taps_as_the_divider_formula_says(tmp_path):
    volts, _ = taps.solve(taps.elements(extracted(tmp_path, wires=[(0, 2.0)])), RSH, TEMP)
    segment = taps.rppd_ohm(10e-6, 3.6e-6, RSH, TEMP, 1)
    expected = 0.2 * 2.0 * (15 / 16) / (16 * segment + 2.0)     # tap 1, from the divider formula
    assert errors(volts)[1] == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize('wires, worst', [([(2, 1.0), (13, 2.0)], 13), ([(2, 2.0), (13, 1.0)], 3)])
def test_the_worst_tap_follows_the_larger_wire_in_either_order(tmp_path, wires, worst):
    volts, _ = taps.solve(taps.elements(extracted(tmp_path, wires=wires)), RSH, TEMP)
    found = errors(volts)
    assert max(found, key=found.get) == worst


def test_a_garbled_netlist_fails(tmp_path):
    with pytest.raises(ValueError):
        taps.elements(extracted(tmp_path, garble=True))


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        taps.elements(str(tmp_path / 'none.spice'))
