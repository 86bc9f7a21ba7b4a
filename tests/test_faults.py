import os
import sys

import pytest

from cases import pair_layouts as cases
from hakmatchcells.checks import __main__ as checks

if sys.version_info >= (3, 11):
    import tomllib
else:
    import tomli as tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

with open(os.path.join(ROOT, 'signoff', 'primitives.toml'), 'rb') as config:
    FAULTS = tomllib.load(config)['fault']


def test_every_primitive_has_both_faults():
    assert sorted(fault['name'] for fault in FAULTS) == sorted(
        f'{primitive}_{fault}' for primitive in ('pair', 'mirror', 'segments')
        for fault in ('unit_to_row_end', 'ring_deleted'))


@pytest.mark.parametrize('fault', FAULTS, ids=[fault['name'] for fault in FAULTS])
def test_the_planted_fault_fails_its_check_in_the_words_that_signoff_looks_for(fault, tmp_path):
    check = fault['command'].split('check-')[1].split()[0]
    name = fault['says'].split()[2].rstrip(':')
    layout, _ = cases.planted(fault['name'], tmp_path, name=name)
    status, text, _ = checks.run(check, cases.write_layout(layout, tmp_path / f'{name}.gds'))
    assert f'{status} {text}'.startswith(fault['says']), text
