import math
import os
import shutil
import statistics

import pytest

from hakmatchcells.analysis import linearity, offset

KIT = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2')
LSB = linearity.LSB
IDEAL = [(k - 8) * LSB for k in range(1, 16)]


def ideal(**moved):
    """The ideal thresholds, with tNN=volts added to some of them."""
    thresholds = list(IDEAL)
    for name, shift in moved.items():
        thresholds[int(name[1:]) - 1] += shift
    return thresholds


# DNL AND INL
def test_one_threshold_moved_up_by_5_mv_widens_one_code_and_narrows_the_next():
    # t09 at +30 mV: code 8 spans t08 to t09, 30 mV = 1.2 LSB, and code 9 spans t09 to t10, 20 mV = 0.8 LSB
    dnl, inl = linearity.linearity(ideal(t09=0.005))
    assert dnl[7] == pytest.approx(0.2) and dnl[8] == pytest.approx(-0.2)
    assert [round(value, 12) for i, value in enumerate(dnl) if i not in (7, 8)] == [0.0] * 12
    assert inl[8] == pytest.approx(0.2)
    assert [round(value, 12) for i, value in enumerate(inl) if i != 8] == [0.0] * 14


def test_a_whole_ladder_offset_shows_in_inl_and_not_in_dnl():
    dnl, inl = linearity.linearity([threshold + 0.0125 for threshold in IDEAL])
    assert linearity.worst(dnl) == pytest.approx(0.0, abs=1e-12)
    assert inl == pytest.approx([0.5] * 15)


def test_a_gain_error_grows_inl_towards_both_ends():
    dnl, inl = linearity.linearity([threshold * 1.02 for threshold in IDEAL])
    assert dnl == pytest.approx([0.02] * 14)
    assert inl[0] == pytest.approx(-0.14) and inl[14] == pytest.approx(0.14) and inl[7] == pytest.approx(0.0)


@pytest.mark.parametrize('shift, dnl_worst, inl_worst', [
    (0.0125025, 0.5001, 0.5001),       # t09 up: code 8 is 1.5001 LSB wide
    (-0.0125025, 0.5001, 0.5001),      # t09 down: code 8 is 0.4999 LSB wide
    (0.0124975, 0.4999, 0.4999),
    (-0.0124975, 0.4999, 0.4999),
])
def test_just_past_and_just_inside_half_an_lsb_on_each_side(shift, dnl_worst, inl_worst):
    dnl, inl = linearity.linearity(ideal(t09=shift))
    assert linearity.worst(dnl) == pytest.approx(dnl_worst, abs=1e-9)
    assert linearity.worst(inl) == pytest.approx(inl_worst, abs=1e-9)


@pytest.mark.parametrize('first, second', [(0.003, -0.004), (-0.004, 0.003)])
def test_the_largest_magnitude_wins_in_either_order(first, second):
    dnl, inl = linearity.linearity(ideal(t03=first, t12=second))
    assert linearity.worst(inl) == pytest.approx(0.16)
    assert linearity.worst(dnl) == pytest.approx(0.16)


def test_thresholds_out_of_order_give_a_dnl_below_minus_one():
    dnl, _ = linearity.linearity(ideal(t05=0.03))
    assert min(dnl) == pytest.approx(-1.2)


# SWEEP READING
def sweep_text(points=None, names=None, gains=None, thresholds=IDEAL, path_error=0.0):
    """A folded sweep as ngspice's wrdata writes it, with linear outputs gain (vd - t)."""
    names = names or ['v-sweep', 'vd'] + linearity.output_names()
    gains = gains or [2.5] * 15
    inputs = linearity.fold() if points is None else points
    lines = [' '.join(names)]
    for i, vd in enumerate(inputs):
        error = path_error if i > len(inputs) // 3 else 0.0
        values = [gain * (vd - threshold) + error for gain, threshold in zip(gains, thresholds)]
        lines.append(' '.join(f'{value:.9e}' for value in [i * 0.01, vd] + values))
    return '\n'.join(lines) + '\n'


