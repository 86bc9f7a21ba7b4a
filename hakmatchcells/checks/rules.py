"""Our own measurement of two kit rules on the whole flattened layout: LU.b and the wide-metal spacings."""
import bisect
import math
import os
from dataclasses import dataclass

import klayout.db as db

from .. import pdk
from . import gds

RANK = {'PASS': 0, 'FAIL': 1, 'ERROR': 2}

LATCHUP_REACH_NM = 20000   # LU.b
DISC_POINTS = 512          # inscribed and rounded inwards, so off the axes the reach is short by under 2 nm


@dataclass(frozen=True)
class WideRule:
    """A space below `space` fails beside a line wider than `width` over a parallel run longer than `run`."""
    name: str
    metal: str
    space: int            # nm
    width: int
    run: int
    exempt: str = ''      # layer where no line counts as wide


WIDE_RULES = (
    [WideRule('M1.e', 'Metal1', 220, 300, 1000), WideRule('M1.f', 'Metal1', 600, 10000, 10000)]
    + [rule for n in range(2, 6) for rule in (WideRule(f'M{n}.e', f'Metal{n}', 240, 390, 1000),
                                               WideRule(f'M{n}.f', f'Metal{n}', 600, 10000, 10000))]
    + [WideRule('TM2.bR', 'TopMetal2', 5000, 5000, 50000, exempt='IND')]
)


@dataclass
class Violation:
    rule: str
    text: str
    score: int            # nm past the limit


def um(value_nm):
    return f'{value_nm / 1000:.3f}'


def place(x, y):
    return f'({um(x)}, {um(y)}) um'


def flat(layout, top, name):
    return db.Region(top.begin_shapes_rec(pdk.layer(layout, name))).merged()


# LU.B
def disc(radius):
    points = [db.Point(int(radius * math.cos(2 * math.pi * i / DISC_POINTS)),
                       int(radius * math.sin(2 * math.pi * i / DISC_POINTS))) for i in range(DISC_POINTS)]
    return db.Polygon(points)


def within(ties, radius):
    """Every point within radius of a tie: the ties, each edge swept along its normal, and a disc on
    each vertex. This equals the Minkowski sum with the disc and is far quicker on ties with holes."""
    reach = ties.dup()
    circle = disc(radius)
    for polygon in ties.each():
        for edge in polygon.each_edge():
            length = math.hypot(edge.dx(), edge.dy())
            normal = db.Vector(int(-edge.dy() / length * radius), int(edge.dx() / length * radius))
            reach.insert(db.Polygon([edge.p1 + normal, edge.p2 + normal, edge.p2 - normal, edge.p1 - normal]))
            reach.insert(circle.moved(edge.p1.x, edge.p1.y))
    return reach.merged()


def farthest(area, ties, low=0):
    """(distance, leftover): the largest distance in nm, to the grid step above, from any part of the
    area to the nearest tie, and the part of the area that lies one step less than that from every tie.

    low is a distance that some part of the area is known to exceed."""
    box = area.bbox()
    anchor = next(ties.each()).bbox().center()
    corners = (box.p1, box.p2, db.Point(box.left, box.top), db.Point(box.right, box.bottom))
    high = pdk.GRID_NM * (math.ceil(max(anchor.distance(corner) for corner in corners) / pdk.GRID_NM) + 1)
    near = ties.interacting(db.Region(box.enlarged(high, high)))
    leftover = area - within(near, low) if low else area
    while high - low > pdk.GRID_NM:
        middle = pdk.snap((low + high) / 2)
        middle = middle if low < middle < high else low + pdk.GRID_NM
        left = area - within(near, middle)
        if left.is_empty():
            high = middle
        else:
            low, leftover = middle, left
    return high, leftover


