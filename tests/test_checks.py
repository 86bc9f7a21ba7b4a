import pytest

from cases import pair_layouts as cases
from hakmatchcells.checks import __main__ as cli
from hakmatchcells.checks import centroid, gds


def run(check, generated, tmp_path):
    return cli.run(check, cases.write(generated, tmp_path / 'case.gds'))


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
    assert result == 'PASS' and '4 A, 4 B' in text


def test_centroid_sees_roles_through_the_wiring(tmp_path):
    layout, top = gds.read(cases.write(cases.reference(), tmp_path / 'pair.gds'))
    grouped = centroid.roles(gds.devices(layout, top))
    assert sorted((role, len(units)) for role, units in grouped.items()) == [
        ('A', 4), ('B', 4), ('dummy', 4)]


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


# INPUTS
@pytest.mark.parametrize('check', sorted(cli.CHECKS))
def test_missing_layout_is_an_error(check, tmp_path):
    result, text = cli.run(check, str(tmp_path / 'none.gds'))
    assert result == 'ERROR' and 'no such layout' in text


@pytest.mark.parametrize('check', sorted(cli.CHECKS))
def test_garbled_layout_is_an_error(check, tmp_path):
    path = cases.write(cases.reference(), tmp_path / 'pair.gds')
    data = open(path, 'rb').read()
    with open(path, 'wb') as out:
        out.write(data[:len(data) // 3])
    result, text = cli.run(check, path)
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
