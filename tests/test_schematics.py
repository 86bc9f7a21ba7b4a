
import pytest

import netlisting

from hakmatchcells import build

COMMITTED = ['npn_pair', 'nmos_mirror', 'rppd_array', 'ladder']


def netlist_devices(text):
    return sorted(line.split(None, 1)[1].lower() for line in text.splitlines()
                  if line[:1].upper() == 'X' and not line.lower().startswith('xdut'))


@pytest.mark.parametrize('name', COMMITTED)
def test_xschem_netlist_of_the_committed_schematic_equals_the_generator(name, tmp_path):
    netlisted, _ = netlisting.xschem(name, tmp_path, subcircuit=True)
    generator, params = build.REFERENCE[name]
    generated = generator(name=name, **params).netlist
    header = next(line for line in generated.splitlines() if line.startswith('.subckt'))
    assert header in netlisted
    assert netlist_devices(netlisted) == netlist_devices(generated)
