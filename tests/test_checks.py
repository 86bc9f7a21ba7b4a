import os
import subprocess
import sys

import pytest

from cases import pair_layouts as cases
from hakmatchcells.checks import __main__ as cli
from hakmatchcells.checks import centroid, gds


@pytest.fixture(scope='module')
def unit_at_row_end(tmp_path_factory):
    """(layout, top cell) of the reference pair built with the pair_unit_to_row_end fault patch."""
    return cases.planted('pair_unit_to_row_end', tmp_path_factory.mktemp('planted'))


def nested(layout_and_top, levels, path):
    """Write a copy of the layout with its top cell placed `levels` cells down; the file's path."""
    layout = layout_and_top[0].dup()
    return cases.write_layout(cases.nest(layout, layout.cell(layout_and_top[1].name), levels), path)


def run(check, generated, tmp_path):
    status, text, _ = cli.run(check, cases.write(generated, tmp_path / 'case.gds'))
    return status, text


# CENTROID
@pytest.mark.parametrize('dx, dy, status', [
    (5, 0, 'PASS'), (10, 0, 'FAIL'), (0, 5, 'PASS'), (0, 10, 'FAIL'), (-5, -5, 'PASS'), (-10, 0, 'FAIL'),
])
def test_centroid_limit_is_one_grid_step(dx, dy, status, tmp_path):
    # all four B units move, so the B centroid moves by exactly (dx, dy)
    result, text = run('centroid', cases.shift_role(cases.reference(), 'B', dx, dy), tmp_path)
    assert result == status, text


@pytest.mark.parametrize('dx, dy, axis', [(10, 5, 'x'), (5, 10, 'y'), (15, 10, 'x'), (10, 15, 'y')])
def test_centroid_reports_the_larger_axis(dx, dy, axis, tmp_path):
    result, text = run('centroid', cases.shift_role(cases.reference(), 'B', dx, dy), tmp_path)
    assert result == 'FAIL'
    assert f'+{max(dx, dy)}.00 nm in {axis}' in text


def test_centroid_of_the_reference_pair(tmp_path):
    result, text = run('centroid', cases.reference(), tmp_path)
    assert result == 'PASS' and 'roles from C: 4 on CA, 4 on CB' in text


def test_centroid_sees_roles_through_the_wiring(tmp_path):
    layout, top = gds.read(cases.write(cases.reference(), tmp_path / 'pair.gds'))
    (array,) = gds.arrays(layout, top)
    terminal, grouped = centroid.roles(array.devices)
    assert terminal == 'C'
    assert sorted((role, len(units)) for role, units in grouped.items()) == [('CA', 4), ('CB', 4)]
    assert sum(centroid.is_dummy(device) for device in array.devices) == 4


def test_centroid_of_an_a_unit_at_the_row_end(unit_at_row_end, tmp_path):
    result, text, _ = cli.run('centroid', nested(unit_at_row_end, 0, tmp_path / 'case.gds'))
    assert result == 'FAIL' and '-6000.00 nm in x' in text


# ROLES FROM ANOTHER TERMINAL
def test_roles_from_the_bases_where_the_collectors_are_shared(tmp_path):
    result, text = run('centroid', cases.share_collectors(cases.reference()), tmp_path)
    assert result == 'PASS' and 'roles from B: 4 on BA, 4 on BB' in text


def test_shared_collectors_with_the_b_units_moved(tmp_path):
    generated = cases.shift_role(cases.share_collectors(cases.reference()), 'B', 10, 0)
    result, text = run('centroid', generated, tmp_path)
    assert result == 'FAIL' and 'roles from B' in text and '+10.00 nm in x' in text


def test_unlabelled_roles_are_an_error(tmp_path):
    result, text = run('centroid', cases.drop_labels(cases.reference()), tmp_path)
    assert result == 'ERROR' and 'unlabelled net' in text


# DUMMIES
def test_dummies_of_the_reference_pair(tmp_path):
    assert run('dummies', cases.reference(), tmp_path)[0] == 'PASS'


@pytest.mark.parametrize('row, end', [(0, 'left'), (0, 'right'), (1, 'left'), (1, 'right')])
def test_dummies_missing_at_one_end(row, end, tmp_path):
    result, text = run('dummies', cases.drop_row_end(cases.reference(), row, end), tmp_path)
    assert result == 'FAIL'
    assert f'the {end} end of the row' in text and text.count('end of the row') == 1


def test_dummies_left_out(tmp_path):
    result, text = run('dummies', cases.reference(dummies=False), tmp_path)
    assert result == 'FAIL' and text.count('end of the row') == 4


# RING
def test_ring_of_the_reference_pair(tmp_path):
    assert run('ring', cases.reference(), tmp_path)[0] == 'PASS'


