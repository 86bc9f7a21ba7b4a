import math
import os
import re
import shutil
import subprocess

import pytest

import netlisting

KIT = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2', 'libs.tech', 'ngspice')
MODELS = os.path.join(KIT, 'models')

# a preamplifier of fixed gain whose output crosses zero at preamp volts of input beyond the
# threshold, and a latch that decides at latch volts more, read while CLK is high; the bases
# draw 1 uA per volt and VDD 80 uA. PAP falls by drop_p volts more when the input is past -190 mV,
# and PAN by drop_n past +190 mV, so that either end of the range can give the largest bias.
STAND_IN = """.subckt comparator VINP VINN VREFP VREFN VBN CLK RST Q QB PAP PAN VDD VSS
.param gain=2 preamp=0 latch=0 level=1.2 drop_p=0 drop_n=0
Bpap PAP VSS V = 0.9 + {gain} / 2 * tanh((v(VINP) - v(VREFP) - v(VINN) + v(VREFN) - {preamp}) / 0.2) * 0.2
+ - {drop_p} * u(v(VINN) - v(VINP) - 0.19)
Bpan PAN VSS V = 0.9 - {gain} / 2 * tanh((v(VINP) - v(VREFP) - v(VINN) + v(VREFN) - {preamp}) / 0.2) * 0.2
+ - {drop_n} * u(v(VINP) - v(VINN) - 0.19)
Bq Q VSS V = {level} * u(v(CLK) - 0.6) * u(v(PAP) - v(PAN) - {gain} * {latch})
Rq Q VSS 1meg
Rqb QB VSS 1meg
Rinp VINP VSS 1meg
Rinn VINN VSS 1meg
Rvdd VDD VSS 15k
.ends comparator
"""


@pytest.fixture(scope='module')
def bench(tmp_path_factory):
    """The committed testbench, netlisted by xschem, without the comparator and with the typical models."""
    folder = tmp_path_factory.mktemp('bench')
    text, _ = netlisting.xschem('tb_offset', folder)
    text = re.sub(r'(?ms)^\.subckt .*?^\.ends\s*$', '', text)
    models = '\n'.join(f'.lib {os.path.join(MODELS, lib)} {section}' for lib, section in (
        ('cornerMOSlv.lib', 'mos_tt'), ('cornerRES.lib', 'res_typ'), ('cornerHBT.lib', 'hbt_typ')))
    return text.replace('\n', f'\n{models}\n.param vdd=1.2\n', 1)


def figures(bench, tmp_path, stand_in=STAND_IN, **params):
    shutil.copy(os.path.join(KIT, '.spiceinit'), tmp_path)
    deck = tmp_path / 'deck.spice'
    body = stand_in
    for name, value in params.items():
        body = re.sub(rf'(\.param .*?\b{name}=)\S+', rf'\g<1>{value}', body)
    deck.write_text(bench.replace('\n.end', '\n' + body + '\n.end'))
    result = subprocess.run(['ngspice', '-b', str(deck)], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, PDK='ihp-sg13g2'))
    found = dict(re.findall(r'^(\w+) = (\S+)$', result.stdout, re.M))
    return {name: float(value) for name, value in found.items()}, result.stdout + result.stderr


@pytest.mark.parametrize('preamp, latch', [(0, 0), (2e-3, 1e-3), (-2e-3, -1e-3), (-3e-3, 2.5e-3), (0, 7.8e-3),
                                           (0, -7.8e-3)])
def test_offset_found_within_the_last_step(bench, tmp_path, preamp, latch):
    found, _ = figures(bench, tmp_path, preamp=preamp, latch=latch)
    assert found['offset_mv'] == pytest.approx((preamp + latch) * 1e3, abs=0.13)
    assert found['preamp_mv'] == pytest.approx(preamp * 1e3, abs=0.01)
    assert found['latch_part_mv'] == pytest.approx(found['offset_mv'] - found['preamp_mv'], abs=1e-6)
    assert found['latch_part_mv'] == pytest.approx(latch * 1e3, abs=0.13)
    assert found['gain'] == pytest.approx(2, rel=1e-3)
    assert found['redraw_uv'] < 0.01   # the operating point is read back through 7 digits


@pytest.mark.parametrize('latch, side', [(8.2e-3, 'above'), (-8.2e-3, 'below')])
def test_threshold_past_the_window_is_an_error(bench, tmp_path, latch, side):
    found, log = figures(bench, tmp_path, latch=latch)
    assert f'Error: the threshold lies {side} the search window' in log


def test_undecided_latch_is_an_error(bench, tmp_path):
    found, log = figures(bench, tmp_path, level=0.6)
    assert 'Error: undecided' in log


def swing(vd):
    """The stand-in's PAP - 0.9 V at a differential input vd, for comparator 1."""
    return 0.2 * math.tanh((vd + 0.175) / 0.2)


@pytest.mark.parametrize('drops, vbc', [
    ({}, 1.15 - (0.9 - swing(0.2))),                      # VINP over PAN at the top of the range
    ({'drop_n': 0.3}, 1.15 - (0.9 - swing(0.2) - 0.3)),
    ({'drop_p': 0.3}, 1.15 - (0.9 + swing(-0.2) - 0.3)),  # VINN over PAP at the bottom of the range
])
def test_largest_forward_bias_from_either_end(bench, tmp_path, drops, vbc):
    found, _ = figures(bench, tmp_path, **drops)
    assert found['vbc_max_v'] == pytest.approx(vbc, abs=1e-4)


def test_tail_current_and_base_current_rise(bench, tmp_path):
    found, _ = figures(bench, tmp_path)
    assert found['tails_ua'] == pytest.approx(80, abs=0.1)
    # 1 uA per volt: 1.15 V at full steering against 0.9625 V at the threshold, which is taken as half
    assert found['ib_rise_pct'] == pytest.approx((1.15 / (2 * 0.9625) - 1) * 100, abs=0.1)


def test_comparator_without_pap_prints_no_offset(bench, tmp_path):
    stand_in = STAND_IN.replace('Bpap PAP', 'Bpap PAX')
    found, log = figures(bench, tmp_path, stand_in=stand_in)
    assert 'offset_mv' not in found
    assert 'rror' in log
