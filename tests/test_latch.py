import os
import subprocess

import klayout.db as db
import pytest

from hakmatchcells import build, pdk
from hakmatchcells.cells import latch

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
METALS = ['Metal1', 'Metal2', 'Metal3', 'Metal4']


def written(generated, tmp_path):
    path = str(tmp_path / 'latch.gds')
    generated.layout.write(path)
    layout = db.Layout()
    layout.read(path)
    return layout, layout.cell(generated.cell.name)


def port_labels(layout, top):
    """Port name -> metal layers on which a label of it sits on a shape of that metal."""
    found = {}
    for metal in METALS:
        shapes = db.Region(top.begin_shapes_rec(pdk.layer(layout, metal)))
        for shape in top.shapes(pdk.layer(layout, f'{metal}.text')).each():
            point = shape.text.trans.disp
            if shapes.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))).count():
                found.setdefault(shape.text.string, set()).add(metal)
    return found


@pytest.mark.parametrize('changes, parameter', [
    (dict(input_width=8.002), 'input_width'),
    (dict(input_length=1.001), 'input_length'),
    (dict(tail_width=4.003), 'tail_width'),
    (dict(length=0.1325), 'length'),
    (dict(length=0.12), 'length'),
    (dict(gate_pmos_width='2'), 'gate_pmos_width'),
    (dict(input_width=7.0), 'input_width'),                     # 7 um2 of gate
    (dict(input_width=16.0, input_length=0.495), 'input_width'),  # 7.92 um2
    (dict(input_fingers=3), 'input_fingers'),
    (dict(tail_fingers=0), 'tail_fingers'),
    (dict(tail_fingers=2.0), 'tail_fingers'),
    (dict(tail_width=0.29), 'tail_width'),                      # 0.145 um fingers
    (dict(reset_width=0.295), 'reset_width'),                   # under 0.3 um and off the 10 nm grid
    (dict(input_width=8.01), 'input_width'),                    # off the grid on each of 4 fingers
])
def test_bad_parameters_name_themselves_and_write_nothing(changes, parameter, tmp_path):
    with pytest.raises(ValueError) as error:
        latch.latch(schematic_dir=str(tmp_path / 'views'), **changes)
    assert str(error.value).startswith(f'{parameter}:')
    assert not (tmp_path / 'views').exists()


def test_exactly_8_um2_of_input_gate_is_accepted():
    latch.latch(input_width=16.0, input_length=0.5)


def test_default_latch_holds_every_port_label_on_its_metal(tmp_path):
    generated = latch.latch(schematic_dir=str(tmp_path / 'views'))
    assert generated.ports == ['INP', 'INN', 'CLK', 'RST', 'Q', 'QB', 'VDD', 'VSS']
    assert set(port_labels(*written(generated, tmp_path))) == set(generated.ports)
    assert sorted(os.listdir(tmp_path / 'views')) == ['latch.sch', 'latch.sym']
    lines = generated.netlist.splitlines()
    assert '.subckt latch INP INN CLK RST Q QB VDD VSS' in lines
    assert 'XM1 XP INP TAIL VSS sg13_lv_nmos w=8u l=1u ng=4 m=1' in lines
    assert 'XM13 N2 DP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1' in lines
    assert 'XM17 N4 DN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1' in lines
    assert sum(line.startswith('XM') for line in lines) == 23


def test_input_pair_is_drawn_as_mirror_images(tmp_path):
    generated = latch.latch()
    layout, top = written(generated, tmp_path)
    for name in METALS + ['GatPoly', 'Via1', 'Via2', 'Via3']:
        region = db.Region(top.begin_shapes_rec(pdk.layer(layout, name)))
        pair = [placed for placed in generated.units if placed.group.devices[0][0] in ('M1', 'M2')]
        row = latch.RAIL + latch.ROW_GAP
        area = pair[0].outline.moved(pair[0].x, row) + pair[1].outline.moved(pair[1].x, row)
        inside = (region & db.Region(area)).merged()
        assert (inside ^ inside.transformed(db.Trans(db.Trans.M90))).is_empty(), name


@pytest.mark.parametrize('changes', [
    dict(input_width=16.0, input_length=0.5), dict(input_fingers=2),
    dict(tail_width=8.0, tail_fingers=4, gate_nmos_width=0.5, length=0.2),
])
def test_other_sizes_build(changes, tmp_path):
    generated = latch.latch(**changes)
    assert set(port_labels(*written(generated, tmp_path))) == set(generated.ports)


def test_xschem_netlist_of_the_schematic_equals_the_generator(tmp_path):
    home = tmp_path / 'home'
    (home / '.xschem').mkdir(parents=True)
    env = dict(os.environ, HOME=str(home), PDK='ihp-sg13g2')
    subprocess.run(['xschem', '-n', '-s', '-q', '-x', '--rcfile', 'xschemrc', '--tcl', 'set top_is_subckt 1',
                    '-o', str(tmp_path), 'latch.sch'], cwd=os.path.join(ROOT, 'xschem'), env=env,
                   check=True, capture_output=True, timeout=120)
    netlisted = (tmp_path / 'latch.spice').read_text()
    generated = latch.latch(**build.REFERENCE['latch'][1]).netlist

    def devices(text):
        return sorted(line.split(None, 1)[1] for line in text.splitlines() if line.startswith('XM'))

    assert '.subckt latch INP INN CLK RST Q QB VDD VSS' in netlisted
    assert devices(netlisted) == devices(generated)