def write(tmp_path, text):
    path = tmp_path / 'sweep.txt'
    path.write_text(text)
    return str(path)


def test_the_fold_runs_up_from_zero_then_down_to_the_far_end():
    points = linearity.fold()
    assert len(points) == 61
    assert points[:3] == pytest.approx([0.0, 0.01, 0.02])
    assert points[20] == pytest.approx(0.2) and points[21] == pytest.approx(0.19) and points[-1] == pytest.approx(-0.2)


def test_a_linear_sweep_gives_back_its_thresholds_and_gains(tmp_path):
    thresholds = [threshold + 0.0013 * (-1) ** k for k, threshold in enumerate(IDEAL)]
    gains = [2.0 + 0.1 * k for k in range(15)]
    inputs, outputs = linearity.read_sweep(write(tmp_path, sweep_text(gains=gains, thresholds=thresholds)))
    found = linearity.crossings(*linearity.falling_leg(inputs, outputs))
    assert [crossing.threshold for crossing in found] == pytest.approx(thresholds, abs=1e-9)
    assert [crossing.gain for crossing in found] == pytest.approx(gains, rel=1e-6)


def test_the_falling_leg_runs_from_the_negative_end_up():
    inputs, _ = linearity.falling_leg(linearity.fold(), [[0.0] * 15 for _ in range(61)])
    assert inputs[0] == pytest.approx(-0.2) and inputs[-1] == pytest.approx(0.2) and len(inputs) == 41


def test_a_missing_sweep_fails(tmp_path):
    with pytest.raises(linearity.LinearityError, match='no sweep'):
        linearity.read_sweep(str(tmp_path / 'sweep.txt'))


def test_an_empty_sweep_fails(tmp_path):
    with pytest.raises(linearity.LinearityError, match='empty'):
        linearity.read_sweep(write(tmp_path, '\n'))


def test_a_short_sweep_fails(tmp_path):
    inputs, outputs = linearity.read_sweep(write(tmp_path, sweep_text(points=linearity.fold()[:50])))
    with pytest.raises(linearity.LinearityError, match='50 points, not 61'):
        linearity.falling_leg(inputs, outputs)


def test_a_sweep_on_another_grid_fails(tmp_path):
    points = linearity.fold()
    points[30] += 0.001
    inputs, outputs = linearity.read_sweep(write(tmp_path, sweep_text(points=points)))
    with pytest.raises(linearity.LinearityError, match='where'):
        linearity.falling_leg(inputs, outputs)


@pytest.mark.parametrize('damage, words', [
    (lambda text: text.replace('d07', 'd7'), 'columns'),
    (lambda text: text.replace(' d15', ''), 'columns'),
    (lambda text: text.replace('2.000000000e-02', 'garbled', 1), 'not numbers'),
    (lambda text: text.replace('2.000000000e-02', 'nan', 1), 'not finite'),
    (lambda text: text.rsplit(' ', 1)[0] + '\n', 'fields'),
])
def test_a_garbled_sweep_fails(damage, words, tmp_path):
    with pytest.raises(linearity.LinearityError, match=words):
        linearity.read_sweep(write(tmp_path, damage(sweep_text())))


def test_legs_that_disagree_fail_as_a_path_dependent_state(tmp_path):
    inputs, outputs = linearity.read_sweep(write(tmp_path, sweep_text(path_error=1.05e-3)))
    with pytest.raises(linearity.LinearityError, match='depends on the path'):
        linearity.falling_leg(inputs, outputs)


def test_legs_within_the_agreement_pass(tmp_path):
    inputs, outputs = linearity.read_sweep(write(tmp_path, sweep_text(path_error=0.95e-3)))
    linearity.falling_leg(inputs, outputs)


# CROSSINGS
def leg(values):
    inputs = [-0.2 + 0.01 * i for i in range(41)]
    return inputs, [[value] for value in values]


def test_an_output_with_the_wrong_sense_fails():
    inputs, outputs = leg([-2.5 * (vd - 0.05) for vd in [-0.2 + 0.01 * i for i in range(41)]])
    with pytest.raises(linearity.LinearityError, match='wrong sense'):
        linearity.crossings(inputs, outputs)