def test_ring_left_out(tmp_path):
    result, text = run('ring', cases.reference(ring=False), tmp_path)
    assert result == 'FAIL' and 'no closed p+ ring' in text


def test_ring_cut_open(tmp_path):
    generated = cases.reference()
    left, right = cases.ring_left_side(generated)
    result, text = run('ring', cases.cut(generated, 'Activ', cases.db.Box(left - 10, 3000, right + 10, 3300)),
                       tmp_path)
    assert result == 'FAIL' and 'no closed p+ ring' in text


def test_ring_with_a_gap_in_its_metal(tmp_path):
    generated = cases.reference()
    left, right = cases.ring_left_side(generated)
    result, text = run('ring', cases.cut(generated, 'Metal1', cases.db.Box(left, 3000, left + 5, 3005)),
                       tmp_path)
    assert result == 'FAIL' and 'no Metal1' in text


@pytest.mark.parametrize('gap, status', [(2000, 'PASS'), (2010, 'FAIL')])
def test_ring_contact_reach(gap, status, tmp_path):
    result, text = run('ring', cases.contact_gap(cases.reference(), gap), tmp_path)
    assert result == status, text


# ARRAYS AT ANY DEPTH
@pytest.mark.parametrize('levels', [1, 2])
@pytest.mark.parametrize('check', sorted(cli.CHECKS))
def test_nested_reference_pair_passes(check, levels, tmp_path):
    generated = cases.reference()
    path = nested((generated.layout, generated.cell), levels, tmp_path / 'nested.gds')
    result, text, _ = cli.run(check, path)
    assert result == 'PASS', text
    assert f'level{levels}/' in text and text.count('npn_pair@') == 1


@pytest.mark.parametrize('levels', [1, 2])
def test_nested_pair_with_an_a_unit_at_the_row_end(levels, unit_at_row_end, tmp_path):
    path = nested(unit_at_row_end, levels, tmp_path / 'nested.gds')
    assert cli.run('centroid', path)[0] == 'FAIL'
    assert cli.run('dummies', path)[0] == 'PASS'
    assert cli.run('ring', path)[0] == 'PASS'


@pytest.mark.parametrize('offsets, status, worst', [
    ((10, 20), 'FAIL', 20), ((20, 10), 'FAIL', 20),
    ((5, 10), 'FAIL', 10), ((10, 5), 'FAIL', 10),
    ((0, 5), 'PASS', 5), ((5, 0), 'PASS', 5),
])
def test_two_arrays_report_the_worse(offsets, status, worst, tmp_path):
    pairs = cases.pairs_in_one_layout(2)
    for generated, dx in zip(pairs, offsets):
        cases.shift_role(generated, 'B', dx, 0)
    path = cases.write_layout(cases.parent_of(pairs), tmp_path / 'two.gds')
    result, text, results = cli.run('centroid', path)
    assert result == status
    named = f'pair{offsets.index(worst) + 1}@{80 * offsets.index(worst)},0'
    assert f'worst of 2 arrays is parent/{named}: ' in text and f'+{worst}.00 nm in x' in text
    assert [entry[1] for entry in results] == ['parent/pair1@0,0', 'parent/pair2@80,0']


@pytest.mark.parametrize('broken', [0, 1])
def test_an_array_that_cannot_be_judged_makes_the_layout_an_error(broken, tmp_path):
    pairs = cases.pairs_in_one_layout(2)
    cases.drop_labels(pairs[broken])
    cases.shift_role(pairs[1 - broken], 'B', 10, 0)
    path = cases.write_layout(cases.parent_of(pairs), tmp_path / 'two.gds')
    result, text, _ = cli.run('centroid', path)
    assert result == 'ERROR' and f'pair{broken + 1}@' in text


def test_one_cell_placed_twice_is_reported_at_both_places(tmp_path):
    generated = cases.shift_role(cases.reference(), 'B', 10, 0)
    layout = generated.layout
    parent = layout.create_cell('parent')
    for x in (0, 80000):
        parent.insert(cases.db.CellInstArray(generated.cell.cell_index(), cases.db.Trans(x, 0)))
    result, _, results = cli.run('centroid', cases.write_layout(layout, tmp_path / 'twice.gds'))
    assert result == 'FAIL'
    assert [(entry[0], entry[1]) for entry in results] == [
        ('FAIL', 'parent/npn_pair@0,0'), ('FAIL', 'parent/npn_pair@80,0')]