def latchup(layout, top):
    """(summary, violations) of LU.b: every part of an N+ area outside a well within 20 um of a substrate tie.

    N+, well and tie are taken as the kit's DRC deck derives them:
      well    NWell, PWell:block and the 1 nm inner border of DigiSub; the rest of the layout's
              bounding box is PWell
      N+      Activ under neither pSD nor nSD:block, in PWell
      tie     Activ under pSD, in PWell
    The SG13G2 Layout Rules (Rev. 0.4, section 4.2) also count PWell:drawing as PWell and nSD:drawing
    as nSD; the deck does not, and nor do we. The distance is euclidean and taken from every part of
    the N+ area, as the rule reads "any portion"."""
    activ = flat(layout, top, 'Activ')
    if activ.is_empty():
        raise gds.CheckError('no Activ in the layout, so no N+ area or substrate tie to judge for LU.b')
    digisub = flat(layout, top, 'DigiSub')
    pwell = (db.Region(top.bbox()) - flat(layout, top, 'PWell.block') - flat(layout, top, 'NWell')
             - (digisub - digisub.sized(-1)))
    psd = flat(layout, top, 'pSD')
    nplus = ((activ - (psd + flat(layout, top, 'nSD.block'))) & pwell).merged()
    ties = (activ & psd & pwell).merged()
    if nplus.is_empty():
        return 'no N+ area outside a well', []

    reach = within(ties, LATCHUP_REACH_NM)
    violations = []
    for polygon in nplus.each():
        area = db.Region(polygon)
        box = polygon.bbox()
        named = f'the N+ area at ({um(box.left)}, {um(box.bottom)}; {um(box.right)}, {um(box.top)}) um'
        if ties.is_empty():
            violations.append(Violation('LU.b', f'{named} has no substrate tie anywhere in the layout',
                                        math.inf))
            continue
        if (area - reach).is_empty():
            continue
        distance, leftover = farthest(area, ties, LATCHUP_REACH_NM)
        centre = leftover.bbox().center()
        violations.append(Violation(
            'LU.b', f'{named} has a part {um(distance)} um from the nearest substrate tie, near '
                    f'{place(centre.x, centre.y)}, limit {um(LATCHUP_REACH_NM)} um',
            distance - LATCHUP_REACH_NM))
    if violations:
        return '', violations
    distance, _ = farthest(nplus, ties)
    return (f'every part of {nplus.count()} N+ areas outside a well lies within {um(distance)} um of one of '
            f'{ties.count()} substrate ties, limit {um(LATCHUP_REACH_NM)} um'), []


# WIDE-METAL SPACING
def manhattan_edges(region, metal):
    edges = list(region.edges().each())
    for edge in edges:
        if edge.dx() and edge.dy():
            raise gds.CheckError(f'{metal} has an edge at an angle near {place(edge.p1.x, edge.p1.y)}; '
                                 f'the wide-metal measurement judges Manhattan metal only')
    return edges


def direction(edge):
    return ((edge.dx() > 0) - (edge.dx() < 0), (edge.dy() > 0) - (edge.dy() < 0))


def facing(wide_edges, metal_edges, space):
    """[(gap, run, x, y)] for each pair of a wide-line edge and a metal edge that face each other across
    a gap below `space`, with the length over which their projections overlap.

    Polygon edges run clockwise, so the outside of an edge lies to its left."""
    groups = {}
    for edge in metal_edges:
        u = direction(edge)
        normal = (-u[1], u[0])
        groups.setdefault(u, []).append((edge.p1.x * normal[0] + edge.p1.y * normal[1], edge))
    for group in groups.values():
        group.sort(key=lambda entry: entry[0])
    keys = {u: [entry[0] for entry in group] for u, group in groups.items()}

    pairs = []
    for a in wide_edges:
        u = direction(a)
        normal = (-u[1], u[0])
        opposite = (-u[0], -u[1])
        if opposite not in groups:
            continue
        # b faces a when it lies beyond a along a's outer normal, which is b's inner one
        level = a.p1.x * normal[0] + a.p1.y * normal[1]
        along_a = sorted((a.p1.x * u[0] + a.p1.y * u[1], a.p2.x * u[0] + a.p2.y * u[1]))
        group, key = groups[opposite], keys[opposite]
        first, last = bisect.bisect_right(key, -level - space), bisect.bisect_left(key, -level)
        for _, b in group[first:last]:
            gap = (b.p1.x - a.p1.x) * normal[0] + (b.p1.y - a.p1.y) * normal[1]
            along_b = sorted((b.p1.x * u[0] + b.p1.y * u[1], b.p2.x * u[0] + b.p2.y * u[1]))
            start, end = max(along_a[0], along_b[0]), min(along_a[1], along_b[1])
            if end <= start or not 0 < gap < space:
                continue
            middle = (start + end) / 2
            x = middle * abs(u[0]) + (a.p1.x + normal[0] * gap / 2) * abs(normal[0])
            y = middle * abs(u[1]) + (a.p1.y + normal[1] * gap / 2) * abs(normal[1])
            pairs.append((gap, end - start, x, y))
    return pairs