def test_an_output_that_never_crosses_fails():
    with pytest.raises(linearity.LinearityError, match='does not cross'):
        linearity.crossings(*leg([0.1] * 41))


def test_an_output_that_crosses_three_times_fails():
    with pytest.raises(linearity.LinearityError, match='3 times'):
        linearity.crossings(*leg([-0.1] * 10 + [0.1] * 5 + [-0.1] * 5 + [0.1] * 21))


def test_a_crossing_on_a_grid_point_is_that_point():
    values = [vd - 0.05 for vd in [-0.2 + 0.01 * i for i in range(41)]]
    values[25] = 0.0
    (found,) = linearity.crossings(*leg(values))
    assert found.threshold == pytest.approx(0.05)


# LATCH TERM
def hierarchical(gates=('INP', 'INN'), widths=('32u', '32u'), multiplier=None):
    latch = ['.subckt latch INP INN CLK Q VDD VSS']
    for gate, width in zip(gates, widths):
        extra = f' m={multiplier}' if multiplier else ''
        latch.append(f'XM{gate} D{gate} {gate} TAIL VSS sg13_lv_nmos w={width} l=0.25u ng=16{extra}')
    latch += ['XMT TAIL CLK VSS VSS sg13_lv_nmos w=2u l=0.25u ng=2', '.ends latch']
    slice_ = ['.subckt comparator PAP PAN CLK VDD VSS', 'XL PAP PAN CLK Q VDD VSS latch',
              'XR1 VDD PAP VSS rppd w=3u l=21u b=0', '.ends comparator']
    top = ['.subckt frontend CLK VDD VSS PA01P PA01N PA02P', '+ PA02N PA03P PA03N']
    top += [f'xc{k:02d} PA{k:02d}P PA{k:02d}N CLK VDD VSS comparator' for k in range(1, 4)]
    top.append('.ends frontend')
    return '\n'.join(['* a case netlist'] + latch + slice_ + top) + '\n'


def test_latch_areas_are_found_through_the_hierarchy():
    assert linearity.latch_areas(hierarchical(), 'frontend', comparators=3) == pytest.approx([8.0] * 3)


def test_a_multiplier_counts_in_the_area():
    assert linearity.latch_areas(hierarchical(multiplier=2), 'frontend', comparators=3) == pytest.approx([16.0] * 3)


def test_latch_areas_of_a_flat_extracted_netlist_join_the_pieces_of_a_net():
    lines = ['.subckt frontend PA01P PA01N VSS']
    lines += [f'X{i} D PA01P__{i} T VSS sg13_lv_nmos w=2u l=0.25u' for i in range(16)]
    lines += [f'X{i + 16} D PA01N T VSS sg13_lv_nmos w=2u l=0.25u' for i in range(16)]
    lines.append('.ends frontend')
    assert linearity.latch_areas('\n'.join(lines), 'frontend', comparators=1) == pytest.approx([8.0])


def test_unequal_latch_inputs_fail():
    with pytest.raises(linearity.LinearityError, match='differ'):
        linearity.latch_areas(hierarchical(widths=('32u', '16u')), 'frontend', comparators=3)


def test_a_comparator_without_latch_inputs_fails():
    with pytest.raises(linearity.LinearityError, match='no latch input device'):
        linearity.latch_areas(hierarchical(gates=('CLK', 'CLK')), 'frontend', comparators=3)


def test_a_netlist_without_the_cell_fails():
    with pytest.raises(linearity.LinearityError, match='no .subckt flash4'):
        linearity.latch_areas(hierarchical(), 'flash4', comparators=3)


def test_the_latch_sigma_of_an_8_um2_input_pair_is_1_95_mv():
    # sqrt(2) x 3.9 mV um / sqrt(32 um x 0.25 um)
    assert linearity.latch_sigmas([8.0], 3.9) == pytest.approx([1.95e-3], rel=1e-3)


def crossing_set(count, gain):
    return [linearity.Crossing(k, 0.0, gain) for k in range(1, count + 1)]