@pytest.mark.parametrize('check', sorted(cli.CHECKS))
def test_parent_without_an_array_is_an_error(check, tmp_path):
    layout = cases.pdk.new_layout()
    parent = layout.create_cell('parent')
    child = layout.create_cell('child')
    cases.draw.box(child, 'Metal1', 0, 0, 1000, 1000)
    parent.insert(cases.db.CellInstArray(child.cell_index(), cases.db.Trans(0, 0)))
    result, text, _ = cli.run(check, cases.write_layout(layout, tmp_path / 'parent.gds'))
    assert result == 'ERROR' and 'no matched array' in text


def test_command_line_on_a_pair_two_levels_down(unit_at_row_end, tmp_path):
    generated = cases.reference()
    good = nested((generated.layout, generated.cell), 2, tmp_path / 'good.gds')
    bad = nested(unit_at_row_end, 2, tmp_path / 'bad.gds')
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

    def command(*paths):
        return subprocess.run([sys.executable, '-m', 'hakmatchcells.checks', 'centroid', *paths], cwd=root,
                              capture_output=True, text=True)

    passed, failed = command(good), command(bad)
    assert passed.returncode == 0 and passed.stdout.startswith('PASS centroid good: level2/level1@50,20/')
    assert failed.returncode == 1 and failed.stdout.startswith('FAIL centroid bad: level2/level1@50,20/')


# INPUTS
@pytest.mark.parametrize('check', sorted(cli.CHECKS))
def test_missing_layout_is_an_error(check, tmp_path):
    result, text, _ = cli.run(check, str(tmp_path / 'none.gds'))
    assert result == 'ERROR' and 'no such layout' in text


@pytest.mark.parametrize('check', sorted(cli.CHECKS))
def test_garbled_layout_is_an_error(check, tmp_path):
    path = cases.write(cases.reference(), tmp_path / 'pair.gds')
    data = open(path, 'rb').read()
    with open(path, 'wb') as out:
        out.write(data[:len(data) // 3])
    result, text, _ = cli.run(check, path)
    assert result == 'ERROR', text


@pytest.mark.parametrize('check', sorted(cli.CHECKS))
def test_layout_without_devices_is_an_error(check, tmp_path):
    layout = cases.pdk.new_layout()
    layout.create_cell('empty')
    path = str(tmp_path / 'empty.gds')
    layout.write(path)
    assert cli.run(check, path)[0] == 'ERROR'


def test_command_line_exit_codes(tmp_path, capsys):
    good = cases.write(cases.reference(), tmp_path / 'good.gds')
    bad = cases.write(cases.shift_role(cases.reference(), 'B', 10, 0), tmp_path / 'bad.gds')
    assert cli.main(['centroid', good]) == 0
    assert cli.main(['centroid', good, bad]) == 1
    assert cli.main(['centroid', bad, str(tmp_path / 'none.gds')]) == 2
    assert cli.main(['nocheck', good]) == 2


# CMOS CELLS
def cmos_cell(layout, name, kinds):
    cell = layout.create_cell(name)
    for i, kind in enumerate(kinds):
        device = cases.pdk.pcell(layout, kind, w='1u', l='0.13u', ng=1)
        cell.insert(cases.db.CellInstArray(device.cell_index(), cases.db.Trans(i * 3000, 0)))
    return cell


@pytest.mark.parametrize('check', sorted(cli.CHECKS))
def test_a_cmos_cell_is_not_an_array(check, tmp_path):
    generated = cases.reference()
    layout = generated.layout
    parent = layout.create_cell('parent')
    parent.insert(cases.db.CellInstArray(generated.cell.cell_index(), cases.db.Trans(0, 0)))
    logic = cmos_cell(layout, 'logic', ['nmos', 'pmos'])
    parent.insert(cases.db.CellInstArray(logic.cell_index(), cases.db.Trans(0, 60000)))
    _, _, results = cli.run(check, cases.write_layout(layout, tmp_path / 'parent.gds'))
    assert [entry[1] for entry in results] == ['parent/npn_pair@0,0']


@pytest.mark.parametrize('check', sorted(cli.CHECKS))
def test_nmos_only_cell_is_still_an_array(check, tmp_path):
    layout = cases.pdk.new_layout()
    cmos_cell(layout, 'row', ['nmos', 'nmos'])
    result, text, _ = cli.run(check, cases.write_layout(layout, tmp_path / 'row.gds'))
    assert 'no matched array' not in text


@pytest.mark.parametrize('check', sorted(cli.CHECKS))
def test_only_cmos_cells_is_an_error(check, tmp_path):
    layout = cases.pdk.new_layout()
    parent = layout.create_cell('parent')
    logic = cmos_cell(layout, 'logic', ['pmos', 'nmos'])
    parent.insert(cases.db.CellInstArray(logic.cell_index(), cases.db.Trans(0, 0)))
    result, text, _ = cli.run(check, cases.write_layout(layout, tmp_path / 'parent.gds'))
    assert result == 'ERROR' and 'no matched array' in text