def wide_spacing(layout, top, rule, metal):
    """(summary, violations) of one wide-metal rule on the merged metal.

    A wide line is what is left of the metal after it is shrunk and grown again by half the width
    limit, as the kit's deck reads width, so a line exactly at the limit is not wide. The run is the
    overlap of the two facing edges' projections, and only a run longer than the limit counts."""
    if metal.is_empty():
        return f'no {rule.metal} in the layout', []
    lines = metal - flat(layout, top, rule.exempt) if rule.exempt else metal
    half = rule.width // 2
    wide = lines.sized(-half).sized(half).merged()
    if wide.is_empty():
        return f'no {rule.metal} line wider than {um(rule.width)} um', []

    violations = []
    for gap, run, x, y in facing(manhattan_edges(wide, rule.metal), manhattan_edges(metal, rule.metal), rule.space):
        if run > rule.run:
            violations.append(Violation(rule.name, (
                f'{rule.metal} space {um(gap)} um at {place(x, y)} beside a line wider than {um(rule.width)} um '
                f'over a run of {um(run)} um, limit {um(rule.space)} um'), rule.space - gap))
    if violations:
        return '', violations
    return (f'no {rule.metal} space under {um(rule.space)} um beside {wide.count()} lines wider than '
            f'{um(rule.width)} um over a run above {um(rule.run)} um'), []


# LAYOUT
def judge(layout, top):
    """[(status, rule, text, score)]: each violation, or one line for each rule that holds."""
    results = []

    def add(rule, measure):
        try:
            summary, violations = measure()
        except gds.CheckError as error:
            results.append(('ERROR', rule, str(error), 0))
            return
        if violations:
            results.extend(('FAIL', v.rule, v.text, v.score) for v in violations)
        else:
            results.append(('PASS', rule, summary, 0))

    add('LU.b', lambda: latchup(layout, top))
    metals = {rule.metal: flat(layout, top, rule.metal) for rule in WIDE_RULES}
    if all(metal.is_empty() for metal in metals.values()):
        results.append(('ERROR', 'wide metal', f'no metal on any of {", ".join(metals)} to judge', 0))
        return results
    for rule in WIDE_RULES:
        add(rule.name, lambda rule=rule: wide_spacing(layout, top, rule, metals[rule.metal]))
    return results


def run(path):
    """(status, text, results), as the array checks give them; a crash is an ERROR.

    The worst result decides: an ERROR over a FAIL over a PASS, then the one furthest past its limit,
    then the first found."""
    name = os.path.splitext(os.path.basename(path))[0]
    try:
        layout, top = gds.read(path)
        results = judge(layout, top)
    except gds.CheckError as error:
        return 'ERROR', f'rules {name}: {error}', []
    except Exception as error:   # a crash must not pass
        return 'ERROR', f'rules {name}: the measurement failed ({type(error).__name__}: {error})', []
    worst = max(results, key=lambda result: (RANK[result[0]], result[3]))
    status = worst[0]
    if status == 'PASS':
        return status, f'rules {name}: LU.b and {len(WIDE_RULES)} wide-metal rules hold', results
    counted = sum(result[0] == status for result in results)
    noun = 'violation' if status == 'FAIL' else 'error'
    return status, (f'rules {name}: {counted} {noun}{"s" if counted > 1 else ""}; the worst is '
                    f'{worst[1]}: {worst[2]}'), results