def test_the_latch_term_has_sigma_over_gain():
    # a second computation of the term's size: 3000 draws against sigma_L / gain
    found = crossing_set(3000, 2.0)
    thresholds = linearity.with_latch(found, [2e-3] * 3000, seed=7)
    assert statistics.pstdev(thresholds) == pytest.approx(1e-3, rel=0.05)
    assert abs(statistics.mean(thresholds)) < 1e-4


def test_a_fixed_seed_gives_the_same_thresholds_twice_and_another_seed_others():
    found = crossing_set(15, 2.5)
    first = linearity.with_latch(found, [2e-3] * 15, seed=3)
    assert linearity.with_latch(found, [2e-3] * 15, seed=3) == first
    assert linearity.with_latch(found, [2e-3] * 15, seed=4) != first


def test_without_a_seed_the_latch_adds_nothing():
    found = [linearity.Crossing(k, IDEAL[k - 1], 2.5) for k in range(1, 16)]
    assert linearity.with_latch(found, [2e-3] * 15, seed=None) == IDEAL


@pytest.mark.parametrize('text, seed', [('', None), ('12', 12)])
def test_the_seed_comes_from_signoff(text, seed):
    assert linearity.seed_of(text) == seed


def test_a_garbled_seed_fails():
    with pytest.raises(linearity.LinearityError, match='not a whole number'):
        linearity.seed_of('1.5')


# BENCH
PORTS = (['VINP', 'VINN', 'VREFP', 'VREFN', 'IBIAS', 'CLK', 'RST', 'Q01']
         + [f'PA{k:02d}{side}' for k in range(1, 16) for side in 'PN'] + ['T01', 'VDD', 'VSS'])


def test_every_port_is_driven_or_observed():
    nets = linearity.connections(PORTS)
    assert nets[:3] == ['vinp', 'vinn', 'vrefp'] and nets[-1] == '0' and 'pa15n' in nets


def test_a_port_that_the_bench_does_not_know_fails():
    with pytest.raises(linearity.LinearityError, match='SEL'):
        linearity.connections(PORTS + ['SEL'])


def test_a_missing_port_fails():
    with pytest.raises(linearity.LinearityError, match='IBIAS, PA07N'):
        linearity.connections([port for port in PORTS if port not in ('IBIAS', 'PA07N')])


def test_ports_span_continuation_lines():
    text = '.subckt frontend VINP VINN\n+ VDD VSS\nX1 a b c\n.ends\n'
    assert linearity.subckt_ports(text, 'frontend') == ['VINP', 'VINN', 'VDD', 'VSS']


BEHAVIOURAL_THRESHOLDS = [(k - 8) * LSB + 0.0021 * math.sin(k) for k in range(1, 16)]


def behavioural_cell(tmp_path):
    """A cell whose outputs are linear in the input with known thresholds, and latches of 8 um2."""
    ports = ' '.join(PORTS)
    lines = [f'.subckt frontend {ports}']
    for k, threshold in enumerate(BEHAVIOURAL_THRESHOLDS, 1):
        lines.append(f'EP{k} PA{k:02d}P VSS VINP VINN {1.5 + 0.05 * k}')
        lines.append(f'VP{k} PA{k:02d}N VSS {(1.5 + 0.05 * k) * threshold}')
        for side in 'PN':
            lines.append(f'XM{k}{side} VDD PA{k:02d}{side} VSS VSS sg13_lv_nmos w=32u l=0.25u ng=16')
    lines += ['RB IBIAS VSS 10k', 'RQ Q01 VSS 10k', 'RT T01 VSS 10k', '.ends frontend']
    netlist = tmp_path / 'cells.spice'
    netlist.write_text('\n'.join(lines) + '\n')
    models = os.path.join(KIT, 'libs.tech', 'ngspice', 'models')
    header = tmp_path / 'header.spice'
    header.write_text(f'* typ\n.lib {models}/cornerMOSlv.lib mos_tt\n.temp 27\n.param vdd=1.2\n')
    return {'SIGNOFF_DIR': str(tmp_path), 'SIGNOFF_HEADER': str(header), 'SIGNOFF_NETLIST': str(netlist),
            'SIGNOFF_CORNER': 'typ', 'PDK_ROOT': os.path.dirname(KIT)}


