import math
import os

import pytest

from hakmatchcells.analysis import offset

KIT = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2')


def netlist(tmp_path, units=12, latch=('PAP', 'PAN'), widths=('2u', '2u'), fingers=16):
    lines = ['.subckt comparator VINP VINN VREFP VREFN VBN CLK RST Q QB PAP PAN VDD VSS']
    for base in ('VINP', 'VREFP', 'VINN', 'VREFN'):
        lines += [f'X{base}{i} C {base} E VSS npn13g2 nx=1' for i in range(units)]
    for gate, width in zip(latch, widths):
        lines += [f'X{gate}{i} D {gate} T VSS sg13_lv_nmos ad=0.1p w={width} l=0.25u' for i in range(fingers)]
    lines.append('.ends comparator')
    path = tmp_path / 'comparator.spice'
    path.write_text('\n'.join(lines) + '\n')
    return str(path)


def runs(tmp_path, sigma=(1.5, 1.0), gain=2.0, samples=40, drop=None, together=False):
    """Sample logs whose preamplifier crossing and latch part have exactly the given sigmas at every corner, or
    at each corner its own where sigma maps corners to pairs. The two parts follow sign patterns that are
    uncorrelated over every four samples, or the same pattern where together is set."""
    folder = tmp_path / 'spec' / 'offset'
    for corner in offset.CORNERS:
        preamp, part = sigma[corner] if isinstance(sigma, dict) else sigma
        for i in range(samples):
            first = 1 if i % 2 else -1
            second = first if together else (1 if (i // 2) % 2 else -1)
            scale = math.sqrt((samples - 1) / samples)
            run = folder / f'{corner}_sample_{i + 1}'
            run.mkdir(parents=True)
            text = {'offset_mv': (first * preamp + second * part) * scale, 'preamp_mv': first * preamp * scale,
                    'gain': gain}
            (run / 'run.log').write_text(''.join(f'{name} = {value}\n' for name, value in text.items()
                                                 if name != drop))
    return str(tmp_path / 'spec')


FACTORS = {'typ': 1.1, 'slow_cold': 1.2, 'fast_hot': 1.3}


def factors(tmp_path, table=FACTORS):
    path = tmp_path / 'factors.csv'
    path.write_text('# run: a test table\ncorner,factor\n' + ''.join(f'{k},{v}\n' for k, v in table.items()))
    return str(path)


def hand(corner, units=12, area=8.0, gain=2.0):
    """Hand figures of the HBT part and the latch part."""
    vt = 8.617333262e-5 * (offset.CORNERS[corner] + 273.15) * 1e3
    return 2 * vt * 0.1 / math.sqrt(units), FACTORS[corner] * math.sqrt(2) * 3.9 / math.sqrt(area) / gain


def test_kit_coefficient_is_read_from_the_library():
    assert offset.vt_coefficient(KIT) == pytest.approx(3.9)


def test_missing_and_garbled_library(tmp_path):
    with pytest.raises(offset.OffsetError, match='no such mismatch library'):
        offset.vt_coefficient(str(tmp_path))
    library = tmp_path.joinpath(*offset.MISMATCH_LIBRARY)
    library.parent.mkdir(parents=True)
    library.write_text('.param sg13g2_lv_nmos_delvto_mm = x\n')
    with pytest.raises(offset.OffsetError, match='not a number'):
        offset.vt_coefficient(str(tmp_path))
    library.write_text('* nothing\n')
    with pytest.raises(offset.OffsetError, match='0 definitions'):
        offset.vt_coefficient(str(tmp_path))


def test_units_and_latch_area_from_the_netlist(tmp_path):
    assert offset.devices(netlist(tmp_path)) == (12, pytest.approx(8.0))


def test_pieces_of_an_extracted_net_count_as_the_net(tmp_path):
    path = netlist(tmp_path, latch=('PAP__label10xt25', 'PAN__label11xt25'))
    assert offset.devices(path) == (12, pytest.approx(8.0))
    path = netlist(tmp_path, latch=('PAP__label10xt25', 'PAN_OTHER'))
    with pytest.raises(offset.OffsetError, match='missing or unequal'):
        offset.devices(path)


@pytest.mark.parametrize('changes, message', [
    (dict(latch=('PAP', 'PAX')), 'missing or unequal'),
    (dict(widths=('2u', '2.1u')), 'missing or unequal'),
    (dict(widths=('2.1u', '2u')), 'missing or unequal'),
    (dict(units=0), 'no units'),
    (dict(widths=('2x', '2x')), 'not a size'),
])
def test_bad_netlists(tmp_path, changes, message):
    with pytest.raises(offset.OffsetError, match=message):
        offset.devices(netlist(tmp_path, **changes))


def test_missing_netlist(tmp_path):
    with pytest.raises(offset.OffsetError, match='no such netlist'):
        offset.devices(str(tmp_path / 'none.spice'))


def test_hand_figures_at_typical(tmp_path):
    _, _, _, corners = offset.compare(runs(tmp_path), netlist(tmp_path), KIT, factors(tmp_path))
    typ = corners[0]
    vt = 8.617333262e-5 * 300.15 * 1e3
    assert typ.hbt_mv == pytest.approx(2 * vt * 0.1 / math.sqrt(12))       # 1.49 mV
    assert typ.latch_mv == pytest.approx(1.1 * math.sqrt(2) * 3.9 / math.sqrt(8) / 2)
    assert typ.preamp_mv == pytest.approx(1.5) and typ.latch_part_mv == pytest.approx(1.0)
    assert typ.total_mv == pytest.approx(math.hypot(1.5, 1.0)) and typ.correlation == pytest.approx(0.0, abs=1e-9)


def test_the_latch_part_is_each_sample_less_its_preamplifier_crossing(tmp_path):
    # fully correlated parts add: the total is 2.5 mV, the part still 1.0 mV
    _, _, _, corners = offset.compare(runs(tmp_path, together=True), netlist(tmp_path), KIT, factors(tmp_path))
    assert corners[2].latch_part_mv == pytest.approx(1.0) and corners[2].total_mv == pytest.approx(2.5)
    assert corners[2].correlation == pytest.approx(1.0)


@pytest.mark.parametrize('which, factor, status', [
    (0, 0.69, 1), (0, 0.71, 0), (0, 1.39, 0), (0, 1.41, 1),
    (1, 0.69, 1), (1, 0.71, 0), (1, 1.39, 0), (1, 1.41, 1),
])
@pytest.mark.parametrize('corner', list(offset.CORNERS))
def test_ratio_limits(tmp_path, which, factor, status, corner):
    sigma = {name: hand(name) for name in offset.CORNERS}
    figures = list(sigma[corner])
    figures[which] *= factor
    sigma[corner] = tuple(figures)
    arguments = [runs(tmp_path, sigma=sigma), netlist(tmp_path), '--kit', KIT, '--factors', factors(tmp_path)]
    assert offset.main(arguments) == status


def test_a_total_past_its_hand_figure_fails_where_both_parts_pass(tmp_path):
    # equal parts that move together: each ratio 1.0, the total sqrt(2) = 1.414 of hand
    sigma = {name: (hand(name)[0], hand(name)[0]) for name in offset.CORNERS}
    table = {name: hand(name)[0] / (math.sqrt(2) * 3.9 / math.sqrt(8) / 2) for name in offset.CORNERS}
    arguments = [runs(tmp_path, sigma=sigma, together=True), netlist(tmp_path), '--kit', KIT,
                 '--factors', factors(tmp_path, table)]
    assert offset.main(arguments) == 1


def test_a_corner_without_a_factor_is_an_error(tmp_path, capsys):
    table = {'typ': 1.1, 'slow_cold': 1.2}
    assert offset.main([runs(tmp_path), netlist(tmp_path), '--kit', KIT, '--factors', factors(tmp_path, table)]) == 2
    assert "no latch factor for corner 'fast_hot'" in capsys.readouterr().out


def test_a_missing_factor_table_is_an_error(tmp_path, capsys):
    arguments = [runs(tmp_path), netlist(tmp_path), '--kit', KIT, '--factors', str(tmp_path / 'none.csv')]
    assert offset.main(arguments) == 2
    assert 'no latch factors' in capsys.readouterr().out


@pytest.mark.parametrize('numbers, count', [('1-40', 40), ('41-300', 20), ('5-5', None), ('61-70', None)])
def test_a_range_takes_only_its_samples(tmp_path, numbers, count):
    spec = runs(tmp_path, samples=60)
    first, last = (int(n) for n in numbers.split('-'))
    if count is None:
        with pytest.raises(offset.OffsetError, match='a sigma needs two or more'):
            offset.compare(spec, netlist(tmp_path), KIT, factors(tmp_path), (first, last))
        return
    _, _, _, corners = offset.compare(spec, netlist(tmp_path), KIT, factors(tmp_path), (first, last))
    assert [corner.samples for corner in corners] == [count] * 3


@pytest.mark.parametrize('text', ['40-1', '1:40', 'x-4', ''])
def test_a_garbled_range_is_refused(tmp_path, text):
    with pytest.raises(SystemExit):
        offset.main([runs(tmp_path), netlist(tmp_path), '--kit', KIT, '--samples', text])


def test_missing_figure_is_an_error(tmp_path, capsys):
    assert offset.main([runs(tmp_path, drop='gain'), netlist(tmp_path), '--kit', KIT, '--factors',
                        factors(tmp_path)]) == 2
    assert 'no gain' in capsys.readouterr().out


def test_garbled_figure_is_an_error(tmp_path, capsys):
    spec = runs(tmp_path)
    log = tmp_path / 'spec' / 'offset' / 'typ_sample_3' / 'run.log'
    log.write_text(log.read_text().replace('gain = 2.0', 'gain = nan?'))
    assert offset.main([spec, netlist(tmp_path), '--kit', KIT, '--factors', factors(tmp_path)]) == 2
    assert 'not a number' in capsys.readouterr().out


def test_too_few_samples_is_an_error(tmp_path, capsys):
    assert offset.main([runs(tmp_path, samples=1), netlist(tmp_path), '--kit', KIT, '--factors',
                        factors(tmp_path)]) == 2
    assert 'a sigma needs two or more' in capsys.readouterr().out


def test_missing_runs_is_an_error(tmp_path, capsys):
    assert offset.main([str(tmp_path), netlist(tmp_path), '--kit', KIT]) == 2


def test_one_corner_alone_needs_only_its_samples(tmp_path):
    spec = runs(tmp_path)
    for name in ('typ', 'slow_cold'):
        for folder in (tmp_path / 'spec' / 'offset').glob(f'{name}_sample_*'):
            for log in folder.iterdir():
                log.unlink()
            folder.rmdir()
    _, _, _, corners = offset.compare(spec, netlist(tmp_path), KIT, factors(tmp_path), only='fast_hot')
    assert [corner.name for corner in corners] == ['fast_hot']
    with pytest.raises(offset.OffsetError, match='0 samples at typ'):
        offset.compare(spec, netlist(tmp_path), KIT, factors(tmp_path))


def test_an_unknown_corner_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        offset.main([runs(tmp_path), netlist(tmp_path), '--kit', KIT, '--corner', 'nocorner'])


def test_an_unknown_corner_is_an_error_in_the_comparison_too(tmp_path):
    with pytest.raises(offset.OffsetError, match='nocorner: not a corner'):
        offset.compare(runs(tmp_path), netlist(tmp_path), KIT, factors(tmp_path), only='nocorner')
