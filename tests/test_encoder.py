import itertools

import klayout.db as db
import pytest

from hakmatchcells import pdk
from hakmatchcells.analysis import encoder_power
from hakmatchcells.blocks import encoder

ROW = encoder.gates()
REGISTER = {nets['Q']: nets['D'] for _, kind, nets in ROW if kind == 'dff'}


def table_code(word):
    """The code that the gates of the row give for a word, with the register taken as transparent."""
    state = encoder_power.combinational(word, ROW, encoder.INPUTS)
    return sum(state[REGISTER[f'D{bit}'].lower()] << bit for bit in range(4))


def rule_code(word):
    """The code by the specification's rule, written out apart from the row."""
    q = [1] + list(word) + [0]
    c = [None] + [int(q[k - 1] + q[k] + q[k + 1] >= 2) for k in range(1, 16)]
    g3 = c[8]
    g2 = c[4] & (1 - c[12])
    g1 = (c[2] & (1 - c[6])) | (c[10] & (1 - c[14]))
    g0 = (c[1] & (1 - c[3])) | (c[5] & (1 - c[7])) | (c[9] & (1 - c[11])) | (c[13] & (1 - c[15]))
    b3 = g3
    b2 = b3 ^ g2
    b1 = b2 ^ g1
    b0 = b1 ^ g0
    return 8 * b3 + 4 * b2 + 2 * b1 + b0


def test_the_row_gives_the_rule_for_every_word():
    for word in itertools.product((0, 1), repeat=15):
        assert table_code(word) == rule_code(word), word


def test_the_clean_words_give_offset_binary():
    assert [table_code([1] * n + [0] * (15 - n)) for n in range(16)] == list(range(16))


def test_the_register_takes_c08_b2_b1_b0_on_clk_and_rst():
    registers = [nets for _, kind, nets in encoder.gates() if kind == 'dff']
    assert [(r['D'], r['Q']) for r in registers] == [('C08', 'D3'), ('B2', 'D2'), ('B1', 'D1'), ('B0', 'D0')]
    assert all(r['CLK'] == 'CLK' and r['CLR'] == 'RST' for r in registers)


@pytest.fixture(scope='module')
def drawn():
    return encoder.encoder()


def shapes(generated, name):
    cell = generated.cell
    return [shape.bbox() for shape in cell.shapes(pdk.layer(cell.layout(), name)).each()]


def labels(generated, metal):
    cell = generated.cell
    return {shape.text.string: shape.text.trans.disp for shape in
            cell.shapes(pdk.layer(cell.layout(), f'{metal}.text')).each()}


def test_every_port_is_labelled_on_metal_in_the_top_cell(drawn):
    found = dict(labels(drawn, 'Metal5'), **labels(drawn, 'Metal1'))
    assert sorted(found) == sorted(encoder.PORTS)
    for metal in ('Metal5', 'Metal1'):
        region = db.Region(shapes(drawn, metal))
        for net, point in labels(drawn, metal).items():
            assert region.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count(), net


def test_the_inputs_lie_along_the_top_edge_in_order(drawn):
    found = labels(drawn, 'Metal5')
    top = drawn.cell.bbox().top
    xs = [found[net].x for net in encoder.INPUTS]
    assert xs == sorted(xs)
    assert all(top - found[net].y <= encoder.PORT_WIRE for net in encoder.INPUTS)


@pytest.mark.parametrize('pitch', [1.0, 3.5, 12.0])
def test_the_inputs_take_the_pitch_given(pitch):
    found = labels(encoder.encoder(input_pitch=pitch), 'Metal5')
    steps = {found[b].x - found[a].x for a, b in zip(encoder.INPUTS, encoder.INPUTS[1:])}
    assert steps == {pdk.nm(pitch)}


@pytest.mark.parametrize('pitch, words', [(0.995, 'under the 1.0 um'), (1.0025, 'grid'), ('2', 'grid')])
def test_a_bad_pitch_is_refused(pitch, words):
    with pytest.raises(ValueError) as error:
        encoder.encoder(input_pitch=pitch)
    assert 'input_pitch' in str(error.value) and words in str(error.value)


def test_tracks_on_one_line_keep_apart(drawn):
    lines = {}
    for box in shapes(drawn, 'Metal4'):
        lines.setdefault(box.center().y, []).append(box)
    for boxes in lines.values():
        boxes.sort(key=lambda box: box.left)
        for a, b in zip(boxes, boxes[1:]):
            assert b.left - a.right >= encoder.TRACK_GAP


def test_stubs_take_distinct_columns(drawn):
    boxes = shapes(drawn, 'Metal3')
    for a, b in itertools.combinations(boxes, 2):
        assert not a.enlarged(pdk.RULES['metal_space'] - 1, 0).overlaps(b), (a, b)


def test_the_netlist_joins_every_gate_of_the_row(drawn):
    lines = [line.split() for line in drawn.netlist.splitlines()]
    body = lines[[i for i, line in enumerate(lines) if line[:2] == ['.subckt', 'encoder']][0] + 1:]
    instances = [line for line in body if line[0].startswith('x')]
    assert [line[0] for line in instances] == [instance for instance, _, _ in encoder.gates()]
    by_name = {line[0]: line[1:] for line in instances}
    assert by_name['xmaj01'][:3] == ['VDD', 'Q01', 'Q02']
    assert by_name['xmaj15'][:3] == ['Q14', 'Q15', 'VSS']


def test_a_net_that_meets_one_pin_is_refused(monkeypatch):
    row = encoder.gates()
    last = [i for i, (_, kind, _) in enumerate(row) if kind == 'dff'][-1]
    row[last] = (row[last][0], row[last][1], dict(row[last][2], CLR='RSTX'))
    monkeypatch.setattr(encoder, 'gates', lambda: row)
    with pytest.raises(RuntimeError, match='RSTX meets only one pin'):
        encoder.encoder()