def factor_file(tmp_path, lines=('# run: a test table', 'corner,factor', 'typ,1.0', 'slow_cold,1.2',
                                  'fast_hot,1.5')):
    path = tmp_path / 'factors.csv'
    path.write_text('\n'.join(lines) + '\n')
    return str(path)


@pytest.mark.skipif(not shutil.which('ngspice'), reason='ngspice is not installed')
def test_the_bench_finds_known_thresholds_through_ngspice(tmp_path):
    lines = linearity.run('frontend', linearity.STEP, dict(behavioural_cell(tmp_path), SIGNOFF_SEED=''),
                          factor_file(tmp_path))
    figures = dict(line.split(' = ') for line in lines)
    found = [float(figures[f't{k:02d}']) * 1e-3 for k in range(1, 16)]
    assert found == pytest.approx(BEHAVIOURAL_THRESHOLDS, abs=2e-7)
    dnl, inl = linearity.linearity(BEHAVIOURAL_THRESHOLDS)
    assert float(figures['dnl_lsb']) == pytest.approx(linearity.worst(dnl), abs=1e-4)
    assert float(figures['inl_lsb']) == pytest.approx(linearity.worst(inl), abs=1e-4)


@pytest.mark.skipif(not shutil.which('ngspice'), reason='ngspice is not installed')
def test_the_bench_adds_the_same_latch_term_for_the_same_seed(tmp_path):
    environment = dict(behavioural_cell(tmp_path), SIGNOFF_SEED='5')
    factors = factor_file(tmp_path)
    first = linearity.run('frontend', linearity.STEP, environment, factors)
    assert linearity.run('frontend', linearity.STEP, environment, factors) == first
    found = [float(line.split(' = ')[1]) * 1e-3 for line in first if line.startswith('t')]
    assert found != pytest.approx(BEHAVIOURAL_THRESHOLDS, abs=1e-5)


def test_the_bench_fails_outside_signoff(tmp_path):
    with pytest.raises(linearity.LinearityError, match='SIGNOFF_DIR'):
        linearity.run('frontend', linearity.STEP, {})


@pytest.mark.skipif(not shutil.which('ngspice'), reason='ngspice is not installed')
def test_a_simulation_that_fails_fails_the_bench(tmp_path):
    environment = dict(behavioural_cell(tmp_path), SIGNOFF_SEED='')
    environment['SIGNOFF_HEADER'] = str(tmp_path / 'no_header.spice')
    with pytest.raises(linearity.LinearityError, match='ngspice'):
        linearity.run('frontend', linearity.STEP, environment, factor_file(tmp_path))


# LATCH FACTORS
@pytest.mark.parametrize('corner, factor', [('typ', 1.0), ('slow_cold', 1.2), ('fast_hot', 1.5)])
def test_each_corner_takes_its_own_factor(corner, factor, tmp_path):
    assert offset.latch_factor(factor_file(tmp_path), corner) == factor


def test_the_factor_scales_the_latch_sigma():
    # 1.95 mV of the drawn input pair, times 1.5
    assert linearity.latch_sigmas([8.0], 3.9, 1.5) == pytest.approx([2.925e-3], rel=1e-3)


def test_a_missing_corner_fails(tmp_path):
    path = factor_file(tmp_path, ('# run: a test table', 'corner,factor', 'typ,1.0', 'slow_cold,1.2'))
    with pytest.raises(offset.OffsetError, match="corner 'fast_hot'"):
        offset.latch_factor(path, 'fast_hot')


def test_a_missing_factor_file_fails(tmp_path):
    with pytest.raises(offset.OffsetError, match='no latch factors'):
        offset.latch_factor(str(tmp_path / 'none.csv'), 'typ')


