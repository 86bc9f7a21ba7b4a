import importlib.util
import os

import pytest

from hakmatchcells.analysis import encoder_power as power
from hakmatchcells.blocks import encoder
from hakmatchcells.cells import cmos

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WIDTH = len(encoder.INPUTS)

# round figures for the chain: a gate of 0.5 + 2 x 0.1 fF, a drain of 0.5 + 0.2 + 0.1 fF
ROUND = power.Device(gate_area=1e-3, overlap=1e-10, junction_area=1e-3, junction_perimeter=1e-10)
DEVICES = {'sg13_lv_nmos': ROUND, 'sg13_lv_pmos': ROUND}
CHAIN = [('x1', 'inverter', dict(A='IN', Y='MID')), ('x2', 'inverter', dict(A='MID', Y='OUT'))]
SIZE = 'w=1u l=0.5u ad=0.5p pd=2u as=0.5p ps=2u'
CHAIN_NETLIST = f"""* chain, extracted
.subckt chain IN OUT VDD VSS
X1 MID IN VSS VSS sg13_lv_nmos {SIZE}
X2 MID IN VDD VDD sg13_lv_pmos {SIZE}
X3 OUT MID VSS VSS sg13_lv_nmos {SIZE}
X4 OUT MID__3 VDD VDD sg13_lv_pmos
+ {SIZE}
R1 MID MID__3 10
C1 MID VSS 2f
C2 MID__3 OUT 1e-15
C3 OUT VDD 3f
C4 MID MID__3 5f
C5 IN MID 0.5f
.ends chain
"""


def clean(ones):
    return (1,) * ones + (0,) * (WIDTH - ones)


def flipped(word, k):
    return tuple(1 - bit if i == k else bit for i, bit in enumerate(word, 1))


def record():
    """Up ramp, down ramp, then every single flipped bit of every clean word."""
    ramps = [clean(n) for n in range(WIDTH + 1)] + [clean(n) for n in range(WIDTH - 1, -1, -1)]
    return ramps + [flipped(clean(n), k) for n in range(WIDTH + 1) for k in range(1, WIDTH + 1)]


def chain(tmp_path, text=CHAIN_NETLIST):
    path = tmp_path / 'chain.spice'
    path.write_text(text)
    return str(path)


def figure(path, words=((0,), (1,), (0,), (1,))):
    return power.hand_figure(path, list(words), 5e-9, 1.2, row=CHAIN, inputs=['IN'], devices=DEVICES)


# CHAIN ON PAPER
def test_chain_figure_on_paper(tmp_path):
    # MID: 3.5 fF wiring, 1.4 fF gates, 1.6 fF drains, rises once; OUT: 4 fF wiring, 1.6 fF drains, rises twice
    found = figure(chain(tmp_path))
    assert found.total == pytest.approx(1.2 * (6.5e-15 + 2 * 5.6e-15) / (4 * 5e-9))
    data = found.parts['data nets']
    assert data.wiring == pytest.approx(3.5e-15 + 2 * 4e-15)
    assert data.gates == pytest.approx(1.4e-15)
    assert data.junctions == pytest.approx(1.6e-15 + 2 * 1.6e-15)
    assert 'idd_hand_ua = 1.06' in power.table(found)
    assert found.current(found.ceiling) == pytest.approx(1.2 * (6.5e-15 + 5.6e-15) / 2 / 5e-9)


def test_piece_of_a_net_counts_as_the_net(tmp_path):
    nets = power.read_netlist(chain(tmp_path), DEVICES)
    assert 'mid__3' not in nets
    assert nets['mid'].wiring == pytest.approx(3.5e-15)
    assert nets['mid'].gates == pytest.approx(1.4e-15)
    assert nets['out'].wiring == pytest.approx(4e-15)


def test_kit_devices_give_an_inverter_input_of_about_1_5_ff(tmp_path):
    text = f'X1 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=95f pd=0.88u as=95f ps=0.88u\n' \
           f'X2 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.19p pd=1.38u as=0.19p ps=1.38u\n'
    nets = power.read_netlist(chain(tmp_path, text))
    assert nets['a'].gates == pytest.approx(1.48e-15, rel=0.01)
    assert nets['y'].junctions == pytest.approx(1.005e-16 + 1.718e-16 + 0.243e-15 + 0.353e-15, rel=0.01)


# REFUSALS
def test_missing_netlist(tmp_path):
    with pytest.raises(power.PowerError, match='no such netlist'):
        power.read_netlist(str(tmp_path / 'none.spice'))


@pytest.mark.parametrize('line, message', [
    ('C9 MID VSS twof', 'not a capacitance'),
    ('C9 MID VSS', 'not NAME NODE NODE VALUE'),
    ('C9 MID VSS -1f', 'not a capacitance'),
    ('X9 MID IN VSS VSS sg13_lv_nmos w=1u l=0.5u', 'without ad'),
    ('X9 MID IN VSS VSS npn13g2 nx=1', 'no device capacitances'),
    ('L1 MID VSS 1n', 'does not know'),
])
def test_garbled_lines_fail(tmp_path, line, message):
    path = chain(tmp_path, CHAIN_NETLIST.replace('.ends chain', line + '\n.ends chain'))
    with pytest.raises(power.PowerError, match=message):
        power.read_netlist(path, DEVICES)


