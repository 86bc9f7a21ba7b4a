import importlib.util
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / 'runs' / 'encoder_step' / 'shuffle.py'
spec = importlib.util.spec_from_file_location('shuffle', SCRIPT)
shuffle = importlib.util.module_from_spec(spec)
spec.loader.exec_module(shuffle)

NETLIST = '\n'.join(['* cells', '.subckt encoder A Y VDD VSS'] + [f'C{k} A VSS {k}f' for k in range(40)] + ['.ends encoder', ''])
DECK = 'bench\n.control\ntran 10p 1.3685e-06 0 50p\nwrdata encoder_200.txt v(clk)\n.endc\n.end\n'


def body(netlist):
    lines = netlist.split('\n')
    return lines[2:-2]


def test_seed_0_keeps_the_order():
    assert shuffle.shuffled(NETLIST, 0) == NETLIST


def test_a_shuffle_keeps_every_line_and_the_frame():
    found = shuffle.shuffled(NETLIST, 3)
    assert found != NETLIST
    assert sorted(body(found)) == sorted(body(NETLIST))
    assert found.split('\n')[:2] == NETLIST.split('\n')[:2] and found.split('\n')[-2:] == NETLIST.split('\n')[-2:]


def test_two_seeds_give_two_orders_and_one_seed_one():
    assert shuffle.shuffled(NETLIST, 1) != shuffle.shuffled(NETLIST, 2)
    assert shuffle.shuffled(NETLIST, 2) == shuffle.shuffled(NETLIST, 2)


@pytest.mark.parametrize('netlist, message', [
    (NETLIST.replace('.ends encoder', ''), 'exactly one subcircuit'),
    (NETLIST + '.subckt other A\n.ends other\n', 'exactly one subcircuit'),
    (NETLIST.replace('C3 A VSS 3f', 'C3 A\n+ VSS 3f'), 'continuation lines'),
])
def test_a_netlist_that_it_cannot_shuffle_is_refused(netlist, message):
    with pytest.raises(shuffle.ShuffleError, match=message):
        shuffle.shuffled(netlist, 1)


def test_the_largest_step_is_replaced():
    assert shuffle.with_step(DECK, '250p') == DECK.replace('0 50p', '0 250p')


@pytest.mark.parametrize('deck', [DECK.replace('tran 10p 1.3685e-06 0 50p\n', ''), DECK.replace('.endc', 'tran 10p 1e-6 0 50p\n.endc')])
def test_a_deck_without_exactly_one_transient_is_refused(deck):
    with pytest.raises(shuffle.ShuffleError, match='transients, not 1'):
        shuffle.with_step(deck, '250p')