def test_a_factor_file_that_names_no_run_fails(tmp_path):
    path = factor_file(tmp_path, ('corner,factor', 'typ,1.0'))
    with pytest.raises(offset.OffsetError, match='names the run'):
        offset.latch_factor(path, 'typ')


@pytest.mark.parametrize('row', ['typ,one', 'typ', 'typ,1.0,2.0', 'typ,0', 'typ,-1.1', 'typ,nan'])
def test_a_garbled_factor_fails(row, tmp_path):
    path = factor_file(tmp_path, ('# run: a test table', 'corner,factor', row))
    with pytest.raises(offset.OffsetError, match='line'):
        offset.latch_factor(path, 'typ')


def test_a_corner_given_twice_fails(tmp_path):
    path = factor_file(tmp_path, ('# run: a test table', 'corner,factor', 'typ,1.0', 'typ,1.1'))
    with pytest.raises(offset.OffsetError, match='unusable'):
        offset.latch_factor(path, 'typ')


def test_a_table_without_its_header_fails(tmp_path):
    path = factor_file(tmp_path, ('# run: a test table', 'typ,1.0'))
    with pytest.raises(offset.OffsetError, match='not a latch factor table'):
        offset.latch_factor(path, 'typ')


def test_the_bench_fails_without_a_corner(tmp_path):
    environment = dict(behavioural_cell(tmp_path), SIGNOFF_SEED='')
    del environment['SIGNOFF_CORNER']
    with pytest.raises(linearity.LinearityError, match='SIGNOFF_CORNER'):
        linearity.run('frontend', linearity.STEP, environment, factor_file(tmp_path))


@pytest.mark.skipif(not shutil.which('ngspice'), reason='ngspice is not installed')
def test_the_bench_fails_at_a_corner_without_a_factor(tmp_path):
    environment = dict(behavioural_cell(tmp_path), SIGNOFF_SEED='5', SIGNOFF_CORNER='nocorner')
    with pytest.raises(linearity.LinearityError, match='nocorner'):
        linearity.run('frontend', linearity.STEP, environment, factor_file(tmp_path))


@pytest.mark.skipif(not shutil.which('ngspice'), reason='ngspice is not installed')
def test_the_bench_scales_its_latch_term_by_the_corner_factor(tmp_path):
    # the same seed and draw at two corners whose factors are 1.0 and 1.5
    factors = factor_file(tmp_path)
    shifts = {}
    for corner in ('typ', 'fast_hot'):
        environment = dict(behavioural_cell(tmp_path), SIGNOFF_SEED='5', SIGNOFF_CORNER=corner)
        lines = linearity.run('frontend', linearity.STEP, environment, factors)
        found = [float(line.split(' = ')[1]) * 1e-3 for line in lines if line.startswith('t')]
        shifts[corner] = [t - b for t, b in zip(found, BEHAVIOURAL_THRESHOLDS)]
    assert shifts['fast_hot'] == pytest.approx([1.5 * s for s in shifts['typ']], rel=1e-3, abs=1e-6)


# STEP CHECK
def thresholds_csv(folder, name, values):
    run = folder / name
    run.mkdir(parents=True)
    lines = ['comparator,dc_threshold_mv,gain,latch_sigma_mv,threshold_mv']
    lines += [f'{k},{value},2.5,1.95,{value}' for k, value in enumerate(values, 1)]
    (run / 'thresholds.csv').write_text('\n'.join(lines) + '\n')


@pytest.mark.parametrize('order, comparator', [((0.02, -0.03), 12), ((-0.03, 0.02), 3)])
def test_the_step_check_takes_the_largest_difference_in_either_order(order, comparator, tmp_path):
    coarse, fine = tmp_path / 'coarse', tmp_path / 'fine'
    base = [threshold * 1e3 for threshold in IDEAL]
    thresholds_csv(coarse, 'typ_sample_1', base)
    moved = list(base)
    moved[2] += order[0]
    moved[11] += order[1]
    thresholds_csv(fine, 'typ_sample_1', moved)
    (found,) = linearity.step_errors(str(coarse), str(fine))
    assert found[0] == 'typ_sample_1' and found[1] == pytest.approx(0.03) and found[2] == comparator