def test_net_of_the_logic_absent_from_the_netlist(tmp_path):
    text = '\n'.join(line for line in CHAIN_NETLIST.splitlines() if 'OUT' not in line.split()[1:4]) + '\n'
    with pytest.raises(power.PowerError, match='absent from the netlist: out'):
        figure(chain(tmp_path, text))


def test_net_that_the_logic_does_not_know(tmp_path):
    with pytest.raises(power.PowerError, match='does not know: stray'):
        figure(chain(tmp_path, CHAIN_NETLIST.replace('.ends', 'C9 STRAY VSS 1f\n.ends')))


def test_bad_record_and_period(tmp_path):
    path = chain(tmp_path)
    with pytest.raises(power.PowerError, match='no words'):
        figure(path, [])
    with pytest.raises(power.PowerError, match='not 1 bits'):
        figure(path, [(0,), (2,)])
    with pytest.raises(power.PowerError, match='must be positive'):
        power.hand_figure(path, [(0,)], 0, 1.2, row=CHAIN, inputs=['IN'], devices=DEVICES)


def test_record_file(tmp_path):
    with pytest.raises(power.PowerError, match='no such record'):
        power.read_record(str(tmp_path / 'none.txt'))
    path = tmp_path / 'record.txt'
    path.write_text('0' * WIDTH + '\n' + '01' * 7 + '\n')
    with pytest.raises(power.PowerError, match=':2: .* is not 15 bits'):
        power.read_record(str(path))


def test_the_bench_record_is_the_record_written_out():
    assert power.bench_record() == record()


def test_command_fails_on_a_missing_netlist(tmp_path, capsys):
    assert power.main([str(tmp_path / 'none.spice')]) == 2
    assert 'ERROR encoder_power: ' in capsys.readouterr().out


# TOGGLES
def test_thermometer_nets_rise_only_going_up():
    up = power.transitions([clean(0), clean(15)])
    down = power.transitions([clean(15), clean(0)])
    for k in range(1, WIDTH + 1):
        assert (up[f'c{k:02d}'], down[f'c{k:02d}']) == (1, 0)


def test_inner_nets_of_majority_and_register():
    up = power.transitions([clean(3), clean(4)])
    down = power.transitions([clean(4), clean(3)])
    assert (up['c04'], up['xmaj04_yb']) == (1, 0)
    assert (down['c04'], down['xmaj04_yb']) == (0, 1)
    # codes 3 = 0011 and 4 = 0100 after the cleared register
    assert (up['d0'], up['xreg0_m2'], up['xreg0_qb']) == (1, 1, 1)
    assert (down['d0'], down['xreg0_m2'], down['xreg0_qb']) == (1, 0, 0)


def test_register_starts_cleared_and_follows_one_clock_late():
    values = power.sequences([clean(15), clean(0), clean(15)], encoder.gates(), encoder.INPUTS)
    assert values['d3'] == [0, 1, 1, 0, 0, 1]
    assert values['b0'] == [1, 1, 0, 0, 1, 1]
    assert values['xreg3_s1'] == [1, 0, 0, 1, 1, 0]


def test_clock_nodes_rise_once_a_period_and_the_clear_never():
    counts = power.transitions([clean(5)] * 7)
    for bit in range(4):
        assert counts[f'xreg{bit}_ckb'] == counts[f'xreg{bit}_cki'] == 7
        assert counts[f'xreg{bit}_clrb'] == 0


def test_single_flipped_bit_is_corrected_before_the_gray_code():
    counts = power.transitions([clean(5), flipped(clean(5), 10), clean(5)])
    assert all(counts[f'c{k:02d}'] == 0 for k in range(1, WIDTH + 1))
    assert all(counts[f'd{bit}'] == (1 if bit in (2, 0) else 0) for bit in range(4))


def test_codes_of_the_ramp():
    words = [clean(n) for n in range(WIDTH + 1)]
    values = power.sequences(words, encoder.gates(), encoder.INPUTS)
    codes = [sum(values[f'd{bit}'][2 * i + 1] << bit for bit in range(4)) for i in range(len(words))]
    assert codes == list(range(WIDTH + 1))


def test_stack_node_holds_its_charge_in_either_order():
    row = [('x1', 'nand2', dict(A='A', B='B', Y='Y'))]
    words = [(1, 0), (0, 1), (0, 0), (1, 1), (0, 0), (0, 1)]
    assert power.transitions(words, row, ['A', 'B'])['x1_n1'] == 2
    assert power.transitions(words[::-1], row, ['A', 'B'])['x1_n1'] == 1


def test_stack_joined_to_both_levels_fails():
    devices = [('nmos', 'a', 'g', 's'), ('nmos', 's', 'g', 'b')]
    with pytest.raises(power.PowerError, match='both levels'):
        power.settle({'a': 1, 'b': 0, 'g': 1}, {'s'}, devices, {})


def test_cell_with_an_unknown_inner_net_fails(monkeypatch):
    monkeypatch.setitem(cmos.CELLS, 'inverter', dict(inputs=['A'], outputs=['Y'], nmos='VSS A X A Y',
                                                     pmos='VDD A Y - Y'))
    with pytest.raises(power.PowerError, match='inverter: inner nets X'):
        power.transitions([(0,)], [('x1', 'inverter', dict(A='IN', Y='OUT'))], ['IN'])
