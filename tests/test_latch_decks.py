import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2', 'libs.tech', 'ngspice')
MODELS = f'.lib {os.path.join(KIT, "models", "cornerMOSlv.lib")} mos_tt'

# INP carries low farads, and high farads more while CLK is high
LATCH = """.subckt latch INP INN CLK RST Q QB VDD VSS
.param low=50f high=100f
Clow INP VSS {low}
Shigh INP HIGH CLK VSS closed
Chigh HIGH VSS {high}
Rhigh HIGH VSS 1g
Rinn INN VSS 1g
Rq Q VSS 1meg
Rqb QB VSS 1meg
.model closed sw vt=0.6 ron=1 roff=1g
.ends latch
"""

# PAP and PAN at a common mode of 1.05 V, and tails ohms from VDD
COMPARATOR = """.subckt comparator VINP VINN VREFP VREFN VBN CLK RST Q QB PAP PAN VDD VSS
.param tails=15k
Vpap PAP VSS 1.06
Vpan PAN VSS 1.04
Rtails VDD VSS {tails}
Rq Q VSS 1meg
Rqb QB VSS 1meg
.ends comparator
"""


def run(deck, tmp_path, body, **params):
    for name, value in params.items():
        body = re.sub(rf'(\.param .*?\b{name}=)\S+', rf'\g<1>{value}', body)
    text = open(os.path.join(ROOT, 'runs', 'latch', deck)).read()
    text = text.replace('\n', f'\n{MODELS}\n.param vdd=1.2\n', 1).replace('\n.end', '\n' + body + '\n.end')
    shutil.copy(os.path.join(KIT, '.spiceinit'), tmp_path)
    path = tmp_path / 'deck.spice'
    path.write_text(text)
    result = subprocess.run(['ngspice', '-b', str(path)], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, PDK='ihp-sg13g2'))
    found = dict(re.findall(r'^(\w+) = (\S+)$', result.stdout, re.M))
    return {name: float(value) for name, value in found.items()}, result.stdout + result.stderr


@pytest.mark.parametrize('low, high', [(50e-15, 100e-15), (120e-15, 30e-15)])
def test_input_capacitance_in_both_phases(tmp_path, low, high):
    found, _ = run('input_capacitance.sp', tmp_path, LATCH, low=low, high=high)
    assert found['cin_low_ff'] == pytest.approx(low * 1e15, rel=2e-2)
    assert found['cin_high_ff'] == pytest.approx((low + high) * 1e15, rel=2e-2)


def test_input_capacitance_without_latch_is_an_error(tmp_path):
    found, log = run('input_capacitance.sp', tmp_path, '')
    assert 'cin_low_ff' not in found
    assert 'rror' in log


# the tails' resistor against the 20 uA of the bias, and (1.2 - 1.05) V across a load of half of it
@pytest.mark.parametrize('ohms', [15e3, 20e3])
def test_common_mode_and_load(tmp_path, ohms):
    found, _ = run('common_mode.sp', tmp_path, COMPARATOR, tails=ohms)
    assert found['vcm_v'] == pytest.approx(1.05, abs=1e-6)
    assert found['tails_ua'] == pytest.approx(1.2 / ohms * 1e6, rel=1e-3)
    assert found['load_kohm'] == pytest.approx(0.15 / (1.2 / ohms / 2) * 1e-3, rel=1e-3)


def test_common_mode_without_comparator_is_an_error(tmp_path):
    found, log = run('common_mode.sp', tmp_path, '')
    assert 'vcm_v' not in found
    assert 'rror' in log
