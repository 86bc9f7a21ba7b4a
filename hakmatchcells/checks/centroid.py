"""Common centroid: the units of each role share one centroid, from their placed origins."""
from . import gds

TOLERANCE_NM = 5   # one grid step
SUPPLY = 'VSS'

# terminals that can name a unit's role, in the order that breaks a tie
ROLE_TERMINALS = {
    'npn13G2': ('C', 'B', 'E'),
    'nmos': ('D', 'G', 'S'),
}


def is_dummy(device):
    return all(net == SUPPLY for net in device.nets.values())


def roles(found):
    """(terminal, {net: [devices]}): the roles of the active devices, named by the nets on one terminal.

    The terminal is the one whose nets split the devices into the most roles, so a pair takes its
    roles from the collectors and a quad pair, whose collectors are shared, from its bases."""
    active = [device for device in found if not is_dummy(device)]
    for device in active:
        unlabelled = [terminal for terminal in ROLE_TERMINALS[device.kind] if not device.nets[terminal]]
        if unlabelled:
            raise gds.CheckError(f'{device.kind} at ({device.x}, {device.y}) nm has its '
                                 f'{", ".join(unlabelled)} on an unlabelled net, so its role is unknown')
    best = None
    for terminal in ROLE_TERMINALS[active[0].kind] if active else ():
        grouped = {}
        for device in active:
            grouped.setdefault(device.nets[terminal], []).append(device)
        if best is None or len(grouped) > len(best[1]):
            best = (terminal, grouped)
    if best is None or len(best[1]) < 2:
        found_roles = ', '.join(sorted(best[1])) if best else ''
        raise gds.CheckError(f'found the roles {found_roles or "none"}; a matched set needs two or more')
    return best


def strings(array):
    """(kind of roles, {role: [devices]}) of a resistor array, whose roles are its strings.

    Units joined through unlabelled nets form one string, a load, and the role is named by the
    labelled nets at its ends. Where every unit stands alone and the units form one chain through
    labelled nets, a ladder, the roles are the mirror pairs of the chain: segment i with segment
    N-1-i, and a lone middle segment where N is odd."""
    active = [device for device in array.devices if not is_dummy(device)]
    if not active:
        raise gds.CheckError('no active resistor found')
    layer = array.nets.layers['Metal1']
    ends = []
    for device in active:
        found = {}
        for terminal, point in device.pins.items():
            net = array.nets.l2n.probe_net(layer, point)
            if net is None:
                raise gds.CheckError(f'{device.kind} at ({device.x}, {device.y}) nm has its {terminal} on no net')
            found[terminal] = (net.cluster_id, device.nets[terminal])
        ends.append(found)

    # strings through unlabelled nets
    owner = list(range(len(active)))

    def root(i):
        while owner[i] != i:
            owner[i] = owner[owner[i]]
            i = owner[i]
        return i

    users = {}
    for i, found in enumerate(ends):
        for net, name in found.values():
            users.setdefault((net, name), []).append(i)
    for (net, name), members in users.items():
        if not name:
            if len(members) != 2:
                device = active[members[0]]
                raise gds.CheckError(f'an unlabelled net at {device.kind} ({device.x}, {device.y}) nm reaches '
                                     f'{len(members)} active terminals; a join inside a string reaches two')
            owner[root(members[1])] = root(members[0])
    grouped = {}
    for i in range(len(active)):
        grouped.setdefault(root(i), []).append(i)
    sizes = sorted(len(members) for members in grouped.values())

    if sizes[0] > 1 and len(grouped) > 1:
        roles = {}
        for members in grouped.values():
            labels = sorted(name for i in members for _, name in ends[i].values() if name)
            if len(labels) != 2:
                raise gds.CheckError(f'the string of {len(members)} units from x = {active[members[0]].x} nm '
                                     f'has {len(labels)} labelled ends; a load has two')
            roles['/'.join(labels)] = [active[i] for i in members]
        return 'strings', roles
    if sizes[-1] > 1:
        raise gds.CheckError(f'the strings of {", ".join(map(str, sizes))} units are neither matched loads '
                             f'nor one ladder of single segments')

    # one ladder through labelled nets
    joins = {key: members for key, members in users.items() if len(members) == 2 and key[1] != SUPPLY}
    neighbours = {i: [] for i in range(len(active))}
    for first, second in joins.values():
        neighbours[first].append(second)
        neighbours[second].append(first)
    starts = [i for i, around in neighbours.items() if len(around) == 1]
    if len(active) < 2 or len(starts) != 2 or any(len(around) > 2 for around in neighbours.values()):
        raise gds.CheckError(f'the {len(active)} active resistors form neither matched loads nor one ladder')
    chain, previous = [starts[0]], None
    while len(chain) < len(active):
        following = [i for i in neighbours[chain[-1]] if i != previous]
        if not following:
            raise gds.CheckError(f'the {len(active)} active resistors form more than one chain')
        previous = chain[-1]
        chain.append(following[0])
    count = len(chain)
    roles = {}
    for i in range((count + 1) // 2):
        mirror = count - 1 - i
        name = f'segment {i}' if i == mirror else f'segments {i} and {mirror}'
        roles[name] = [active[chain[i]]] + ([active[chain[mirror]]] if mirror != i else [])
    roles['the whole ladder'] = [active[i] for i in chain]
    return 'mirror pairs of a ladder', roles


def centroid(devices):
    return (sum(d.x for d in devices) / len(devices), sum(d.y for d in devices) / len(devices))


def judge(array):
    """(passed, text, score): score is the largest centroid offset in nm."""
    kinds = {device.kind for device in array.devices}
    if 'rppd' in kinds:
        if kinds != {'rppd'}:
            raise gds.CheckError(f'the array mixes rppd with {", ".join(sorted(kinds - {"rppd"}))}')
        source, grouped = strings(array)
        if 'the whole ladder' in grouped:
            names = ['the whole ladder'] + [role for role in grouped if role != 'the whole ladder']
        else:
            names = sorted(grouped)
    else:
        terminal, grouped = roles(array.devices)
        source, names = terminal, sorted(grouped)
    reference = centroid(grouped[names[0]])
    worst = (0.0, 'x', names[1])
    for role in names[1:]:
        point = centroid(grouped[role])
        for axis, delta in (('x', point[0] - reference[0]), ('y', point[1] - reference[1])):
            if abs(delta) > abs(worst[0]):
                worst = (delta, axis, role)
    delta, axis, role = worst
    counts = ', '.join(f'{len(grouped[r])} on {r}' for r in names)
    text = (f'roles from {source}: {counts}; the largest centroid offset is {delta:+.2f} nm in {axis} '
            f'({role} against {names[0]}), limit {TOLERANCE_NM} nm')
    return abs(delta) <= TOLERANCE_NM, text, abs(delta)
