import os

from hakmatchcells import build, views


def test_a_hand_drawn_cell_has_a_netlist_and_no_views():
    device = views.Device('M0', 'sg13_lv_nmos', dict(D='A', G='A', S='VSS', B='VSS'),
                          dict(w='1u', l='0.13u', ng=1, m=1))
    netlist = views.Netlist('cell', ['A', 'VSS'], [device])
    result = views.hand_drawn(None, None, netlist, [])
    assert result.schematic is None and result.symbol is None
    assert 'XM0 A A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1' in result.netlist.splitlines()


def test_the_build_writes_views_only_for_generated_schematics(tmp_path):
    assert build.HAND_DRAWN == {'latch'}
    build.build('rppd_array', str(tmp_path))
    assert sorted(os.listdir(tmp_path / 'xschem')) == ['rppd_array.sch', 'rppd_array.sym']


def test_the_committed_latch_symbol_has_the_ports_in_netlist_order():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    with open(os.path.join(root, 'xschem', 'latch.sym')) as symbol:
        pins = [line for line in symbol if line.startswith('B 5')]
    names = [line.split('name=')[1].split()[0] for line in pins]
    numbers = [int(line.split('sim_pinnumber=')[1].split('}')[0]) for line in pins]
    assert [name for _, name in sorted(zip(numbers, names))] == ['INP', 'INN', 'CLK', 'RST', 'Q', 'QB', 'VDD', 'VSS']
