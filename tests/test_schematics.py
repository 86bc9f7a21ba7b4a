import os
import subprocess

import pytest

from hakmatchcells import build

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COMMITTED = ['npn_pair', 'nmos_mirror', 'rppd_array']


def netlist_devices(text):
    return sorted(line.split(None, 1)[1].lower() for line in text.splitlines()
                  if line[:1].upper() == 'X' and not line.lower().startswith('xdut'))


@pytest.mark.parametrize('name', COMMITTED)
def test_xschem_netlist_of_the_committed_schematic_equals_the_generator(name, tmp_path):
    home = tmp_path / 'home'
    (home / '.xschem').mkdir(parents=True)
    env = dict(os.environ, HOME=str(home), PDK='ihp-sg13g2')
    subprocess.run(['xschem', '-n', '-s', '-q', '-x', '--rcfile', 'xschemrc', '--tcl', 'set top_is_subckt 1',
                    '-o', str(tmp_path), f'{name}.sch'], cwd=os.path.join(ROOT, 'xschem'), env=env,
                   check=True, capture_output=True, timeout=120)
    generator, params = build.REFERENCE[name]
    generated = generator(name=name, **params).netlist
    header = next(line for line in generated.splitlines() if line.startswith('.subckt'))
    netlisted = (tmp_path / f'{name}.spice').read_text()
    assert header in netlisted
    assert netlist_devices(netlisted) == netlist_devices(generated)