def test_the_step_check_fails_where_a_run_is_missing(tmp_path):
    thresholds_csv(tmp_path / 'fine', 'typ_sample_1', [0.0] * 15)
    (tmp_path / 'coarse').mkdir()
    with pytest.raises(linearity.LinearityError, match='no thresholds'):
        linearity.step_errors(str(tmp_path / 'coarse'), str(tmp_path / 'fine'))


def test_the_step_check_fails_on_a_short_table(tmp_path):
    thresholds_csv(tmp_path / 'coarse', 'typ', [0.0] * 14)
    with pytest.raises(linearity.LinearityError, match='not 1 to 15'):
        linearity.read_thresholds(str(tmp_path / 'coarse' / 'typ' / 'thresholds.csv'))


def test_the_step_check_fails_on_a_garbled_table(tmp_path):
    thresholds_csv(tmp_path / 'coarse', 'typ', [0.0] * 15)
    path = tmp_path / 'coarse' / 'typ' / 'thresholds.csv'
    path.write_text(path.read_text().replace('7,0.0', '7,zero'))
    with pytest.raises(linearity.LinearityError, match='not numbers'):
        linearity.read_thresholds(str(path))


def test_the_step_check_fails_on_an_empty_folder(tmp_path):
    with pytest.raises(linearity.LinearityError, match='no runs'):
        linearity.step_errors(str(tmp_path), str(tmp_path))


# SOLVER FALLBACK
FAKE_NGSPICE = '''#!/bin/sh
if grep -q '^.options klu' "$2"; then
  {klu_action}
else
  {default_action}
fi
'''
FAILS = 'echo "Error: Transient op failed, timestep too small"; exit 1'
OTHER_ERROR = 'echo "Error: unknown subckt: xdut"; exit 1'
WRITES = 'echo "vd out" > sweep.txt; exit 0'


def fake_ngspice(tmp_path, monkeypatch, klu_action, default_action):
    bin_dir = tmp_path / 'bin'
    bin_dir.mkdir()
    script = bin_dir / 'ngspice'
    script.write_text(FAKE_NGSPICE.format(klu_action=klu_action, default_action=default_action))
    script.chmod(0o755)
    monkeypatch.setenv('PATH', f'{bin_dir}:{os.environ["PATH"]}')
    folder = tmp_path / 'run'
    folder.mkdir()
    return str(folder)


def test_an_operating_point_that_fails_with_klu_runs_again_without_it(tmp_path, monkeypatch):
    folder = fake_ngspice(tmp_path, monkeypatch, FAILS, WRITES)
    sweep = linearity.simulate(folder, 'title\n.options klu\n.end\n', KIT)
    assert open(sweep).read() == 'vd out\n'
    assert '.options klu' not in open(os.path.join(folder, 'linearity_default.sp')).read()


def test_a_fallback_that_fails_too_fails_the_bench(tmp_path, monkeypatch):
    folder = fake_ngspice(tmp_path, monkeypatch, FAILS, FAILS)
    with pytest.raises(linearity.LinearityError, match='Transient op failed'):
        linearity.simulate(folder, 'title\n.options klu\n.end\n', KIT)


def test_another_error_with_klu_is_not_run_again(tmp_path, monkeypatch):
    folder = fake_ngspice(tmp_path, monkeypatch, OTHER_ERROR, WRITES)
    with pytest.raises(linearity.LinearityError, match='unknown subckt'):
        linearity.simulate(folder, 'title\n.options klu\n.end\n', KIT)
    assert not os.path.exists(os.path.join(folder, 'linearity_default.sp'))


def test_a_deck_without_klu_is_not_run_twice(tmp_path, monkeypatch):
    folder = fake_ngspice(tmp_path, monkeypatch, WRITES, FAILS)
    with pytest.raises(linearity.LinearityError, match='Transient op failed'):
        linearity.simulate(folder, 'title\n.end\n', KIT)
    assert not os.path.exists(os.path.join(folder, 'linearity_default.sp'))
